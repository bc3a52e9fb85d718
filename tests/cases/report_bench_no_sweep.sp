gm_cell dc bench without its Gm sweep
vvdd vdd 0 1.8
vvcm vcm 0 0.9
xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd 0 gm_cell

.control
op
let idd_uA = -i(vvdd) * 1e6
echo "idd_uA = $&idd_uA"
.endc
.end
