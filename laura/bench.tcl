# Testbench decks of gm_cell
namespace eval laura::bench {}

proc laura::bench::tail_replicas {sizes} {
    set lines {}
    set index 0
    foreach {node group} {sa1 tail_a sa2 tail_a sb1 tail_a sb2 tail_a sc1 tail_c sc2 tail_c} {
        incr index
        set size [dict get $sizes $group]
        set nf [dict get $size nf]
        set units [expr {[dict exists $size units] ? [dict get $size units] : 1}]
        lappend lines \
            "etail$index rd$index 0 xdut.xcore.$node 0 1" \
            "vtail$index rd$index rt$index 0"
        for {set unit 1} {$unit <= $units} {incr unit} {
            lappend lines [format "xtail%d_%d rt%d vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=%s l=%s nf=%d" \
                $index $unit $index [laura::netlist::number [expr {[dict get $size w] * $nf}]] \
                [laura::netlist::number [dict get $size l]] $nf]
        }
    }
    return [join $lines \n]
}

# Supplies, enable, code bits and common mode, the same in every bench
proc laura::bench::supplies {} {
    return [string trimright {* supplies, enable, code and common mode
vvdd vdd 0 {vdd}
venable enable 0 1
een en 0 enable 0 {vdd}
vcode0 code0 0 {vdd*bit0}
vcode1 code1 0 {vdd*bit1}
vcode2 code2 0 {vdd*bit2}
vcode3 code3 0 {vdd*bit3}
vvcm vcm 0 0.9
}]
}

proc laura::bench::reference {sizes} {
    set iref [laura::netlist::number [dict get $sizes iref_uA]]
    return [string trimright [string map [list @IREF@ $iref] {* IREF from a PMOS mirror with its own enable, as in the bias block
vbias_en bias_en 0 0
xbias_en bias_on bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
ibias bias_gate 0 @IREF@u
xbias_ref bias_gate bias_gate bias_on vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
xbias_out iref bias_gate bias_on vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
}]]
}

proc laura::bench::dc {sizes source} {
    set replicas [tail_replicas $sizes]
    return [string map [list @SOURCE@ $source @REPLICAS@ $replicas \
        @SUPPLIES@ [supplies] @REFERENCE@ [reference $sizes]] {gm_cell dc bench
* written by laura/bench.tcl from @SOURCE@
.param vdd=1.8 code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

@SUPPLIES@

* differential input around 0.9 V, ramped while vramp_on is 1. The sweep of +-1 V
* reaches past the range edge at every corner and code (+-0.6 V did not at ss_hot CODE 15).
vramp ramp 0 pwl(0 -1 2m 1)
vramp_on ramp_on 0 1
bvid vid 0 v = v(ramp) * v(ramp_on)
einp inp vcm vid 0 0.5
einn inn vcm vid 0 -0.5

@REFERENCE@

* Outputs held at 0.9 V plus and minus vdout through conductances of exp(v(hold)) S.
* A ramp of v(hold) down to -16 (0.11 uS, a thousandth of the conductance the CMFB
* gives the common mode) frees them without the cold start that an open circuit
* needs. The 200 kOhm bench resistor is across them while vbench is 1.
vcmout cmout 0 0.9
vdout dout 0 0
vhold_ramp hold_ramp 0 pwl(0 0 200u -16)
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
@REPLICAS@

.control
* Gm curve and tail currents, outputs held. The input is ramped by 2 mV per 2 us,
* slowly enough that no capacitor current counts, because a transient keeps each
* point's solution for the next one where a dc sweep would start each point cold.
option interp
tran 2u 2m 0 2u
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

* output resistance per side, outputs moved 10 mV apart at a fixed common mode
alter vramp_on dc = 0
dc vdout 0 0.01 0.01
let iout = i(vop) - i(von)
let rout_kohm = -2 * 0.01 / (iout[1] - iout[0]) / 1e3
echo "rout_kohm = $&rout_kohm"

* outputs freed on the bench resistor
alter vbench dc = 1
alter vhold_on dc = 1
tran 1u 200u 0 1u
let last = length(time) - 1
let vout_cm_V = (v(outp)[last] + v(outn)[last]) / 2
let idd_uA = -i(vvdd)[last] * 1e6
echo "vout_cm_V = $&vout_cm_V"
echo "idd_uA = $&idd_uA"

* EN low with the reference current still on
alter vhold_on dc = 0
alter venable dc = 0
op
let viref_pd_V = v(iref)
echo "viref_pd_V = $&viref_pd_V"
.endc
.end
}]
}

# Times and frequencies written in full, where netlist numbers keep four decimals
proc laura::bench::value {number} {
    format %.12g $number
}

# Sine bench: the signal runs 20 periods to settle, then 10 whole periods are kept at
# 100 points a period for the post-processing's DFT. Saving starts a period early and
# the window is cut from the interpolated data, because linearize puts its first
# point at the start of saving, before the first point simulated there. The first half period runs at
# half amplitude, which starts the integrating loads at the middle of their swing
# instead of at a peak, so that only the bench resistor's small phase error is left
# to settle. The 500 kOhm bench resistor holds the differential output's DC with a
# pole near 0.65 MHz at tt (with rout near 1.1 MOhm a side), well below the signal.
#
# With load "held" the outputs sit on 0.9 V sources instead, and the table holds
# the output current iout in place of vod, for studies against frequency where
# the bench resistor would no longer be small beside the load capacitance.
proc laura::bench::thd {sizes source {fsig 10e6} {load mim} {points 100}} {
    switch -- $load {
        mim {
            set output "* outputs on the cell's own MIM loads, DC held by the bench resistor\nrbench outp outn 500k"
            set probes "v(outp) v(outn)"
            set column "vod = v(outp)\[@FIRST@,@LAST@\] - v(outn)\[@FIRST@,@LAST@\]"
            set name vod
        }
        held {
            set output "* outputs held at 0.9 V, currents read in the sources\nvholdp outp 0 0.9\nvholdn outn 0 0.9"
            set probes "i(vholdp) i(vholdn)"
            set column "iout = i(vholdp)\[@FIRST@,@LAST@\] - i(vholdn)\[@FIRST@,@LAST@\]"
            set name iout
        }
        default {
            error "unknown load \"$load\", use mim or held"
        }
    }

    set period [expr {1.0 / $fsig}]
    set step [value [expr {$period / $points}]]
    set column [string map [list @FIRST@ $points @LAST@ [expr {11 * $points}]] $column]
    set save [value [expr {19 * $period}]]
    set stop [value [expr {30 * $period}]]
    set half [value [expr {$period / 2}]]
    set edge [value [expr {$period / 2 + 1e-12}]]
    set run {tran @STEP@ @STOP@ @SAVE@ @STEP@
linearize @PROBES@ v(xdut.xcore.vc)
let window = time[@FIRST@,@LAST@]
let @COLUMN@
let vc = v(xdut.xcore.vc)[@FIRST@,@LAST@]
setscale window
wrdata thd_@RUN@.txt @NAME@ vc
echo "@RUN@ @FSIG@" @WRITE@ thd_runs.txt}
    set first [string map {@RUN@ 0p5 @WRITE@ >} $run]
    set second [join [lmap line [split [string map {@RUN@ 0p8 @WRITE@ >>} $run] \n] {string cat "  " $line}] \n]
    return [string map [list @SOURCE@ $source @SUPPLIES@ [supplies] @OUTPUT@ $output \
        @PROBES@ $probes @COLUMN@ $column @NAME@ $name \
        @REFERENCE@ [reference $sizes] @FSIG@ [value $fsig] \
        @STEP@ $step @SAVE@ $save @STOP@ $stop @FIRST@ $points @LAST@ [expr {11 * $points}] \
        @HALF@ $half @EDGE@ $edge] [string map [list @RUN_0P5@ $first @RUN_0P8@ $second] {gm_cell thd bench
* written by laura/bench.tcl from @SOURCE@
.param vdd=1.8 code=8 hd3_0p8=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.csparam hd3_0p8={hd3_0p8}

@SUPPLIES@

* differential sine around 0.9 V, peak v(peak), half amplitude for the first half period
vunit unit 0 sin(0 1 @FSIG@)
venvelope envelope 0 pwl(0 0.5 @HALF@ 0.5 @EDGE@ 1)
vpeak peak 0 0.25
bvid vid 0 v = v(peak) * v(envelope) * v(unit)
einp inp vcm vid 0 0.5
einn inn vcm vid 0 -0.5

@REFERENCE@

@OUTPUT@

xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd 0 gm_cell

.control
set wr_singlescale
set wr_vecnames

* 0.5 Vpp
@RUN_0P5@

* 0.8 Vpp, at the codes that ask for it
if hd3_0p8 > 0
  alter vpeak dc = 0.4
@RUN_0P8@
end
.endc
.end
}]]
}

# Two-tone bench at f1 and f1 + 100 kHz, 0.25 Vpp each. The window is one whole
# period of the 100 kHz difference after 2 us to settle, so that both tones and
# both third-order products fall on whole DFT bins. It is cut as in the sine bench.
proc laura::bench::im3 {sizes source {f1 10e6} {f2 10.1e6}} {
    set beat [expr {$f2 - $f1}]
    set step [value [expr {1.0 / $f1 / 100}]]
    set save [value [expr {2e-6 - 1.0 / $f1}]]
    set stop [value [expr {2e-6 + 1.0 / $beat}]]
    set last [expr {100 + round(100 * $f1 / $beat)}]
    return [string map [list @SOURCE@ $source @SUPPLIES@ [supplies] \
        @REFERENCE@ [reference $sizes] @F1@ [value $f1] \
        @F2@ [value $f2] @STEP@ $step @SAVE@ $save @STOP@ $stop \
        @FIRST@ 100 @LAST@ $last \
        @HALF1@ [value [expr {0.5 / $f1}]] \
        @EDGE1@ [value [expr {0.5 / $f1 + 1e-12}]] \
        @HALF2@ [value [expr {0.5 / $f2}]] \
        @EDGE2@ [value [expr {0.5 / $f2 + 1e-12}]]] {gm_cell im3 bench
* written by laura/bench.tcl from @SOURCE@
.param vdd=1.8 code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

@SUPPLIES@

* two tones around 0.9 V, each at half amplitude for its first half period
vunit1 unit1 0 sin(0 1 @F1@)
vunit2 unit2 0 sin(0 1 @F2@)
venvelope1 envelope1 0 pwl(0 0.5 @HALF1@ 0.5 @EDGE1@ 1)
venvelope2 envelope2 0 pwl(0 0.5 @HALF2@ 0.5 @EDGE2@ 1)
vpeak peak 0 0.125
bvid vid 0 v = v(peak) * (v(envelope1) * v(unit1) + v(envelope2) * v(unit2))
einp inp vcm vid 0 0.5
einn inn vcm vid 0 -0.5

@REFERENCE@

* outputs on the cell's own MIM loads, DC held by the bench resistor
rbench outp outn 500k

xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd 0 gm_cell

.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ @SAVE@ @STEP@
linearize v(outp) v(outn)
let window = time[@FIRST@,@LAST@]
let vod = v(outp)[@FIRST@,@LAST@] - v(outn)[@FIRST@,@LAST@]
setscale window
wrdata im3.txt vod
echo "im3 @F1@ @F2@" > im3_runs.txt
.endc
.end
}]
}

proc laura::bench::write {sizes directory source} {
    file mkdir $directory
    set written {}
    foreach name {dc thd im3} {
        set path [file join $directory $name.sp]
        set channel [open $path w]
        puts -nonewline $channel [$name $sizes $source]
        close $channel
        lappend written $path
    }
    return $written
}
