package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
file mkdir [file join $root build tests prediction]
configure -tmpdir [file join $root build tests prediction]
set cases [file join $testdir cases]
lappend auto_path [file join $root laura]
package require laura

# schematic runs, shared with laura report
set sizes [laura::sizes::read [file join $root designs gm_cell.sizes]]
set jobs [expr {[catch {exec nproc} cores] ? 1 : $cores}]
set result [laura::report::collect $sizes $root build/prediction $jobs]

# Predicted against simulated within 20 %, device and cell, at every corner and code
foreach row [dict get $result rows] {
    set corner [dict get $row corner]
    set code [dict get $row code]
    test prediction-device-$corner-code$code "sqrt(2 I K) of every input device within 20 % of ngspice's gm at $corner, CODE $code" -body {
        set outside [laura::report::devices_outside $row 20]
        if {[llength $outside] > 0} {
            puts "device gm outside 20 % at $corner CODE $code: [join $outside {, }]"
        }
        set outside
    } -result {}

    test prediction-cell-$corner-code$code "model Gm(0) within 20 % of the dc bench on the schematic at $corner, CODE $code" -body {
        set error [laura::report::error_pct [dict get $row shift gm_model] [dict get $row shift gm_sim]]
        if {!(abs($error) <= 20)} {
            puts "cell Gm(0) outside 20 % at $corner CODE $code: [format %+.1f $error] %"
        }
        expr {abs($error) <= 20}
    } -result 1
}

test prediction-rows {the report holds every corner at codes 0, 8 and 15} -body {
    lmap row [dict get $result rows] {string cat [dict get $row corner] : [dict get $row code]}
} -result {tt:0 tt:8 tt:15 ss_cold:0 ss_cold:8 ss_cold:15 ss_hot:0 ss_hot:8 ss_hot:15 ff_cold:0 ff_cold:8 ff_cold:15 ff_hot:0 ff_hot:8 ff_hot:15}

# The small-signal model at 100 kHz must give the large-signal model's Gm(0)
test prediction-ac-low {the model's Gm at 100 kHz equals its Gm(0) at tt, CODE 8} -body {
    set low [lindex [dict get $result frequency] 0]
    set row [lindex [dict get $result rows] 1]
    expr {abs([dict get $low model] / [dict get $row shift gm_model] - 1) < 1e-3}
} -result 1

# Against the .ac run: the rise and the phase at 100 MHz, so that a lost source
# capacitance or a reversed phase fails
test prediction-ac-high {model rise and phase at 100 MHz within 2 points and 2 degrees of the .ac run} -body {
    set low [lindex [dict get $result frequency] 0]
    set high [lindex [dict get $result frequency] end]
    set rise_sim [expr {100 * ([dict get $high sim] / [dict get $low sim] - 1)}]
    set rise_model [expr {100 * ([dict get $high model] / [dict get $low model] - 1)}]
    list [expr {$rise_sim > 5}] [expr {abs($rise_model - $rise_sim) < 2}] \
        [expr {abs([dict get $high model_phase] - [dict get $high sim_phase]) < 2}]
} -result {1 1 1}

test prediction-shift-body {the copy without the shift moves every shifted-well input to VB_REF} -body {
    set channel [open [file join $root build prediction netlists gm_core_noshift.spice]]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^X(M2A|M1B)_[0-9]+ \S+ \S+ \S+ VB_REF } $text] \
        [regexp -all -line {^X(M2A|M1B)_[0-9]+ \S+ \S+ \S+ VB_SH } $text]
} -result {8 0}

test prediction-noshift-refuses {a netlist whose shifted input is not on VB_SH is refused} -body {
    set path [makeFile "XM2A_1 OUTP INN SA2 VB_REF sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2\n" noshift_in.spice]
    laura::report::noshift_netlist $path [file join [temporaryDirectory] noshift_out.spice]
} -returnCodes error -match glob -result {*M2A_1 has its body on VB_REF, not VB_SH}

test prediction-missing-sweep {a run folder without its sweep table is refused} -setup {
    set folder [makeDirectory prediction_missing]
    file mkdir [file join $folder tt_code8_shift] [file join $folder tt_code8_noshift]
    foreach variant {shift noshift} {
        file copy -force [file join $root build prediction tt_code8_$variant ngspice.txt] \
            [file join $folder tt_code8_$variant ngspice.txt]
    }
} -body {
    laura::report::compare $sizes [dict get $result fits tt] $folder tt 8
} -returnCodes error -match glob -result {*dc_sweep.txt: file not found}

test prediction-missing-print {an op log without a device's print is refused} -body {
    set channel [open [file join $root build prediction tt_code8_shift ngspice.txt]]
    set op [laura::ngspice::figures [read $channel]]
    close $channel
    dict unset op [laura::report::path M1A_2 id]
    laura::report::devices $sizes [dict get $result fits tt] $op
} -returnCodes error -match glob -result {*m1a_2*id*}

test prediction-ac-missing {an .ac table without the 100 MHz point is refused} -setup {
    set folder [makeDirectory prediction_ac]
    file mkdir [file join $folder tt_code8_shift] [file join $folder tt_code8_ac]
    file copy -force [file join $root build prediction tt_code8_shift ngspice.txt] \
        [file join $folder tt_code8_shift ngspice.txt]
    set lines [laura::measure::read_lines [file join $root build prediction tt_code8_ac ac_gm.txt] ac]
    set channel [open [file join $folder tt_code8_ac ac_gm.txt] w]
    puts $channel [join [lrange $lines 0 end-3] \n]
    close $channel
} -body {
    laura::report::frequency_rows $sizes [lindex [dict get $result rows] 1] $folder
} -returnCodes error -match glob -result {*no point within 3 % of 1e+08 Hz}

# the 20 % bound and the worst device, on made-up rows
proc made_row {errors} {
    set devices {}
    foreach {name error} $errors {
        lappend devices [dict create device $name current 1e-6 k 1e-3 \
            predicted [expr {1e-4 * (1 + $error / 100.0)}] simulated 1e-4]
    }
    dict create devices $devices
}

test prediction-bound-edge {a device 20.1 % off is outside the bound, one 19.9 % off inside} -body {
    list [laura::report::devices_outside [made_row {M1A 19.9 M2A -19.9}] 20] \
        [laura::report::devices_outside [made_row {M1A 20.1 M2A -20.1}] 20]
} -result {{} {{M1A +20.1 %} {M2A -20.1 %}}}

test prediction-worst-order {the worst device is found whichever comes first} -body {
    list [lindex [laura::report::worst_device [made_row {M1A 3.0 M2A -4.0}]] 0] \
        [lindex [laura::report::worst_device [made_row {M2A -4.0 M1A 3.0}]] 0]
} -result {M2A M2A}

test prediction-garbled-device {a device without a predicted gm is refused} -body {
    laura::report::devices_outside [dict create devices [list {device M1A simulated 1e-4}]] 20
} -returnCodes error -match glob -result {*predicted*}

# curve gap on a straight bench line of slope 1 against made-up model points
set line_vid {}
set line_iout {}
for {set index -50} {$index <= 50} {incr index} {
    lappend line_vid [expr {$index * 0.01}]
    lappend line_iout [expr {$index * 0.01}]
}

test prediction-gap-order {the largest gap keeps its sign whichever point comes first} -body {
    set first [dict create vid {-0.1 0.0 0.2} gm {1.03 1.0 0.95}]
    set second [dict create vid {0.2 0.0 -0.1} gm {0.95 1.0 1.03}]
    list [format %.3f [laura::report::curve_gap $first $line_vid $line_iout 1.0]] \
        [format %.3f [laura::report::curve_gap $second $line_vid $line_iout 1.0]]
} -result {-5.000 -5.000}

test prediction-gap-span {a point just past 0.25 V is left out, one at 0.25 V kept} -body {
    list [format %.3f [laura::report::curve_gap [dict create vid {0.0 0.2501} gm {1.0 0.5}] $line_vid $line_iout 1.0]] \
        [format %.3f [laura::report::curve_gap [dict create vid {0.0 0.25} gm {1.0 0.5}] $line_vid $line_iout 1.0]]
} -result {0.000 -50.000}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
