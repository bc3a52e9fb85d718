Degenerated pair for the model tests, written by hand
* Four input units a side in parallel, ideal 12 uA tails and one triode device
* between the sources. The inputs' body sits on vbody, which the control
* section moves for forward bias. laura::ngspice::compose sets vdd, so the deck
* declares it although nothing here uses it.
.param vdd=1.8

vdrain1 d1 0 0.9
vdrain2 d2 0 0.9
vcm cm 0 0.9
vid id 0 0
einp inp cm id 0 0.5
einn inn cm id 0 -0.5
vc vc 0 1.2
vbody body 0 0

x1_1 d1 inp s1 body sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
x1_2 d1 inp s1 body sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
x1_3 d1 inp s1 body sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
x1_4 d1 inp s1 body sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
x2_1 d2 inn s2 body sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
x2_2 d2 inn s2 body sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
x2_3 d2 inn s2 body sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
x2_4 d2 inn s2 body sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
xr s1 vc s2 0 sky130_fd_pr__nfet_01v8 w=0.55 l=2 nf=1

itail1 s1 0 12u
itail2 s2 0 12u

.control
* A drain source reads minus its device's current, so Iout = I1 - I2 is
* i(vdrain2) - i(vdrain1).
dc vid -1m 1m 1m
let iout = i(vdrain2) - i(vdrain1)
let gm_vss = (iout[2] - iout[0]) / 2m
print gm_vss

* The sources rise with the body, so the body is set 0.18 V above them twice,
* which leaves about 0.16 V of forward bias.
op
let body_target = v(s1) + 0.18
alter vbody dc = $&body_target
op
let body_target = v(s1) + 0.18
alter vbody dc = $&body_target
op
let body_forward = v(body)
let source_forward = v(s1)
print body_forward source_forward
dc vid -1m 1m 1m
let iout = i(vdrain2) - i(vdrain1)
let gm_forward = (iout[2] - iout[0]) / 2m
print gm_forward
.endc
.end
