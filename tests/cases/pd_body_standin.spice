* pd stand-in for gm_cell that is one PMOS with every terminal on VDD and 100 kOhm
* from IREF to VSS. It draws nothing itself, so its supply current is the shunts'.
.subckt gm_cell INP INN OUTP OUTN VCM IREF EN CODE[0] CODE[1] CODE[2] CODE[3] VDD VSS
riref IREF VSS 100k
xbody VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1
.ends
