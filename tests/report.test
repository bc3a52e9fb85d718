package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
file mkdir [file join $root build tests report]
configure -tmpdir [file join $root build tests report]
set cases [file join $testdir cases]
lappend auto_path [file join $root laura]
package require laura

set sizes [laura::sizes::read [file join $root designs gm_cell.sizes]]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of the RST table under TITLE, cut at the columns of its rules
proc table_in {text title} {
    set lines [split $text \n]
    set start [lsearch -exact $lines $title]
    if {$start < 0} {
        error "no section $title"
    }
    set rule [lsearch -start $start -regexp $lines {^=+(  =+)*$}]
    set columns [regexp -all -inline -indices {=+} [lindex $lines $rule]]
    set rows {}
    foreach line [lrange $lines $rule+1 end] {
        if {$line eq [lindex $lines $rule]} {
            if {[llength $rows] > 1} {
                break
            }
            continue
        }
        lappend rows [lmap column $columns {string trim [string range $line {*}$column]}]
    }
    return $rows
}

# made-up figures in the shape laura::report::collect returns
proc made_device {name current predicted simulated} {
    dict create device $name current $current k 1e-3 predicted $predicted simulated $simulated
}

proc made_level {level k vth0 gamma phif rms} {
    dict create level $level k $k vth0 $vth0 gamma $gamma phif $phif rms $rms
}

set made_result [dict create runs 33 rows [list \
    [dict create corner tt code 8 curve_gap_pct -3.2 \
        devices [list [made_device M1A 12.5e-6 103e-6 100e-6] [made_device M2A 14.25e-6 92.5e-6 100e-6]] \
        shift {gm_sim 123.45e-6 gm_model 110e-6 range_sim 0.612 range_model 0.587} \
        noshift {gm_sim 121e-6 gm_model 109e-6 range_sim 0.534 range_model 0.498}] \
    [dict create corner ss_cold code 0 curve_gap_pct 1.76 \
        devices [list [made_device M2B 9.5e-6 71.5e-6 65e-6] [made_device M1B 8.75e-6 62e-6 64e-6]] \
        shift {gm_sim 87.25e-6 gm_model 91.5e-6 range_sim 0.402 range_model 0.441} \
        noshift {gm_sim 86e-6 gm_model 90e-6 range_sim 0.356 range_model 0.377}]] \
    frequency [list \
        {frequency 1e5 sim 120e-6 sim_phase -0.31 model 118e-6 model_phase -0.74} \
        {frequency 1e7 sim 126e-6 sim_phase -4.5 model 123.9e-6 model_phase -6.0} \
        {frequency 1e8 sim 150e-6 sim_phase -31.5 model 141.6e-6 model_phase -28.0}] \
    fits [dict create tt [dict create \
        input [dict create kind saturation levels [list \
            [made_level 2e-6 3.1e-4 0.4321 0.512 0.401 0.00123] \
            [made_level 8e-6 2.95e-4 0.4187 0.498 0.395 0.00211]]] \
        centre [dict create kind saturation levels [list \
            [made_level 4e-6 1.6e-4 0.4502 0.505 0.398 0.0009]]] \
        degen_a [dict create kind triode levels [list \
            [made_level 5e-6 2.2e-5 0.6123 0.468 0.412 0.0004]]]]]]

# Gm and range table
test report-row-columns {each figure of a row lands in its own column, in uA/V where a Gm} -body {
    table_in [laura::report::rst $made_result 0123abc build/prediction] "Gm and range"
} -result [list \
    [list corner code {device gm error %} {Gm(0) ngspice uA/V} {Gm(0) model uA/V} {Gm(0) error %} {curve gap %} \
        {range ngspice Vpp} {range model Vpp} {range no shift, ngspice} {range no shift, model}] \
    {tt 8 {-7.5 (M2A)} 123.45 110.00 -10.9 -3.2 0.612 0.587 0.534 0.498} \
    {ss_cold 0 {+10.0 (M2B)} 87.25 91.50 +4.9 +1.8 0.402 0.441 0.356 0.377}]

test report-device-rows {every input device of every row, in uA and uA/V} -body {
    table_in [laura::report::rst $made_result 0123abc build/prediction] "Device gm"
} -result [list \
    {corner code device {I uA} {sqrt(2 I K) uA/V} {ngspice gm uA/V} {error %}} \
    {tt 8 M1A 12.500 103.00 100.00 +3.0} \
    {tt 8 M2A 14.250 92.50 100.00 -7.5} \
    {ss_cold 0 M2B 9.500 71.50 65.00 +10.0} \
    {ss_cold 0 M1B 8.750 62.00 64.00 -3.1}]

test report-frequency-rows {Gm against frequency, its rise taken from the first row} -body {
    table_in [laura::report::rst $made_result 0123abc build/prediction] "Gm against frequency"
} -result [list \
    {{frequency Hz} {|Gm| ngspice uA/V} {phase ngspice deg} {rise ngspice %} {|Gm| model uA/V} {phase model deg} {rise model %}} \
    {1e+05 120.00 -0.3 +0.00 118.00 -0.7 +0.00} \
    {1e+07 126.00 -4.5 +5.00 123.90 -6.0 +5.00} \
    {1e+08 150.00 -31.5 +25.00 141.60 -28.0 +20.00}]

test report-frequency-first {the rise is against the first row whether it is the least or not} -body {
    set rows {
        {frequency 1e5 sim 100e-6 sim_phase 0 model 80e-6 model_phase 0}
        {frequency 1e6 sim 90e-6 sim_phase 0 model 100e-6 model_phase 0}
        {frequency 1e7 sim 130e-6 sim_phase 0 model 60e-6 model_phase 0}}
    lassign [laura::report::frequency_table [dict create frequency $rows]] header body
    lmap row $body {list [lindex $row 3] [lindex $row 6]}
} -result {{+0.00 +0.00} {-10.00 +25.00} {+30.00 -25.00}}

test report-fit-rows {fit levels in uA for a saturated group and uS for a triode group} -body {
    table_in [laura::report::rst $made_result 0123abc build/prediction] "Fits"
} -result [list \
    {corner group level {K uA/V^2} {Vth0 V} {gamma V^0.5} {phiF V} {body fit rms mV}} \
    {tt input {2 uA} 310 0.4321 0.512 0.401 1.23} \
    {tt input {8 uA} 295 0.4187 0.498 0.395 2.11} \
    {tt centre {4 uA} 160 0.4502 0.505 0.398 0.90} \
    {tt degen_a {5 uS} 22 0.6123 0.468 0.412 0.40}]

test report-runs {the run count, commit and folder are named} -body {
    regexp {Commit 0123abc, .* 33\sngspice runs in build/prediction:} [laura::report::rst $made_result 0123abc build/prediction]
} -result 1

# missing figures
test report-missing-gm {a row without its model Gm(0) is refused, not printed as 0} -body {
    set result $made_result
    set rows [dict get $result rows]
    set row [lindex $rows 1]
    dict unset row shift gm_model
    dict set result rows [lreplace $rows 1 1 $row]
    laura::report::rst $result 0123abc build/prediction
} -returnCodes error -result {key "gm_model" not known in dictionary}

test report-missing-gap {a row without its curve gap is refused} -body {
    set result $made_result
    dict set result rows [list [dict remove [lindex [dict get $result rows] 0] curve_gap_pct]]
    laura::report::table_rows $result
} -returnCodes error -result {key "curve_gap_pct" not known in dictionary}

test report-missing-simulated {a device without its ngspice gm is refused} -body {
    set result $made_result
    set row [lindex [dict get $result rows] 0]
    dict set row devices [list [made_device M1A 12.5e-6 103e-6 100e-6] {device M2A current 1e-5 k 1e-3 predicted 9e-5}]
    dict set result rows [list $row]
    laura::report::rst $result 0123abc build/prediction
} -returnCodes error -result {key "simulated" not known in dictionary}

test report-missing-phase {a frequency row without its model phase is refused} -body {
    set result $made_result
    dict set result frequency [list {frequency 1e5 sim 120e-6 sim_phase -0.25 model 118e-6}]
    laura::report::frequency_table $result
} -returnCodes error -result {key "model_phase" not known in dictionary}

test report-missing-rms {a fit level without its rms is refused} -body {
    set result $made_result
    dict set result fits tt centre levels [list [dict remove [made_level 4e-6 1.6e-4 0.45 0.5 0.4 0.001] rms]]
    laura::report::fit_table $result
} -returnCodes error -result {key "rms" not known in dictionary}

# worst device, unequal errors in both orders
test report-worst-value {the worst device keeps its signed error whichever comes first} -body {
    set low [made_device M1A 1e-5 96e-6 100e-6]
    set high [made_device M2A 1e-5 105e-6 100e-6]
    lmap devices [list [list $low $high] [list $high $low]] {
        lassign [laura::report::worst_device [dict create devices $devices]] name error
        list $name [format %+.3f $error]
    }
} -result {{M2A +5.000} {M2A +5.000}}

# The 20 % bound at 19.9 and 20.1 % is covered by prediction-bound-edge. Errors of
# exactly 25 % come from 5/4 and 3/4, which are exact in binary.
test report-bound-exact {a device exactly at the limit is inside, the same just past a lower limit is outside} -body {
    set row [dict create devices [list [made_device M1A 1e-5 5e-5 4e-5] [made_device M2A 1e-5 3e-5 4e-5]]]
    list [laura::report::devices_outside $row 25] [laura::report::devices_outside $row 24.99]
} -result {{} {{M1A +25.0 %} {M2A -25.0 %}}}

test report-bound-mixed {only the device past the limit is listed, in either order} -body {
    set inside [made_device M1A 1e-5 5e-5 4e-5]
    set outside [made_device M2A 1e-5 2.96e-5 4e-5]
    lmap devices [list [list $inside $outside] [list $outside $inside]] {
        laura::report::devices_outside [dict create devices $devices] 25
    }
} -result {{{M2A -26.0 %}} {{M2A -26.0 %}}}

# Curve gap on a bench line of slope 1. A negative largest gap in both orders and
# the span at +0.25 V are covered by prediction-gap-order and prediction-gap-span.
set line_vid {}
set line_iout {}
for {set index -50} {$index <= 50} {incr index} {
    lappend line_vid [expr {$index * 0.01}]
    lappend line_iout [expr {$index * 0.01}]
}

test report-gap-positive {a positive largest gap beats a smaller negative one in both orders} -body {
    set first [dict create vid {-0.2 0.0 0.1} gm {1.06 1.0 0.97}]
    set second [dict create vid {0.1 0.0 -0.2} gm {0.97 1.0 1.06}]
    lmap curve [list $first $second] {
        format %.3f [laura::report::curve_gap $curve $line_vid $line_iout 1.0]
    }
} -result {6.000 6.000}

test report-gap-negative-span {a point just past -0.25 V is left out, one at -0.25 V kept} -body {
    lmap edge {-0.2501 -0.25} {
        format %.3f [laura::report::curve_gap [dict create vid [list $edge 0.0] gm {1.5 1.0}] $line_vid $line_iout 1.0]
    }
} -result {0.000 50.000}

test report-gap-reference {the gap is in % of the Gm(0) given, not of the model point} -body {
    format %.3f [laura::report::curve_gap [dict create vid {0.0 0.1} gm {1.0 1.2}] $line_vid $line_iout 0.8]
} -result 25.000

test report-gap-garbled {a model curve without its Gm column is refused} -body {
    laura::report::curve_gap [dict create vid {0.0 0.1}] $line_vid $line_iout 1.0
} -returnCodes error -result {key "gm" not known in dictionary}

# column widths: the widest cell of each column, first or last, against its title
test report-widths {each column is as wide as its widest cell or its title} -body {
    laura::report::text_table {corner code gap} {{ss_cold 0 1.5} {tt 8 3} {ff 15 -12.25}}
} -result "corner   code  gap   \nss_cold  0     1.5   \ntt       8     3     \nff       15    -12.25"

test report-widths-past {a cell one longer than its title widens the column, one as long does not} -body {
    list [laura::report::widths {code gap} {{1234 -1.0} {0 -12.5}}] \
        [laura::report::widths {code gap} {{12345 -1.0} {0 -2}}]
} -result {{4 5} {5 4}}

test report-rst-rules {the rules of an RST table span each column's widest cell} -body {
    laura::report::rst_table {a bb} {{xxx y} {z yyyy}}
} -result "===  ====\na    bb  \n===  ====\nxxx  y   \nz    yyyy\n===  ===="

# dc bench deck
set sweep_bench [read_case report_bench_sweep.sp]

test report-deck-sweep {the bench's Gm sweep follows the prints exactly, the rest of its control section is dropped} -body {
    set deck [laura::report::deck $sizes $sweep_bench tt 8]
    set head [string range $sweep_bench 0 [string first .control $sweep_bench]-1]
    set control [split [string range $deck [string length $head] end] \n]
    set prints [lsearch -all -inline -glob $control "print *"]
    set rest [lrange $control [expr {3 + [llength $prints]}] end]
    list [string equal -length [string length $head] $head $deck] [lrange $control 0 3] \
        [llength $prints] [lindex $prints end] [join $rest \n]
} -result [list 1 {.control {alter vramp_on dc = 0} op {print v(xdut.xcore.vc)}} \
    259 {print @m.xdut.xcore.xmrc_2.msky130_fd_pr__nfet_01v8[capbs]} \
    "alter vramp_on dc = 1
option interp
tran 2u 1.6m 0 2u
let vid = v(vid)
let iout = i(vop) - i(von)
setscale vid
set wr_singlescale
set wr_vecnames
wrdata dc_sweep.txt iout itail1
.endc
.end
"]

test report-deck-no-sweep {a bench with a control section but no Gm sweep is refused} -body {
    laura::report::deck $sizes [read_case report_bench_no_sweep.sp] tt 8
} -returnCodes error -result {the dc bench has no Gm sweep}

test report-deck-interp-only {a bench that writes its sweep under another name is refused} -body {
    laura::report::deck $sizes [read_case report_bench_interp_only.sp] tt 8
} -returnCodes error -result {the dc bench has no Gm sweep}

test report-deck-wrdata-only {a bench whose sweep lacks option interp is refused} -body {
    laura::report::deck $sizes [read_case report_bench_wrdata_only.sp] tt 8
} -returnCodes error -result {the dc bench has no Gm sweep}

test report-deck-order {a bench that writes its table before the sweep starts is refused} -body {
    set control [string first .control $sweep_bench]
    set swapped [string cat [string range $sweep_bench 0 $control-1] \
        ".control\nwrdata dc_sweep.txt iout\noption interp\ntran 2u 1.6m 0 2u\n.endc\n.end\n"]
    laura::report::deck $sizes $swapped tt 8
} -returnCodes error -result {the dc bench has no Gm sweep}

test report-deck-no-control {a bench without a control section is refused} -body {
    laura::report::deck $sizes [string range $sweep_bench 0 [string first .control $sweep_bench]-1] tt 8
} -returnCodes error -result {the dc bench has no control section}

# made-up operating point: every print at zero unless given
proc made_op {values} {
    set op [dict create]
    foreach quantity [laura::report::prints $::sizes] {
        dict set op $quantity 0.0
    }
    foreach {unit term value} $values {
        if {$unit eq "node"} {
            dict set op "v(xdut.xcore.$term)" $value
        } else {
            dict set op [laura::report::path $unit $term] $value
        }
    }
    return $op
}

# Charges of the series triode MRC: the first unit's drain side is on SC1 and the
# last unit's source side on SC2. The values are powers of two, so a mixed-up
# unit or term shows.
test report-caps-series {the series triode takes its first unit's drain on S1 and its last unit's source on S2} -body {
    set op [made_op {
        MRC_1 cdd 1e-15 MRC_1 capbd 2e-15 MRC_1 css 4e-15 MRC_1 capbs 8e-15
        MRC_2 cdd 16e-15 MRC_2 capbd 32e-15 MRC_2 css 64e-15 MRC_2 capbs 128e-15
        MRC_1 cds -256e-15 MRC_1 csd -512e-15}]
    set caps [lindex [laura::report::pair_caps $sizes $op] 2]
    lmap key {c1 c2 c12} {format %.0f [expr {1e15 * [dict get $caps $key]}]}
} -result {3 192 0}

test report-caps-single {a single triode couples S1 and S2 through its own cds and csd} -body {
    set op [made_op {
        MRA cdd 1e-15 MRA capbd 2e-15 MRA css 4e-15 MRA capbs 8e-15 MRA cds -16e-15 MRA csd -48e-15}]
    set caps [lindex [laura::report::pair_caps $sizes $op] 0]
    lmap key {c1 c2 c12} {format %.0f [expr {1e15 * [dict get $caps $key]}]}
} -result {-29 -20 32}

test report-caps-missing {an op run without the last triode unit's capbs is refused} -body {
    laura::report::pair_caps $sizes [dict remove [made_op {}] [laura::report::path MRC_2 capbs]]
} -returnCodes error -result "key \"[laura::report::path MRC_2 capbs]\" not known in dictionary"

# Model pairs from made-up fits. Every group has a constant K and gamma = 0, and
# the triode's Vth0 runs from 0.5 V at 1 uS to 0.7 V at 100 uS, so Vth0 = 0.7 +
# 0.1 log10(Vov) at a level of Vov K. The inputs sit at 0.4 V. With a floor of
# 50 mV on Vov the level is 5 uS and Vth0 is 0.5699 V.
proc made_fits {} {
    set flat [dict create kind saturation levels [list \
        [made_level 1e-6 1e-3 0.4 0.0 0.4 0.001] [made_level 1e-4 1e-3 0.4 0.0 0.4 0.001]]]
    set triode [dict create kind triode levels [list \
        [made_level 1e-6 1e-4 0.5 0.0 0.4 0.001] [made_level 1e-4 1e-4 0.7 0.0 0.4 0.001]]]
    dict create input $flat centre $flat degen_a $triode degen_c $triode
}

proc bias_op {vc} {
    set values [list node vc $vc node vb_ref 0.1 node vb_sh 0.3]
    foreach unit {MTA1_1 MTA1_2 MTA2_1 MTA2_2 MTB1_1 MTB1_2 MTB2_1 MTB2_2} {
        lappend values $unit id 10e-6
    }
    lappend values MTC1 id 10e-6 MTC2 id 10e-6
    made_op $values
}

proc triode_vth0 {vc {shift 1}} {
    set model [laura::report::model_pairs $::sizes [made_fits] [bias_op $vc] $shift]
    lmap pair $model {format %.4f [dict get $pair triode vth0]}
}

# At VC = 0.95 V the overdrive is below zero and at 1.0 V about 30 mV, so both
# sit on the floor. At 1.5 V the first two passes give Vov of 0.500 and 0.430 V
# in pairs A and B, and 0.471 and 0.403 V in pair C, whose sources sit 29 mV
# higher at half the tail current. The last pass takes its level from the second.
test report-triode-floor {the triode level stops at 50 mV of overdrive, and only there} -body {
    list [triode_vth0 0.95] [triode_vth0 1.0] [triode_vth0 1.5]
} -result {{0.5699 0.5699 0.5699} {0.5699 0.5699 0.5699} {0.6634 0.6634 0.6606}}

test report-model-parts {tails, series K and bodies of the model pairs, with and without the shift} -body {
    lmap shift {1 0} {
        set model [laura::report::model_pairs $sizes [made_fits] [bias_op 1.5] $shift]
        lmap pair $model {
            list [dict get $pair name] [format %.0f [expr {1e6 * [dict get $pair tail]}]] \
                [format %.0f [expr {1e6 * [dict get $pair triode k]}]] \
                [dict get $pair one body] [dict get $pair two body]
        }
    }
} -result {{{A 20 100 0.1 0.3} {B 20 100 0.3 0.1} {C 10 50 0.1 0.1}} {{A 20 100 0.1 0.1} {B 20 100 0.1 0.1} {C 10 50 0.1 0.1}}}

test report-model-missing-fit {model pairs without a fit of the series triode are refused} -body {
    laura::report::model_pairs $sizes [dict remove [made_fits] degen_c] [bias_op 1.5]
} -returnCodes error -result {no fit of degen_c}

# Gm against frequency from a made-up .ac table. Each target has its own mix of
# points: the nearer one last (100 kHz), first (1 MHz), one at 3.1 % beside one at
# 2.9 % (3.16 MHz), and a lone point 2.9 % low (100 MHz).
set hand_input {k 2.5e-3 vth0 0.5 gamma 0.45 phif 0.4 body 0.0}
set hand_triode {k 7e-5 vth0 0.55 gamma 0.45 phif 0.45 body 0.0}
set hand_pair [dict create one $hand_input two $hand_input triode $hand_triode vc 1.2 tail 12e-6]
set ac_row [dict create model [list [dict merge $hand_pair {name A}] [dict merge $hand_pair {name B}] \
    [dict merge $hand_pair {name C}]] op [made_op {MRA cdd 50e-15 MRB cdd 50e-15 MRC_1 cdd 50e-15}]]
foreach unit {M1A_1 M1A_2 M1A_3 M1A_4 M2A_1 M2A_2 M2A_3 M2A_4} {
    dict set ac_row op [laura::report::path $unit css] 20e-15
}

proc ac_folder {name points} {
    set folder [makeDirectory $name]
    file mkdir [file join $folder tt_code8_ac]
    set lines [list "frequency gm_re gm_im"]
    set index 0
    foreach frequency $points {
        incr index
        lappend lines [format "%.6e %.6e %.6e" $frequency [expr {(100 + $index) * 1e-6}] [expr {-$index * 1e-7}]]
    }
    set channel [open [file join $folder tt_code8_ac ac_gm.txt] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

set ac_points {0.98e5 1.005e5 0.996e6 1.025e6 3.06204e6 3.25164e6 10e6 20e6 31.6e6 0.971e8}

test report-ac-nearest {the nearest point within 3 % is taken, whichever side and order} -body {
    set rows [laura::report::frequency_rows $sizes $ac_row [ac_folder report_ac $ac_points]]
    lmap row $rows {
        list [format %.5g [dict get $row frequency]] [format %.3f [expr {1e6 * [dict get $row sim]}]]
    }
} -cleanup {
    removeDirectory report_ac
} -result {{1.005e+05 102.000} {9.96e+05 103.000} {3.2516e+06 106.002} {1e+07 107.002} {2e+07 108.003} {3.16e+07 109.004} {9.71e+07 110.005}}

test report-ac-model {the model is taken at the point found, not at the target} -body {
    set rows [laura::report::frequency_rows $sizes $ac_row [ac_folder report_ac_model $ac_points]]
    set caps [laura::report::pair_caps $sizes [dict get $ac_row op]]
    lmap row $rows {
        lassign [laura::model::cell_admittance [dict get $ac_row model] 0.9 $caps [dict get $row frequency]] real imaginary
        expr {abs([dict get $row model] / hypot($real, $imaginary) - 1) < 1e-12}
    }
} -cleanup {
    removeDirectory report_ac_model
} -result {1 1 1 1 1 1 1}

test report-ac-past-high {a lone point 3.1 % above 100 MHz is refused} -body {
    set folder [ac_folder report_ac_high [lreplace $ac_points end end 1.031e8]]
    laura::report::frequency_rows $sizes $ac_row $folder
} -cleanup {
    removeDirectory report_ac_high
} -returnCodes error -result "[file join [temporaryDirectory] report_ac_high tt_code8_ac ac_gm.txt] has no point within 3 % of 1e+08 Hz"

test report-ac-past-low {a lone point 3.1 % below 100 kHz is refused} -body {
    set folder [ac_folder report_ac_low [lreplace $ac_points 0 1 0.969e5]]
    laura::report::frequency_rows $sizes $ac_row $folder
} -cleanup {
    removeDirectory report_ac_low
} -returnCodes error -result "[file join [temporaryDirectory] report_ac_low tt_code8_ac ac_gm.txt] has no point within 3 % of 100000 Hz"

test report-ac-garbled {an .ac table without its imaginary column is refused} -body {
    set folder [makeDirectory report_ac_garbled]
    file mkdir [file join $folder tt_code8_ac]
    set channel [open [file join $folder tt_code8_ac ac_gm.txt] w]
    puts $channel "frequency gm_re\n1e5 1e-4\n1e6 1e-4\n1e7 1e-4"
    close $channel
    laura::report::frequency_rows $sizes $ac_row $folder
} -cleanup {
    removeDirectory report_ac_garbled
} -returnCodes error -result "fit table [file join [temporaryDirectory] report_ac_garbled tt_code8_ac ac_gm.txt] has no column gm_im"

cleanupTests
