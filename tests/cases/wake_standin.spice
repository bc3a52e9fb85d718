* wake stand-in for gm_cell: an ideal Gm of 73.22 uA/V split over the two outputs
* and scaled by x, which relaxes from 0 to 1 with tau = 200 ns once EN passes VDD/2.
* 1 MOhm a side to VCM and no load capacitors, so x alone sets the wake-up.
.subckt gm_cell INP INN OUTP OUTN VCM IREF EN CODE[0] CODE[1] CODE[2] CODE[3] VDD VSS
bon on VSS v = v(EN) > 0.5 * v(VDD) ? 1 : 0
rx on x 200k
cx x VSS 1p
bp VCM OUTP i = 36.61u * v(INP,INN) * v(x)
bn VCM OUTN i = -36.61u * v(INP,INN) * v(x)
rop OUTP VCM 1meg
ron OUTN VCM 1meg
riref IREF VSS 100k
.ends
