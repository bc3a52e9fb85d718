gm_cell tune bench
* written by laura/bench.tcl from designs/gm_cell.sizes
.param vdd=1.8

vvdd vdd 0 {vdd}
venable enable 0 1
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

* differential AC input of 1 V around 0.9 V
vvid vid 0 dc 0 ac 1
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

* outputs on the cell's own MIM loads
xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd 0 gm_cell

.control
* CODE 0
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
ac dec 40 4meg 25meg
let gain_db = db((v(outp) - v(outn)) / v(vid))
meas ac fu_c00 when gain_db=0
let fu_MHz_c00 = fu_c00 / 1e6
echo "fu_MHz_c00 = $&fu_MHz_c00"
echo "fu_MHz_c00 = $&fu_MHz_c00" > tune_fu.txt
* CODE 1
alter vbit0 dc = 1
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
ac dec 40 4meg 25meg
let gain_db = db((v(outp) - v(outn)) / v(vid))
meas ac fu_c01 when gain_db=0
let fu_MHz_c01 = fu_c01 / 1e6
echo "fu_MHz_c01 = $&fu_MHz_c01"
echo "fu_MHz_c01 = $&fu_MHz_c01" >> tune_fu.txt
* CODE 2
alter vbit0 dc = 0
alter vbit1 dc = 1
alter vbit2 dc = 0
alter vbit3 dc = 0
ac dec 40 4meg 25meg
let gain_db = db((v(outp) - v(outn)) / v(vid))
meas ac fu_c02 when gain_db=0
let fu_MHz_c02 = fu_c02 / 1e6
echo "fu_MHz_c02 = $&fu_MHz_c02"
echo "fu_MHz_c02 = $&fu_MHz_c02" >> tune_fu.txt
* CODE 3
alter vbit0 dc = 1
alter vbit1 dc = 1
alter vbit2 dc = 0
alter vbit3 dc = 0
ac dec 40 4meg 25meg
let gain_db = db((v(outp) - v(outn)) / v(vid))
meas ac fu_c03 when gain_db=0
let fu_MHz_c03 = fu_c03 / 1e6
echo "fu_MHz_c03 = $&fu_MHz_c03"
echo "fu_MHz_c03 = $&fu_MHz_c03" >> tune_fu.txt
* CODE 4
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
alter vbit3 dc = 0
ac dec 40 4meg 25meg
let gain_db = db((v(outp) - v(outn)) / v(vid))
meas ac fu_c04 when gain_db=0
let fu_MHz_c04 = fu_c04 / 1e6
echo "fu_MHz_c04 = $&fu_MHz_c04"
echo "fu_MHz_c04 = $&fu_MHz_c04" >> tune_fu.txt
* CODE 5
alter vbit0 dc = 1
alter vbit1 dc = 0
alter vbit2 dc = 1
alter vbit3 dc = 0
ac dec 40 4meg 25meg
let gain_db = db((v(outp) - v(outn)) / v(vid))
meas ac fu_c05 when gain_db=0
let fu_MHz_c05 = fu_c05 / 1e6
echo "fu_MHz_c05 = $&fu_MHz_c05"
echo "fu_MHz_c05 = $&fu_MHz_c05" >> tune_fu.txt
* CODE 6
alter vbit0 dc = 0
alter vbit1 dc = 1
alter vbit2 dc = 1
alter vbit3 dc = 0
ac dec 40 4meg 25meg
let gain_db = db((v(outp) - v(outn)) / v(vid))
meas ac fu_c06 when gain_db=0
let fu_MHz_c06 = fu_c06 / 1e6
echo "fu_MHz_c06 = $&fu_MHz_c06"
echo "fu_MHz_c06 = $&fu_MHz_c06" >> tune_fu.txt
* CODE 7
alter vbit0 dc = 1
alter vbit1 dc = 1
alter vbit2 dc = 1
alter vbit3 dc = 0
ac dec 40 4meg 25meg
let gain_db = db((v(outp) - v(outn)) / v(vid))
meas ac fu_c07 when gain_db=0
let fu_MHz_c07 = fu_c07 / 1e6
echo "fu_MHz_c07 = $&fu_MHz_c07"
echo "fu_MHz_c07 = $&fu_MHz_c07" >> tune_fu.txt
* CODE 8
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 1
ac dec 40 4meg 25meg
let gain_db = db((v(outp) - v(outn)) / v(vid))
meas ac fu_c08 when gain_db=0
let fu_MHz_c08 = fu_c08 / 1e6
echo "fu_MHz_c08 = $&fu_MHz_c08"
echo "fu_MHz_c08 = $&fu_MHz_c08" >> tune_fu.txt
* CODE 9
alter vbit0 dc = 1
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 1
ac dec 40 4meg 25meg
let gain_db = db((v(outp) - v(outn)) / v(vid))
meas ac fu_c09 when gain_db=0
let fu_MHz_c09 = fu_c09 / 1e6
echo "fu_MHz_c09 = $&fu_MHz_c09"
echo "fu_MHz_c09 = $&fu_MHz_c09" >> tune_fu.txt
* CODE 10
alter vbit0 dc = 0
alter vbit1 dc = 1
alter vbit2 dc = 0
alter vbit3 dc = 1
ac dec 40 4meg 25meg
let gain_db = db((v(outp) - v(outn)) / v(vid))
meas ac fu_c10 when gain_db=0
let fu_MHz_c10 = fu_c10 / 1e6
echo "fu_MHz_c10 = $&fu_MHz_c10"
echo "fu_MHz_c10 = $&fu_MHz_c10" >> tune_fu.txt
* CODE 11
alter vbit0 dc = 1
alter vbit1 dc = 1
alter vbit2 dc = 0
alter vbit3 dc = 1
ac dec 40 4meg 25meg
let gain_db = db((v(outp) - v(outn)) / v(vid))
meas ac fu_c11 when gain_db=0
let fu_MHz_c11 = fu_c11 / 1e6
echo "fu_MHz_c11 = $&fu_MHz_c11"
echo "fu_MHz_c11 = $&fu_MHz_c11" >> tune_fu.txt
* CODE 12
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
alter vbit3 dc = 1
ac dec 40 4meg 25meg
let gain_db = db((v(outp) - v(outn)) / v(vid))
meas ac fu_c12 when gain_db=0
let fu_MHz_c12 = fu_c12 / 1e6
echo "fu_MHz_c12 = $&fu_MHz_c12"
echo "fu_MHz_c12 = $&fu_MHz_c12" >> tune_fu.txt
* CODE 13
alter vbit0 dc = 1
alter vbit1 dc = 0
alter vbit2 dc = 1
alter vbit3 dc = 1
ac dec 40 4meg 25meg
let gain_db = db((v(outp) - v(outn)) / v(vid))
meas ac fu_c13 when gain_db=0
let fu_MHz_c13 = fu_c13 / 1e6
echo "fu_MHz_c13 = $&fu_MHz_c13"
echo "fu_MHz_c13 = $&fu_MHz_c13" >> tune_fu.txt
* CODE 14
alter vbit0 dc = 0
alter vbit1 dc = 1
alter vbit2 dc = 1
alter vbit3 dc = 1
ac dec 40 4meg 25meg
let gain_db = db((v(outp) - v(outn)) / v(vid))
meas ac fu_c14 when gain_db=0
let fu_MHz_c14 = fu_c14 / 1e6
echo "fu_MHz_c14 = $&fu_MHz_c14"
echo "fu_MHz_c14 = $&fu_MHz_c14" >> tune_fu.txt
* CODE 15
alter vbit0 dc = 1
alter vbit1 dc = 1
alter vbit2 dc = 1
alter vbit3 dc = 1
ac dec 40 4meg 25meg
let gain_db = db((v(outp) - v(outn)) / v(vid))
meas ac fu_c15 when gain_db=0
let fu_MHz_c15 = fu_c15 / 1e6
echo "fu_MHz_c15 = $&fu_MHz_c15"
echo "fu_MHz_c15 = $&fu_MHz_c15" >> tune_fu.txt
.endc
.end
