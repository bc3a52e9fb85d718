package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
file mkdir [file join $root build tests study]
configure -tmpdir [file join $root build tests study]
set cases [file join $testdir cases study]
source [file join $root study linearity.tcl]

set pi [expr {acos(-1.0)}]

proc node_figures {name} {
    set study::folder $::cases
    dict set study::runs $name job {bench vcnode}
    study::figures $name
}

# gate.txt of the gate-charge deck: five periods of 10 MHz on 500 steps and
# the row after them, unless rows says otherwise
proc gate_table {name ia ic mid {rows 501}} {
    set directory [file join [tcltest::temporaryDirectory] $name]
    file mkdir $directory
    set lines [list "window ia ic mid"]
    for {set n 0} {$n < $rows} {incr n} {
        set t [expr {$n * 1e-9}]
        set phase [expr {2 * $::pi * 10e6 * $t}]
        lappend lines [format "%.9e %.9e %.9e %.9e" $t \
            [expr {$ia * sin(2 * $phase) + 3e-9 * sin($phase)}] \
            [expr {$ic * cos(2 * $phase)}] [expr {0.3 + $mid * sin(2 * $phase + 0.4)}]]
    }
    set channel [open [file join $directory gate.txt] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $directory ngspice.txt] w]
    foreach device {xmra xmrc1} {
        puts $channel "$device cgg = 3.5e-14\n$device vth = 0.62\n$device gm = 1.4e-06\n$device gmbs = 3.1e-07"
    }
    close $channel
    set study::folder [tcltest::temporaryDirectory]
    dict set study::runs $name job {bench gate}
    study::figures $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# VC node figures
test vc-node-1 {impedance and Gm's sensitivity to VC from the ngspice output} -body {
    set figures [node_figures vc_node]
    list [dict get $figures z_vc_kohm] [near [dict get $figures sensitivity] [expr {4.0 / 0.02 / 72}] 1e-9]
} -result {40.5 1}

test vc-node-2 {Gm falling with VC gives a negative sensitivity} -body {
    near [dict get [node_figures vc_node_reversed] sensitivity] [expr {-4.0 / 0.02 / 72}] 1e-9
} -result 1

test vc-node-3 {a missing impedance fails} -body {
    node_figures vc_node_missing
} -returnCodes error -match glob -result "*no z_vc_kohm*"

test vc-node-4 {a garbled Gm fails} -body {
    node_figures vc_node_garbled
} -returnCodes error -match glob -result "*no Gm at a VC offset of 0 V*"

test vc-node-5 {no ngspice output fails} -body {
    node_figures vc_node_absent
} -returnCodes error -match glob -result "*no such file*"

# gate charge figures
test gate-1 {2f amplitudes of the gate currents in nA and of the midpoint in mV} -body {
    set figures [gate_table gate_known 23e-9 44e-9 7e-3]
    list [near [dict get $figures ia] 23.0 1e-6] [near [dict get $figures ic] 44.0 1e-6] \
        [near [dict get $figures mid] 7.0 1e-6]
} -result {1 1 1}

test gate-3 {the operating point of each device is read} -body {
    set figures [gate_table gate_op 23e-9 44e-9 7e-3]
    list [dict get $figures op xmra vth] [dict get $figures op xmrc1 gmbs]
} -result {0.62 3.1e-07}

test gate-4 {a missing operating-point figure fails} -body {
    catch {gate_table gate_no_op 23e-9 44e-9 7e-3}
    set path [file join [tcltest::temporaryDirectory] gate_no_op ngspice.txt]
    set channel [open $path w]
    puts $channel "xmra cgg = 3.5e-14\nxmra vth = 0.62\nxmra gm = 1.4e-06\nxmra gmbs = 3.1e-07"
    close $channel
    study::figures gate_no_op
} -returnCodes error -match glob -result "*no cgg of xmrc1*"

test gate-2 {a window that is not whole periods fails} -body {
    gate_table gate_short 23e-9 44e-9 7e-3 480
} -returnCodes error -match glob -result "*not a whole number*"

# HD3 split

proc phasors_near {values expected tolerance} {
    set result 1
    foreach value $values reference $expected {
        foreach x $value y $reference {
            set result [expr {$result && abs($x - $y) <= $tolerance}]
        }
    }
    return $result
}

test split-1 {the four parts, their sum and the sum of their sizes} -body {
    set parts [study::parts {1e-3 2e-4} {5e-4 1e-4} {4e-4 -1e-4} {-1e-4 0}]
    list [phasors_near [lmap part {vc_ripple vbn other static sum} {dict get $parts $part}] \
            {{5e-4 1e-4} {1e-4 2e-4} {5e-4 -1e-4} {-1e-4 0} {1e-3 2e-4}} 1e-15] \
        [near [dict get $parts in_phase] [expr {hypot(5e-4, 1e-4) + hypot(1e-4, 2e-4) + hypot(5e-4, 1e-4) + 1e-4}] 1e-15]
} -result {1 1}

test split-2 {a part can be larger than the whole} -body {
    set parts [study::parts {1e-4 0} {-9e-4 0} {1e-4 0} {0 0}]
    list [phasors_near [list [dict get $parts vc_ripple] [dict get $parts vbn]] {{1e-3 0} {-1e-3 0}} 1e-15] \
        [study::angle [dict get $parts vbn] {1e-4 0}]
} -result {1 180.0}

test split-3 {a missing phasor fails} -body {
    study::parts {1e-3 2e-4} {5e-4 1e-4} {} {-1e-4 0}
} -returnCodes error -result {vc vbn held phasor "" is not {real imaginary}}

test split-4 {a nan phasor fails} -body {
    study::parts {1e-3 2e-4} {nan 1e-4} {4e-4 -1e-4} {-1e-4 0}
} -returnCodes error -result {vc held phasor "nan 1e-4" is not finite}

test split-5 {an ideal capacitor turns HD3 by 180 degrees and keeps its size} -body {
    set pF [expr {2 * $pi * 10e6 * 1e-12}]
    phasors_near [list [study::through_load {1e-3 -4e-4} [list 0 [expr {-1 / $pF}]] \
        [list 0 [expr {-1 / (3 * $pF)}]] 3]] {{-1e-3 4e-4}} 1e-15
} -result 1

test split-6 {a load with no impedance at f fails} -body {
    study::through_load {1e-3 0} {0 0} {0 -1} 3
} -returnCodes error -result {load impedance at f is zero}

test split-7 {points, the schematic unless a netlist is named} -body {
    study::points {ss_cold:0 large_tails:ss_cold:15 tt:08}
} -result {schematic ss_cold 0 large_tails ss_cold 15 schematic tt 8}

test split-8 {an unknown corner fails} -body {
    study::points {ss_warm:0}
} -returnCodes error -match glob -result {point "ss_warm:0": no corner ss_warm, use one of tt, *}

test split-9 {a code past 15 fails} -body {
    study::points {tt:16}
} -returnCodes error -result {point "tt:16": code 16 is not 0 to 15}

test split-10 {scaled groups keep their fingers and units} -body {
    study::scaled {tail_a {w 5 l 2 nf 2 units 2} input {w 5 l 1 nf 2}} {tail_a} 2
} -result {tail_a {w 10 l 4 nf 2 units 2}}

test split-11 {a group without w and l fails} -body {
    study::scaled {tail_a {w 5 l 2 nf 2 units 2}} {tail_b} 2
} -returnCodes error -result {size group tail_b has no w and l to scale}

# thd_0p5.txt of a MIM run: vod = sin + a sin(3 theta + phase) over five
# periods of 10 MHz, probes flat, and the load lines the deck echoes
proc mim_run {name a phase load} {
    set directory [file join [tcltest::temporaryDirectory] $name]
    file mkdir $directory
    set lines [list "window vod $study::probes"]
    for {set n 0} {$n <= 400} {incr n} {
        set theta [expr {2 * $::pi * $n / 80.0}]
        lappend lines [join [list [format %.9e [expr {2e-6 + $n * 1.25e-9}]] \
            [format %.9e [expr {sin($theta) + $a * sin(3 * $theta + $phase)}]] \
            {*}[lrepeat [llength $study::probes] 0.5]]]
    }
    set channel [open [file join $directory thd_0p5.txt] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $directory ngspice.txt] w]
    puts $channel [join $load \n]
    close $channel
    set study::folder [tcltest::temporaryDirectory]
    dict set study::runs $name job {bench mim frequency 10e6 zload 1}
    study::figures $name
}

test split-12 {HD3 phasor and load impedance of a MIM run} -body {
    set figures [mim_run mim_known 1e-3 0.5 {"load_z1_re = 1500" "load_z1_im = -25000"
        "load_z3_re = 170" "load_z3_im = -8350"}]
    list [phasors_near [list [dict get $figures hd3]] [list [list [expr {3e-3 * cos(0.5 + $pi)}] \
            [expr {3e-3 * sin(0.5 + $pi)}]]] 1e-9] [dict get $figures load]
} -result {1 {1 {1500 -25000} 3 {170 -8350}}}

test split-13 {a MIM run without its load at 3f fails} -body {
    mim_run mim_no_load 1e-3 0.5 {"load_z1_re = 1500" "load_z1_im = -25000" "load_z3_re = 170"}
} -returnCodes error -result {mim_no_load: no load impedance at harmonic 3 in the ngspice output}

foreach name {gate_known gate_short gate_op gate_no_op mim_known mim_no_load} {
    file delete -force [file join [tcltest::temporaryDirectory] $name]
}
cleanupTests
