gm_cell dc bench writing its sweep under another name
vvdd vdd 0 1.8
vvcm vcm 0 0.9
xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd 0 gm_cell

.control
option interp
tran 2u 1.6m 0 2u
let iout = i(vop) - i(von)
wrdata gm_sweep.txt iout
.endc
.end
