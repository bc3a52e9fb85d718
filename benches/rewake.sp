gm_cell rewake bench
* written by laura/bench.tcl from designs/gm_cell.sizes
.param vdd=1.8

* supplies; EN and the bias block's source fall at 1.025e-06 s and rise at 2.1025e-05 s
vvdd vdd 0 {vdd}
venable enable 0 pwl(0 1 1.025e-06 1 1.026e-06 0 2.1025e-05 0 2.1026e-05 1)
een en 0 enable 0 {vdd}
vbit0 bit0 0 0
ecode0 code0 0 bit0 0 {vdd}
vbit1 bit1 0 0
ecode1 code1 0 bit1 0 {vdd}
vbit2 bit2 0 0
ecode2 code2 0 bit2 0 {vdd}
vbit3 bit3 0 0
ecode3 code3 0 bit3 0 {vdd}
vvcm vcm 0 0.9

* 0.8 Vpp at 10 MHz (half amplitude for the first half period) until the sleep edge, then 10 mV
vunit unit 0 sin(0 1 10000000)
venvelope envelope 0 pwl(0 0.5 5e-08 0.5 5.0001e-08 1)
vsine sine 0 pwl(0 1 1.025e-06 1 1.026e-06 0)
bvid vid 0 v = 0.4 * v(envelope) * v(unit) * v(sine) + 0.01 * (1 - v(sine))
einp inp vcm vid 0 0.5
einn inn vcm vid 0 -0.5

* IREF from a PMOS mirror with its own enable, as in the bias block
vref_on ref_on 0 pwl(0 1 1.025e-06 1 1.026e-06 0 2.1025e-05 0 2.1026e-05 1)
bbias_en bias_en 0 v = {vdd} * (1 - v(ref_on))
xbias_en bias_on bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
gbias bias_gate 0 ref_on 0 5u
xbias_ref bias_gate bias_gate bias_on vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
xbias_out iref_src bias_gate bias_on vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
viref iref_src iref 0

* 500 kOhm across the outputs while the sine runs, open in sleep, 10 kOhm after the wake edge
vbefore before 0 pwl(0 1 1.025e-06 1 1.026e-06 0)
vafter after 0 pwl(0 0 2.1025e-05 0 2.1026e-05 1)
bload outp outn i = (v(outp) - v(outn)) * (v(before) / 500e3 + v(after) / 10e3)

xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd 0 gm_cell

.control
option reltol=1e-4 method=gear
set wr_singlescale
set wr_vecnames
echo "wake t_en=2.1025e-05 settled=2.3125e-05 vid=0.01 rload=10000" > wake_runs.txt
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
tran 10n 23.625u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_00.txt vod vcm_out
echo "0 wake_00.txt" >> wake_runs.txt
meas tran outp_at_wake find v(outp) at=2.1025e-05
meas tran outn_at_wake find v(outn) at=2.1025e-05
let vcm_at_wake_V = (outp_at_wake + outn_at_wake) / 2
let vod_at_wake_V = outp_at_wake - outn_at_wake
echo "vcm_at_wake_V = $&vcm_at_wake_V"
echo "vod_at_wake_V = $&vod_at_wake_V"
.endc
.end
