* pd stand-in for gm_cell that pushes 50 nA out of its VDD pin into the supply,
* with 100 kOhm from IREF to VSS and the outputs held at VCM by 1 MOhm each
.subckt gm_cell INP INN OUTP OUTN VCM IREF EN CODE[0] CODE[1] CODE[2] CODE[3] VDD VSS
iback VSS VDD 50n
riref IREF VSS 100k
rop OUTP VCM 1meg
ron OUTN VCM 1meg
.ends
