* gm_core, written by laura/netlist.tcl from designs/gm_cell.sizes
.subckt gm_core INP INN OUTP OUTN VCM IREF EN CODE[0] CODE[1] CODE[2] CODE[3] VDD VSS
XMDUM_M2A_1 VB_SH VB_SH VB_SH VB_SH sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XM2A_1 OUTP INN SA2 VB_SH sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XM1B_1 OUTN INP SB1 VB_SH sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XM1B_2 OUTN INP SB1 VB_SH sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XM2A_2 OUTP INN SA2 VB_SH sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XMDUM_M2A_2 VB_SH VB_SH VB_SH VB_SH sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XMDUM_M2A_3 VB_SH VB_SH VB_SH VB_SH sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XM1B_3 OUTN INP SB1 VB_SH sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XM2A_3 OUTP INN SA2 VB_SH sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XM2A_4 OUTP INN SA2 VB_SH sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XM1B_4 OUTN INP SB1 VB_SH sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XMDUM_M2A_4 VB_SH VB_SH VB_SH VB_SH sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XMDUM_M1A_1 VB_REF VB_REF VB_REF VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XM1A_1 OUTN INP SA1 VB_REF sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XM2B_1 OUTP INN SB2 VB_REF sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XM2B_2 OUTP INN SB2 VB_REF sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XM1A_2 OUTN INP SA1 VB_REF sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XMDUM_M1A_2 VB_REF VB_REF VB_REF VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XMDUM_M1A_3 VB_REF VB_REF VB_REF VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XM2B_3 OUTP INN SB2 VB_REF sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XM1A_3 OUTN INP SA1 VB_REF sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XM1A_4 OUTN INP SA1 VB_REF sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XM2B_4 OUTP INN SB2 VB_REF sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XMDUM_M1A_4 VB_REF VB_REF VB_REF VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XMDUM_M1C_1 VB_REF VB_REF VB_REF VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XM1C_1 OUTN INP SC1 VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XM2C_1 OUTP INN SC2 VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XM2C_2 OUTP INN SC2 VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XM1C_2 OUTN INP SC1 VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XMDUM_M1C_2 VB_REF VB_REF VB_REF VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XMDUM_M1C_3 VB_REF VB_REF VB_REF VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XM2C_3 OUTP INN SC2 VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XM1C_3 OUTN INP SC1 VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XM1C_4 OUTN INP SC1 VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XM2C_4 OUTP INN SC2 VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XMDUM_M1C_4 VB_REF VB_REF VB_REF VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XMIR_1 MIR_D VCM VB_REF VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XMIR_2 MIR_D VCM VB_REF VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XMIR_3 MIR_D VCM VB_REF VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XMIR_4 MIR_D VCM VB_REF VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XMIR_5 MIR_D VCM VB_REF VB_REF sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XMTA1_1 SA1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMTA1_2 SA1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMTA2_1 SA2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMTA2_2 SA2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMTB1_1 SB1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMTB1_2 SB1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMTB2_1 SB2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMTB2_2 SB2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMTC1 SC1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMTC2 SC2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMTR_1 VB_REF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMTR_2 VB_REF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMTCM1 CMT1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMTCM2 CMT2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMRA SA1 VC SA2 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=2 nf=1
XMRB SB1 VC SB2 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=2 nf=1
XMRC_1 SC1 VC MRC_S1 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=2 nf=1
XMRC_2 MRC_S1 VC SC2 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=2 nf=1
XMBS VB_SH EN VB_REF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1
XMCM1 CMX OUTP CMT1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMCM2 CMY VCM CMT1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMCM3 CMX OUTN CMT2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMCM4 CMY VCM CMT2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMRR1 VR_TOP VC VB_REF VSS sky130_fd_pr__nfet_01v8 w=0.55 l=2 nf=1
XMRR2 VB_REF VC VR_BOT VSS sky130_fd_pr__nfet_01v8 w=0.55 l=2 nf=1
XMRS VR_GATE VR_GATE VR_BOT VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1
XMRQ_1 VDD VR_GATE VR_REF VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=8 nf=1
XMRQ_2 VDD VR_GATE VR_REF VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=8 nf=1
XMRLS VR_BOT NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
XMRLD VR_BOT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.33 l=2 nf=1
XMQS VR_REF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
XMXF PFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
XMAN1 AMP_M AMP_M VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
XMAN2 BUF_IN AMP_M VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
XMCD VSS BUF_IN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1
XMFS BUF_FB NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1
XMCY VSS BUF_FB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMIREF_1 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIREF_2 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIREF_3 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIREF_4 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIREF_5 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIREF_6 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIREF_7 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIREF_8 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIREF_9 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIREF_10 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIREF_11 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIREF_12 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIREF_13 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIREF_14 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIREF_15 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIREF_16 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIREF_17 IREF NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMD0_1 NB0 NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMD1_1 NB1 NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMD1_2 NB1 NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMD2_1 NB2 NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMD2_2 NB2 NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMD2_3 NB2 NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMD2_4 NB2 NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMD3_1 NB3 NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMD3_2 NB3 NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMD3_3 NB3 NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMD3_4 NB3 NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMD3_5 NB3 NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMD3_6 NB3 NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMD3_7 NB3 NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMD3_8 NB3 NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_1 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_2 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_3 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_4 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_5 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_6 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_7 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_8 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_9 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_10 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_11 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_12 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_13 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_14 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_15 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_16 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_17 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_18 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_19 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_20 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_21 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_22 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_23 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMDF_24 NFIX NIREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMSWF PBIAS EN NFIX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMSW0 PBIAS CODE[0] NB0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMSW1 PBIAS CODE[1] NB1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMSW2 PBIAS CODE[2] NB2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMSW3 PBIAS CODE[3] NB3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMSON IREF EN NIREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMSOFF IREF ENB NDUM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMIDUM_1 NDUM NDUM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIDUM_2 NDUM NDUM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIDUM_3 NDUM NDUM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIDUM_4 NDUM NDUM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIDUM_5 NDUM NDUM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIDUM_6 NDUM NDUM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIDUM_7 NDUM NDUM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMIDUM_8 NDUM NDUM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XMPDI NIREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XMPDN VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XMPDC VC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XMPDS VB_SH ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XMPDR VB_REF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XMINVN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XMINVDN DLYB DLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XMDLYR DLY ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XMCDLY VSS DLY VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1
XMBSW VBN DLYB BD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XMBND_1 BD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMBND_2 BD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMBND_3 BD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMBND_4 BD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XML1_1 OUTP CMY VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=2
XML1_2 OUTP CMY VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=2
XML1_3 OUTP CMY VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=2
XML1_4 OUTP CMY VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=2
XML1_5 OUTP CMY VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=2
XMPX CMX CMX VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=2
XMPY CMY CMY VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=2
XML2_1 OUTN CMY VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=2
XML2_2 OUTN CMY VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=2
XML2_3 OUTN CMY VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=2
XML2_4 OUTN CMY VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=2
XML2_5 OUTN CMY VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=2
XMPD_1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMPD_2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMPD_3 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMPD_4 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMPD_5 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMPN_1 VBN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMPN_2 VBN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMPN_3 VBN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMPB VB_SH PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMINVP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XMINVDP DLYB DLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XMPU1 PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XMPU2 CMY EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XMPU3 CMX EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XMCHG DLY ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
XMBST1 BST DLY VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
XMBST2 BSTS ENB BST VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
XMBP_1 VBN PBIAS BSTS VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMBP_2 VBN PBIAS BSTS VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMBP_3 VBN PBIAS BSTS VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMBP_4 VBN PBIAS BSTS VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMBP_5 VBN PBIAS BSTS VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMBP_6 VBN PBIAS BSTS VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMBP_7 VBN PBIAS BSTS VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMBP_8 VBN PBIAS BSTS VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMBP_9 VBN PBIAS BSTS VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMBP_10 VBN PBIAS BSTS VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMBP_11 VBN PBIAS BSTS VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMBP_12 VBN PBIAS BSTS VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMIRS MIR_D ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XMA1 AMP_M VR_TOP AMP_T VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1
XMA2 BUF_IN VR_REF AMP_T VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1
XMFP BUF_FB BUF_IN VC VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1
XMPV VR_TOP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMPFX PFIX PFIX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMPG VR_GATE PFIX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMAT AMP_T PFIX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMF2 VC BUF_FB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XMPUF PFIX EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XMPUY BUF_FB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XMPUD BUF_IN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XMPUQ VR_REF EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
.ends gm_core
