gm_cell im3 bench
* written by laura/bench.tcl from designs/gm_cell.sizes
.param vdd=1.8 code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supplies, enable, code and common mode
vvdd vdd 0 {vdd}
venable enable 0 1
een en 0 enable 0 {vdd}
vcode0 code0 0 {vdd*bit0}
vcode1 code1 0 {vdd*bit1}
vcode2 code2 0 {vdd*bit2}
vcode3 code3 0 {vdd*bit3}
vvcm vcm 0 0.9

* two tones around 0.9 V, each at half amplitude for its first half period
vunit1 unit1 0 sin(0 1 10000000)
vunit2 unit2 0 sin(0 1 10100000)
venvelope1 envelope1 0 pwl(0 0.5 5e-08 0.5 5.0001e-08 1)
venvelope2 envelope2 0 pwl(0 0.5 4.9504950495e-08 0.5 4.9505950495e-08 1)
vpeak peak 0 0.125
bvid vid 0 v = v(peak) * (v(envelope1) * v(unit1) + v(envelope2) * v(unit2))
einp inp vcm vid 0 0.5
einn inn vcm vid 0 -0.5

* IREF from a PMOS mirror with its own enable, as in the bias block
vref_on ref_on 0 1
bbias_en bias_en 0 v = {vdd} * (1 - v(ref_on))
xbias_en bias_on bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
gbias bias_gate 0 ref_on 0 5u
xbias_ref bias_gate bias_gate bias_on vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
xbias_out iref_src bias_gate bias_on vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
viref iref_src iref 0

* outputs on the cell's own MIM loads, DC held by the bench resistor
rbench outp outn 500k

xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd 0 gm_cell

.control
set wr_singlescale
set wr_vecnames
tran 1.25e-09 1.2e-05 1.9e-06 1.25e-09
linearize v(outp) v(outn)
let window = time[80,8080]
let vod = v(outp)[80,8080] - v(outn)[80,8080]
setscale window
wrdata im3.txt vod
echo "im3 10000000 10100000" > im3_runs.txt
.endc
.end
