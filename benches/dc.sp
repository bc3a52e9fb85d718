gm_cell dc bench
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

* differential input around 0.9 V, ramped while vramp_on is 1. The sweep of +-0.8 V
* reaches past the range edge at every corner and code; the widest range, 1.32 Vpp
* at ss_hot CODE 15, ends at 0.66 V (+-0.6 V did not reach it). The mismatch
* samples, at tt and CODE 8 with the kit's MC_MM_SWITCH at 1, sweep +-0.6 V,
* which holds their widest range (0.87 Vpp) and the +-0.4 V of the tail figure.
* Points are 4 mV apart, where the range edges are steep and move by under
* 0.06 % against 2 mV. The shallow edge of CODE 0 keeps 2 mV, because 3 to 4 mV
* moved it by up to 0.45 %.
.param span={MC_MM_SWITCH > 0 ? 0.6 : 0.8} ramp_time={MC_MM_SWITCH > 0 ? 1.2m : 1.6m}
.param point_time={code > 0 ? 4u : 2u}
.csparam sweep_time={ramp_time} sweep_step={point_time} mismatch_run={MC_MM_SWITCH > 0 ? 1 : 0}
vramp ramp 0 pwl(0 {-span} {ramp_time} {span})
vramp_on ramp_on 0 1
bvid vid 0 v = v(ramp) * v(ramp_on)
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

* Outputs held at 0.9 V plus and minus vdout through conductances of exp(v(hold)) S.
* A ramp of v(hold) down to -16 (0.11 uS, a thousandth of the conductance the CMFB
* gives the common mode) frees them without the cold start that an open circuit
* needs. The ramp takes 40 us, where 200 us gave the same output common mode and
* supply current. Its end must lie on the sweep's grid of 2 and 4 us, because a
* breakpoint at 50 us cost the sweep its last point. The 200 kOhm bench resistor
* is across the outputs while vbench is 1.
vcmout cmout 0 0.9
vdout dout 0 0
vhold_ramp hold_ramp 0 pwl(0 0 40u -16)
vhold_on hold_on 0 0
bhold hold 0 v = v(hold_ramp) * v(hold_on)
vbench bench 0 0
bsensep outp holdp i = exp(v(hold)) * (v(outp) - v(holdp))
bsensen outn holdn i = exp(v(hold)) * (v(outn) - v(holdn))
vop holdp drivep 0
von holdn driven 0
eop drivep cmout dout 0 1
eon driven cmout dout 0 -1
bbench outp outn i = v(bench) * (v(outp) - v(outn)) / 200e3

xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd 0 gm_cell

* copies of the six tails, driven at the voltages the cell gives its own
evbn vbn_copy 0 xdut.xcore.vbn 0 1
etail1 rd1 0 xdut.xcore.sa1 0 1
vtail1 rd1 rt1 0
xtail1_1 rt1 vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
xtail1_2 rt1 vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
etail2 rd2 0 xdut.xcore.sa2 0 1
vtail2 rd2 rt2 0
xtail2_1 rt2 vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
xtail2_2 rt2 vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
etail3 rd3 0 xdut.xcore.sb1 0 1
vtail3 rd3 rt3 0
xtail3_1 rt3 vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
xtail3_2 rt3 vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
etail4 rd4 0 xdut.xcore.sb2 0 1
vtail4 rd4 rt4 0
xtail4_1 rt4 vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
xtail4_2 rt4 vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
etail5 rd5 0 xdut.xcore.sc1 0 1
vtail5 rd5 rt5 0
xtail5_1 rt5 vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
etail6 rd6 0 xdut.xcore.sc2 0 1
vtail6 rd6 rt6 0
xtail6_1 rt6 vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2

.control
* Gm curve and tail currents, outputs held. The input is ramped by 1 mV per us,
* slowly enough that no capacitor current counts, because a transient keeps each
* point's solution for the next one where a dc sweep would start each point cold.
option interp
tran $&sweep_step $&sweep_time 0 $&sweep_step
let vid = v(vid)
let iout = i(vop) - i(von)
let itail1 = i(vtail1)
let itail2 = i(vtail2)
let itail3 = i(vtail3)
let itail4 = i(vtail4)
let itail5 = i(vtail5)
let itail6 = i(vtail6)
setscale vid
set wr_singlescale
set wr_vecnames
wrdata dc_sweep.txt iout itail1 itail2 itail3 itail4 itail5 itail6

* output resistance per side, outputs moved 10 mV apart at a fixed common mode,
* left out in the mismatch samples, whose rows do not read it
alter vramp_on dc = 0
if mismatch_run = 0
  dc vdout 0 0.01 0.01
  let iout = i(vop) - i(von)
  let rout_kohm = -2 * 0.01 / (iout[1] - iout[0]) / 1e3
  echo "rout_kohm = $&rout_kohm"
end

* outputs freed on the bench resistor
alter vbench dc = 1
alter vhold_on dc = 1
tran 2u 40u 0 2u
let last = length(time) - 1
let vout_cm_V = (v(outp)[last] + v(outn)[last]) / 2
let idd_uA = -i(vvdd)[last] * 1e6
echo "vout_cm_V = $&vout_cm_V"
echo "idd_uA = $&idd_uA"

* VC buffer room and replica loop error at the same point
let vc_V = v(xdut.xcore.vc)[last]
let buffer_gate_V = v(xdut.xcore.buf_in)[last]
let buffer_drain_V = v(xdut.xcore.vc)[last] - v(xdut.xcore.buf_fb)[last]
let replica_error_mV = (v(xdut.xcore.vr_top)[last] - v(xdut.xcore.vr_ref)[last]) * 1e3
let vr_mV = (v(xdut.xcore.vr_top)[last] - v(xdut.xcore.vr_bot)[last]) * 1e3
echo "vc_V = $&vc_V"
echo "buffer_gate_V = $&buffer_gate_V"
echo "buffer_drain_V = $&buffer_drain_V"
echo "replica_error_mV = $&replica_error_mV"
echo "vr_mV = $&vr_mV"

* EN low with the reference current still on, again not in the samples
if mismatch_run = 0
  alter vhold_on dc = 0
  alter venable dc = 0
  op
  let viref_pd_V = v(iref)
  echo "viref_pd_V = $&viref_pd_V"
end
.endc
.end
