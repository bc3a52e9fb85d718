gm_cell pd bench
* written by laura/bench.tcl from designs/gm_cell.sizes
.param vdd=1.8 code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supplies, EN low, code and common mode; the cell's supply through vicell
vvdd vdd 0 {vdd}
vicell vdd vdd_cell 0
venable enable 0 0
een en 0 enable 0 {vdd}
vcode0 code0 0 {vdd*bit0}
vcode1 code1 0 {vdd*bit1}
vcode2 code2 0 {vdd*bit2}
vcode3 code3 0 {vdd*bit3}
vvcm vcm 0 0.9

* inputs at the common mode
einp inp vcm 0 0 0
einn inn vcm 0 0 0

* IREF from a PMOS mirror with its own enable, as in the bias block
vref_on ref_on 0 0
bbias_en bias_en 0 v = {vdd} * (1 - v(ref_on))
xbias_en bias_on bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
gbias bias_gate 0 ref_on 0 5u
xbias_ref bias_gate bias_gate bias_on vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
xbias_out iref_src bias_gate bias_on vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
viref iref_src iref 0

xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd_cell 0 gm_cell

.control
* sleep with VCM at 0.9 V, as the receiver holds it
op
let idd_pd_nA = (i(vicell) + i(viref)) * 1e9
set idd_pd = "$&idd_pd_nA"
let icell_pd_nA = i(vicell) * 1e9
let ivcm_pd_nA = -i(vvcm) * 1e9
echo "idd_pd_nA = $&idd_pd_nA"
echo "icell_pd_nA = $&icell_pd_nA"
echo "ivcm_pd_nA = $&ivcm_pd_nA"

* sleep with VCM at 0 V
alter vvcm dc = 0
op
let idd_pd_vcm0_nA = (i(vicell) + i(viref)) * 1e9
echo "idd_pd_vcm0_nA = $&idd_pd_vcm0_nA"

* EN still low with the bias block's source on: the current into the IREF pin
alter vvcm dc = 0.9
alter vref_on dc = 1
op
let iref_pd_on_uA = i(viref) * 1e6
let icell_pd_ref_on_nA = i(vicell) * 1e9
echo "iref_pd_on_uA = $&iref_pd_on_uA"
echo "icell_pd_ref_on_nA = $&icell_pd_ref_on_nA"

* the first sleep state with rshunt at 1e15
alter vref_on dc = 0
option rshunt=1e15
op
let idd_pd_weak_shunt_nA = (i(vicell) + i(viref)) * 1e9
let shunt_pd_nA = $idd_pd - idd_pd_weak_shunt_nA
echo "idd_pd_weak_shunt_nA = $&idd_pd_weak_shunt_nA"
echo "shunt_pd_nA = $&shunt_pd_nA"
.endc
.end
