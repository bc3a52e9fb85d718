* One degenerated pair standing in for gm_cell in the dc bench tests, written by hand
.subckt gm_core INP INN OUTP OUTN VCM IREF EN CODE[0] CODE[1] CODE[2] CODE[3] VDD VSS
XM1 OUTN INP SA1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XM2 OUTP INN SA2 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XMR SA1 EN SA2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 nf=1
XMT1_1 SA1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMT1_2 SA1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMT2_1 SA2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMT2_2 SA2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
XMBN IREF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
VBN IREF VBN 0
* the tails equal tail_a of the committed sizes, and the bench senses six tail nodes, the second and third pair are the first one again
VSB1 SB1 SA1 0
VSB2 SB2 SA2 0
VSC1 SC1 SA1 0
VSC2 SC2 SA2 0
* the bias nodes that the bench prints: VC is the triode's gate, the buffer and replica nodes sit at VSS
VVC VC EN 0
RBUF_IN BUF_IN VSS 1k
RBUF_FB BUF_FB VSS 1k
RVR_TOP VR_TOP VSS 1k
RVR_REF VR_REF VSS 1k
RVR_BOT VR_BOT VSS 1k
.ends gm_core
.subckt gm_cell INP INN OUTP OUTN VCM IREF EN CODE[0] CODE[1] CODE[2] CODE[3] VDD VSS
XCORE INP INN OUTP OUTN VCM IREF EN CODE[0] CODE[1] CODE[2] CODE[3] VDD VSS gm_core
.ends gm_cell
