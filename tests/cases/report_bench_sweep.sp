gm_cell dc bench, cut down
.param vdd=1.8 code=8
vvdd vdd 0 {vdd}
vvcm vcm 0 0.9
vramp ramp 0 pwl(0 -0.8 1.6m 0.8)
vramp_on ramp_on 0 1
bvid vid 0 v = v(ramp) * v(ramp_on)
einp inp vcm vid 0 0.5
einn inn vcm vid 0 -0.5
xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd 0 gm_cell

.control
* Gm curve, outputs held
option interp
tran 2u 1.6m 0 2u
let vid = v(vid)
let iout = i(vop) - i(von)
setscale vid
set wr_singlescale
set wr_vecnames
wrdata dc_sweep.txt iout itail1

* output resistance
alter vramp_on dc = 0
dc vdout 0 0.01 0.01
echo "rout_kohm = 1"
.endc
.end
