* cubic stand-in for gm_cell: Iout = a1 (vd + c vd^3) with a1 = 73.22 uA/V and
* c = 0.2 /V^2, split over the two outputs, 1 MOhm a side to VCM and ideal 1.2 pF loads
.subckt gm_cell INP INN OUTP OUTN VCM IREF EN CODE[0] CODE[1] CODE[2] CODE[3] VDD VSS
bp VCM OUTP i = 36.61u * (v(INP,INN) + 0.2 * v(INP,INN) * v(INP,INN) * v(INP,INN))
bn VCM OUTN i = -36.61u * (v(INP,INN) + 0.2 * v(INP,INN) * v(INP,INN) * v(INP,INN))
rop OUTP VCM 1meg
ron OUTN VCM 1meg
cp OUTP VSS 1.2p
cn OUTN VSS 1.2p
riref IREF VSS 100k
* the bench probes xcore.vc and xcore.buf_in
xcore VSS vc_probe
.ends

.subckt vc_probe VSS
rvc vc VSS 1meg
rbuf_in buf_in VSS 1meg
.ends
