gm_cell wake bench
* written by laura/bench.tcl from designs/gm_cell.sizes
.param vdd=1.8

* supplies; EN rises with the bias block's source
vvdd vdd 0 {vdd}
venable enable 0 pwl(0 0 1e-07 0 1.01e-07 1)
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

* Vid = 10 mV around 0.9 V
vvid vid 0 0.01
einp inp vcm vid 0 0.5
einn inn vcm vid 0 -0.5

* IREF from a PMOS mirror with its own enable, as in the bias block
vref_on ref_on 0 pwl(0 0 1e-07 0 1.01e-07 1)
bbias_en bias_en 0 v = {vdd} * (1 - v(ref_on))
xbias_en bias_on bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
gbias bias_gate 0 ref_on 0 5u
xbias_ref bias_gate bias_gate bias_on vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
xbias_out iref_src bias_gate bias_on vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
viref iref_src iref 0

* 10 kOhm across the outputs
rload outp outn 10k

xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd 0 gm_cell

.control
option reltol=1e-4 method=gear
set wr_singlescale
set wr_vecnames
echo "wake t_en=1e-07 settled=2.2e-06 vid=0.01 rload=10000" > wake_runs.txt
* CODE 0
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
tran 10n 2.7u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_00.txt vod vcm_out
echo "0 wake_00.txt" >> wake_runs.txt
* CODE 1
alter vbit0 dc = 1
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
tran 10n 2.7u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_01.txt vod vcm_out
echo "1 wake_01.txt" >> wake_runs.txt
* CODE 2
alter vbit0 dc = 0
alter vbit1 dc = 1
alter vbit2 dc = 0
alter vbit3 dc = 0
tran 10n 2.7u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_02.txt vod vcm_out
echo "2 wake_02.txt" >> wake_runs.txt
* CODE 3
alter vbit0 dc = 1
alter vbit1 dc = 1
alter vbit2 dc = 0
alter vbit3 dc = 0
tran 10n 2.7u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_03.txt vod vcm_out
echo "3 wake_03.txt" >> wake_runs.txt
* CODE 4
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
alter vbit3 dc = 0
tran 10n 2.7u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_04.txt vod vcm_out
echo "4 wake_04.txt" >> wake_runs.txt
* CODE 5
alter vbit0 dc = 1
alter vbit1 dc = 0
alter vbit2 dc = 1
alter vbit3 dc = 0
tran 10n 2.7u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_05.txt vod vcm_out
echo "5 wake_05.txt" >> wake_runs.txt
* CODE 6
alter vbit0 dc = 0
alter vbit1 dc = 1
alter vbit2 dc = 1
alter vbit3 dc = 0
tran 10n 2.7u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_06.txt vod vcm_out
echo "6 wake_06.txt" >> wake_runs.txt
* CODE 7
alter vbit0 dc = 1
alter vbit1 dc = 1
alter vbit2 dc = 1
alter vbit3 dc = 0
tran 10n 2.7u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_07.txt vod vcm_out
echo "7 wake_07.txt" >> wake_runs.txt
* CODE 8
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 1
tran 10n 2.7u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_08.txt vod vcm_out
echo "8 wake_08.txt" >> wake_runs.txt
* CODE 9
alter vbit0 dc = 1
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 1
tran 10n 2.7u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_09.txt vod vcm_out
echo "9 wake_09.txt" >> wake_runs.txt
* CODE 10
alter vbit0 dc = 0
alter vbit1 dc = 1
alter vbit2 dc = 0
alter vbit3 dc = 1
tran 10n 2.7u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_10.txt vod vcm_out
echo "10 wake_10.txt" >> wake_runs.txt
* CODE 11
alter vbit0 dc = 1
alter vbit1 dc = 1
alter vbit2 dc = 0
alter vbit3 dc = 1
tran 10n 2.7u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_11.txt vod vcm_out
echo "11 wake_11.txt" >> wake_runs.txt
* CODE 12
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
alter vbit3 dc = 1
tran 10n 2.7u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_12.txt vod vcm_out
echo "12 wake_12.txt" >> wake_runs.txt
* CODE 13
alter vbit0 dc = 1
alter vbit1 dc = 0
alter vbit2 dc = 1
alter vbit3 dc = 1
tran 10n 2.7u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_13.txt vod vcm_out
echo "13 wake_13.txt" >> wake_runs.txt
* CODE 14
alter vbit0 dc = 0
alter vbit1 dc = 1
alter vbit2 dc = 1
alter vbit3 dc = 1
tran 10n 2.7u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_14.txt vod vcm_out
echo "14 wake_14.txt" >> wake_runs.txt
* CODE 15
alter vbit0 dc = 1
alter vbit1 dc = 1
alter vbit2 dc = 1
alter vbit3 dc = 1
tran 10n 2.7u 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata wake_15.txt vod vcm_out
echo "15 wake_15.txt" >> wake_runs.txt
.endc
.end
