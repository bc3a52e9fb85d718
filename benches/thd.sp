gm_cell thd bench
* written by laura/bench.tcl from designs/gm_cell.sizes
.param vdd=1.8 code=8 hd3_0p8=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.csparam hd3_0p8={hd3_0p8}

* supplies, enable, code and common mode
vvdd vdd 0 {vdd}
venable enable 0 1
een en 0 enable 0 {vdd}
vcode0 code0 0 {vdd*bit0}
vcode1 code1 0 {vdd*bit1}
vcode2 code2 0 {vdd*bit2}
vcode3 code3 0 {vdd*bit3}
vvcm vcm 0 0.9

* differential sine around 0.9 V, peak v(peak), half amplitude for the first half period
vunit unit 0 sin(0 1 10000000)
venvelope envelope 0 pwl(0 0.5 5e-08 0.5 5.0001e-08 1)
vpeak peak 0 0.25
bvid vid 0 v = v(peak) * v(envelope) * v(unit)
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

* VC and BUF_IN forcing and output tie of the dc pair
gforce xdut.xcore.vc 0 xdut.xcore.vc 0 0
iforce 0 xdut.xcore.vc 0
istep 0 xdut.xcore.vc 0
gforce_in xdut.xcore.buf_in 0 xdut.xcore.buf_in 0 0
iforce_in 0 xdut.xcore.buf_in 0
gtie outp outn outp outn 0

xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd 0 gm_cell

.control
set wr_singlescale
set wr_vecnames

* dc pair, Vid = +-20 mV at VC +-5 mV
op
let vc_op = v(xdut.xcore.vc)
let buf_in_op = v(xdut.xcore.buf_in)
alter gforce gain = 1
alter iforce dc = $&vc_op
alter gforce_in gain = 1
alter iforce_in dc = $&buf_in_op
alter gtie gain = 5e-4
alter vunit dc = 1
dc vpeak -0.04 0.04 0.08 istep -0.005 0.005 0.01
let vod = v(outp) - v(outn)
let vc_forced = v(xdut.xcore.vc)
wrdata dc_pair.txt vid vod vc_forced
alter gforce gain = 0
alter iforce dc = 0
alter gforce_in gain = 0
alter iforce_in dc = 0
alter gtie gain = 0
alter vunit dc = 0

* 0.5 Vpp
tran 1.25e-09 2.5e-06 1.9e-06 1.25e-09
linearize v(outp) v(outn) v(xdut.xcore.vc)
let window = time[80,480]
let vod = v(outp)[80,480] - v(outn)[80,480]
let vc = v(xdut.xcore.vc)[80,480]
setscale window
wrdata thd_0p5.txt vod vc
echo "0p5 10000000" > thd_runs.txt

* 0.8 Vpp, at the codes that ask for it
if hd3_0p8 > 0
  alter vpeak dc = 0.4
  tran 1.25e-09 2.5e-06 1.9e-06 1.25e-09
  linearize v(outp) v(outn) v(xdut.xcore.vc)
  let window = time[80,480]
  let vod = v(outp)[80,480] - v(outn)[80,480]
  let vc = v(xdut.xcore.vc)[80,480]
  setscale window
  wrdata thd_0p8.txt vod vc
  echo "0p8 10000000" >> thd_runs.txt
end
.endc
.end
