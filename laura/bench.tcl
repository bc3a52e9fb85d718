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

# The bias block is on while v(ref_on) is 1: its PMOS switch conducts and its own
# reference current flows. With v(ref_on) at 0 both are off, as in the receiver's
# sleep state. viref reads the current into the cell's IREF pin.
proc laura::bench::reference {sizes {ref_on 1}} {
    set iref [laura::netlist::number [dict get $sizes iref_uA]]
    return [string trimright [string map [list @IREF@ $iref @REF_ON@ $ref_on] {* IREF from a PMOS mirror with its own enable, as in the bias block
vref_on ref_on 0 @REF_ON@
bbias_en bias_en 0 v = {vdd} * (1 - v(ref_on))
xbias_en bias_on bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
gbias bias_gate 0 ref_on 0 @IREF@u
xbias_ref bias_gate bias_gate bias_on vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
xbias_out iref_src bias_gate bias_on vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
viref iref_src iref 0
}]]
}

proc laura::bench::dc {sizes source} {
    set replicas [tail_replicas $sizes]
    return [string map [list @SOURCE@ $source @RESET@ [dict get $sizes reset_code] @REPLICAS@ $replicas \
        @SUPPLIES@ [supplies] @REFERENCE@ [reference $sizes]] {gm_cell dc bench
* written by laura/bench.tcl from @SOURCE@
.param vdd=1.8 code=@RESET@
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

@SUPPLIES@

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

@REFERENCE@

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
@REPLICAS@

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
}]
}

# Times and frequencies written in full, where netlist numbers keep four decimals
proc laura::bench::value {number} {
    format %.12g $number
}

# Sine bench: the signal runs 20 periods to settle, then 5 whole periods are kept at
# 80 points a period for the post-processing's DFT. Saving starts a period early and
# the window is cut from the interpolated data, because linearize puts its first
# point at the start of saving, before the first point simulated there. The first half period runs at
# half amplitude, which starts the integrating loads at the middle of their swing
# instead of at a peak, so that only the bench resistor's small phase error is left
# to settle. The 500 kOhm bench resistor holds the differential output's DC with a
# pole near 0.65 MHz at tt (with rout near 1.1 MOhm a side), well below the signal.
# The maximum step is one point (1.25 ns), so that linearize only copies the
# simulated points. A 1 ns grid with steps of up to 1.5 ns read an ideal linear Gm
# at -95 dB instead of -108 dB.
#
# With load "held" the outputs sit on 0.9 V sources instead, and the table holds
# the output current iout in place of vod, for studies against frequency where
# the bench resistor would no longer be small beside the load capacitance.
#
# Before the transients, a dc pair measures how Gm depends on VC, which sets the
# HD3 that the ripple on VC at 2f causes. VC is forced 5 mV above and below its
# operating point, because the bias loop would pull back a VC that was only
# nudged. The buffer's input BUF_IN is held at its own operating point too. Left
# free, the replica loop rails it at either step, and on the extracted cell the
# buffer's extra supply current through the VDD wiring turned the sign of the
# sensitivity at tt. Gm comes from the output at Vid = -20 and +20 mV with the outputs tied
# by 2 kOhm. The common-mode loop then keeps the outputs where they sit in the
# transient, and rout, which also moves with VC, carries almost none of the
# current. On the 500 kOhm bench resistor alone the sensitivity read 10 % low at tt.
# The forcing elements only add to matrix entries that the cell and the bench
# resistor have already, and they are exactly 0 outside the pair, so the
# transients are solved exactly as without them.
proc laura::bench::thd {sizes source {fsig 10e6} {load mim} {points 80}} {
    switch -- $load {
        mim {
            set output "* outputs on the cell's own MIM loads, DC held by the bench resistor\nrbench outp outn 500k"
            set probes "v(outp) v(outn)"
            set column "vod = v(outp)\[@FIRST@,@LAST@\] - v(outn)\[@FIRST@,@LAST@\]"
            set pair "v(outp) - v(outn)"
            set name vod
        }
        held {
            set output "* outputs held at 0.9 V, currents read in the sources\nvholdp outp 0 0.9\nvholdn outn 0 0.9"
            set probes "i(vholdp) i(vholdn)"
            set column "iout = i(vholdp)\[@FIRST@,@LAST@\] - i(vholdn)\[@FIRST@,@LAST@\]"
            set pair "i(vholdp) - i(vholdn)"
            set name iout
        }
        default {
            error "unknown load \"$load\", use mim or held"
        }
    }

    set period [expr {1.0 / $fsig}]
    set step [value [expr {$period / $points}]]
    set column [string map [list @FIRST@ $points @LAST@ [expr {6 * $points}]] $column]
    set save [value [expr {19 * $period}]]
    set stop [value [expr {25 * $period}]]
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
    return [string map [list @SOURCE@ $source @RESET@ [dict get $sizes reset_code] @SUPPLIES@ [supplies] @OUTPUT@ $output \
        @PROBES@ $probes @COLUMN@ $column @NAME@ $name @PAIR@ $pair \
        @REFERENCE@ [reference $sizes] @FSIG@ [value $fsig] \
        @STEP@ $step @SAVE@ $save @STOP@ $stop @FIRST@ $points @LAST@ [expr {6 * $points}] \
        @HALF@ $half @EDGE@ $edge] [string map [list @RUN_0P5@ $first @RUN_0P8@ $second] {gm_cell thd bench
* written by laura/bench.tcl from @SOURCE@
.param vdd=1.8 code=@RESET@ hd3_0p8=1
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
let @NAME@ = @PAIR@
let vc_forced = v(xdut.xcore.vc)
wrdata dc_pair.txt vid @NAME@ vc_forced
alter gforce gain = 0
alter iforce dc = 0
alter gforce_in gain = 0
alter iforce_in dc = 0
alter gtie gain = 0
alter vunit dc = 0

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
# both third-order products fall on whole DFT bins. It is cut and stepped as in the
# sine bench.
proc laura::bench::im3 {sizes source {f1 10e6} {f2 10.1e6} {points 80}} {
    set beat [expr {$f2 - $f1}]
    set step [value [expr {1.0 / $f1 / $points}]]
    set save [value [expr {2e-6 - 1.0 / $f1}]]
    set stop [value [expr {2e-6 + 1.0 / $beat}]]
    set last [expr {$points + round($points * $f1 / $beat)}]
    return [string map [list @SOURCE@ $source @RESET@ [dict get $sizes reset_code] @SUPPLIES@ [supplies] \
        @REFERENCE@ [reference $sizes] @F1@ [value $f1] \
        @F2@ [value $f2] @STEP@ $step @SAVE@ $save @STOP@ $stop \
        @FIRST@ $points @LAST@ $last \
        @HALF1@ [value [expr {0.5 / $f1}]] \
        @EDGE1@ [value [expr {0.5 / $f1 + 1e-12}]] \
        @HALF2@ [value [expr {0.5 / $f2}]] \
        @EDGE2@ [value [expr {0.5 / $f2 + 1e-12}]]] {gm_cell im3 bench
* written by laura/bench.tcl from @SOURCE@
.param vdd=1.8 code=@RESET@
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

# Supplies with EN driven by ENABLE (0 to 1) and code bits as sources of 0 or 1
# scaled to the supply, so that a deck can alter the code between runs without
# re-reading its parameters
proc laura::bench::switched_supplies {enable} {
    set lines [list "vvdd vdd 0 {vdd}" "venable enable 0 $enable" "een en 0 enable 0 {vdd}"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vbit$bit bit$bit 0 0" "ecode$bit code$bit 0 bit$bit 0 {vdd}"
    }
    lappend lines "vvcm vcm 0 0.9"
    return [join $lines \n]
}

# Power-down bench: EN low and the bias block off, inputs and VCM at 0.9 V, outputs
# left on the cell's MIM loads. vicell reads the cell's own supply current and viref
# the current into its IREF pin, which the bias block draws from the same supply.
# The last operating point repeats the first with the simulator's shunts from every
# node made a thousand times weaker, so the difference is what they add to the figure.
proc laura::bench::pd {sizes source} {
    return [string map [list @SOURCE@ $source @RESET@ [dict get $sizes reset_code] @REFERENCE@ [reference $sizes 0]] {gm_cell pd bench
* written by laura/bench.tcl from @SOURCE@
.param vdd=1.8 code=@RESET@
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

@REFERENCE@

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
}]
}

# Settled window of the wake benches after an EN edge at T_EN: it starts 2.1 us
# after the edge, just past the 2 us limit on t_wake, and the run ends 0.5 us later.
# Returns the start and the stop time as the decks print them.
proc laura::bench::settled_window {t_en} {
    set settled [expr {$t_en + 2.1e-6}]
    list [value $settled] [format %gu [expr {($settled + 0.5e-6) * 1e6}]]
}

# Wake bench: the cell sleeps as in the pd bench until EN and the bias block's
# source rise together at @TEN@ s (1 ns edge). Vid is 10 mV, the load 10 kOhm across the
# outputs. One run per code, all 16 in one deck; each table holds vod and the
# output common mode. The first line of wake_runs.txt gives the edge, the start of
# the settled window that sets the final value, Vid and the load; each further
# line a code and its table. The band of 2 % is 40 to 100 uV of vod, so RELTOL
# is 1e-4. Gear integration is used because trapezoidal steps of 20 ns rang by
# +-0.25 % on vod at ff_hot once the cell had settled. Steps of up to 40 ns
# read the stand-in's t_wake 10 ns early, so the step stays at 20 ns.
proc laura::bench::wake {sizes source {codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}} {
    set ten 1e-07
    set edge [value [expr {$ten + 1e-9}]]
    set pwl "pwl(0 0 $ten 0 $edge 1)"
    lassign [settled_window $ten] settled stop
    set runs {}
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "code \"$code\" is not 0 to 15"
        }
        set table [format wake_%02d.txt $code]
        lappend runs "* CODE $code"
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend runs "alter vbit$bit dc = [expr {($code >> $bit) & 1}]"
        }
        lappend runs "tran 10n $stop 0 20n" \
            "let vod = v(outp) - v(outn)" \
            "let vcm_out = (v(outp) + v(outn)) / 2" \
            "wrdata $table vod vcm_out" \
            "echo \"$code $table\" >> wake_runs.txt"
    }
    return [string map [list @SOURCE@ $source @PWL@ $pwl @TEN@ $ten @SETTLED@ $settled \
        @SUPPLIES@ [switched_supplies $pwl] \
        @REFERENCE@ [reference $sizes $pwl] @RUNS@ [join $runs \n]] {gm_cell wake bench
* written by laura/bench.tcl from @SOURCE@
.param vdd=1.8

* supplies; EN rises with the bias block's source
@SUPPLIES@

* Vid = 10 mV around 0.9 V
vvid vid 0 0.01
einp inp vcm vid 0 0.5
einn inn vcm vid 0 -0.5

@REFERENCE@

* 10 kOhm across the outputs
rload outp outn 10k

xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd 0 gm_cell

.control
option reltol=1e-4 method=gear
set wr_singlescale
set wr_vecnames
echo "wake t_en=@TEN@ settled=@SETTLED@ vid=0.01 rload=10000" > wake_runs.txt
@RUNS@
.endc
.end
}]
}

# Wake after a sleep entered mid-signal: a 0.8 Vpp sine at 10 MHz runs on the
# 500 kOhm bench load of the thd bench until EN and the bias block fall at a
# positive peak. The load is then opened, so that the MIM loads keep what they
# held, and the input drops to the wake bench's 10 mV for 20 us of sleep. EN and
# the source rise again with the 10 kOhm load of the wake bench. The tables are
# those of the wake bench, at one code, with the settled window placed as there.
proc laura::bench::rewake {sizes source {code 0}} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "code \"$code\" is not 0 to 15"
    }
    set sleep 1.025e-06
    set wake 2.1025e-05
    lassign [settled_window $wake] settled stop
    set falls "pwl(0 1 $sleep 1 [value [expr {$sleep + 1e-9}]] 0 $wake 0 [value [expr {$wake + 1e-9}]] 1)"
    set bits {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend bits "alter vbit$bit dc = [expr {($code >> $bit) & 1}]"
    }
    return [string map [list @SOURCE@ $source @SUPPLIES@ [switched_supplies $falls] \
        @SETTLED@ $settled @STOP@ $stop \
        @REFERENCE@ [reference $sizes $falls] @BITS@ [join $bits \n] @CODE@ $code \
        @TABLE@ [format wake_%02d.txt $code] @SLEEP@ $sleep \
        @SLEEP_EDGE@ [value [expr {$sleep + 1e-9}]] @WAKE@ $wake \
        @WAKE_EDGE@ [value [expr {$wake + 1e-9}]]] {gm_cell rewake bench
* written by laura/bench.tcl from @SOURCE@
.param vdd=1.8

* supplies; EN and the bias block's source fall at @SLEEP@ s and rise at @WAKE@ s
@SUPPLIES@

* 0.8 Vpp at 10 MHz (half amplitude for the first half period) until the sleep edge, then 10 mV
vunit unit 0 sin(0 1 10000000)
venvelope envelope 0 pwl(0 0.5 5e-08 0.5 5.0001e-08 1)
vsine sine 0 pwl(0 1 @SLEEP@ 1 @SLEEP_EDGE@ 0)
bvid vid 0 v = 0.4 * v(envelope) * v(unit) * v(sine) + 0.01 * (1 - v(sine))
einp inp vcm vid 0 0.5
einn inn vcm vid 0 -0.5

@REFERENCE@

* 500 kOhm across the outputs while the sine runs, open in sleep, 10 kOhm after the wake edge
vbefore before 0 pwl(0 1 @SLEEP@ 1 @SLEEP_EDGE@ 0)
vafter after 0 pwl(0 0 @WAKE@ 0 @WAKE_EDGE@ 1)
bload outp outn i = (v(outp) - v(outn)) * (v(before) / 500e3 + v(after) / 10e3)

xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd 0 gm_cell

.control
option reltol=1e-4 method=gear
set wr_singlescale
set wr_vecnames
echo "wake t_en=@WAKE@ settled=@SETTLED@ vid=0.01 rload=10000" > wake_runs.txt
@BITS@
tran 10n @STOP@ 0 20n
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
wrdata @TABLE@ vod vcm_out
echo "@CODE@ @TABLE@" >> wake_runs.txt
meas tran outp_at_wake find v(outp) at=@WAKE@
meas tran outn_at_wake find v(outn) at=@WAKE@
let vcm_at_wake_V = (outp_at_wake + outn_at_wake) / 2
let vod_at_wake_V = outp_at_wake - outn_at_wake
echo "vcm_at_wake_V = $&vcm_at_wake_V"
echo "vod_at_wake_V = $&vod_at_wake_V"
.endc
.end
}]
}

# Tuning bench: the unity-gain frequency fu of the integrator, where |V(OUTP) - V(OUTN)|
# equals |Vid|, at each code in turn. At 40 points a decade from 4 to 25 MHz the
# crossing lies within 0.04 % of that of 100 points a decade over 2 to 40 MHz (every
# code at tt, ss_hot and ff_cold on the schematic), and 100 points lie within 0.01 %
# of a 1000-point sweep. fu spans 5.39 to 12.01 MHz on the extracted cell (CI run of
# d035a56). No resistor is placed across the outputs, because the operating point
# converges on the cell's own output resistance. A 10 MOhm resistor there moved fu by 0.006 % at tt. Each fu is
# printed and also written to tune_fu.txt for the post-processing. A failed measure
# leaves its line there without a value.
proc laura::bench::tune {sizes source {codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}} {
    set runs {}
    set write >
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "code \"$code\" is not 0 to 15"
        }
        set name [format fu_MHz_c%02d $code]
        set hertz [format fu_c%02d $code]
        lappend runs "* CODE $code"
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend runs "alter vbit$bit dc = [expr {($code >> $bit) & 1}]"
        }
        lappend runs "ac dec 40 4meg 25meg" \
            "let gain_db = db((v(outp) - v(outn)) / v(vid))" \
            "meas ac $hertz when gain_db=0" \
            "let $name = $hertz / 1e6" \
            "echo \"$name = \$&$name\"" \
            "echo \"$name = \$&$name\" $write tune_fu.txt"
        set write >>
    }
    return [string map [list @SOURCE@ $source @SUPPLIES@ [switched_supplies 1] \
        @REFERENCE@ [reference $sizes] @RUNS@ [join $runs \n]] {gm_cell tune bench
* written by laura/bench.tcl from @SOURCE@
.param vdd=1.8

@SUPPLIES@

* differential AC input of 1 V around 0.9 V
vvid vid 0 dc 0 ac 1
einp inp vcm vid 0 0.5
einn inn vcm vid 0 -0.5

@REFERENCE@

* outputs on the cell's own MIM loads
xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd 0 gm_cell

.control
@RUNS@
.endc
.end
}]
}

proc laura::bench::write {sizes directory source} {
    file mkdir $directory
    set written {}
    foreach name {dc thd im3 pd wake rewake tune} {
        set path [file join $directory $name.sp]
        set channel [open $path w]
        puts -nonewline $channel [$name $sizes $source]
        close $channel
        lappend written $path
    }
    return $written
}
