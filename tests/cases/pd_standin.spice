* pd stand-in for gm_cell: 18 MOhm from VDD to VSS through an inner node (100 nA at
* 1.8 V), 100 kOhm from IREF to VSS and the outputs held at VCM by 1 MOhm each.
* The PMOS has every terminal on VDD, so it draws nothing but brings its three
* body nodes at 1.8 V into the operating point.
.subckt gm_cell INP INN OUTP OUTN VCM IREF EN CODE[0] CODE[1] CODE[2] CODE[3] VDD VSS
rtop VDD mid 9meg
rbottom mid VSS 9meg
riref IREF VSS 100k
rop OUTP VCM 1meg
ron OUTN VCM 1meg
xbody VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1
.ends
