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

foreach name {gate_known gate_short gate_op gate_no_op} {
    file delete -force [file join [tcltest::temporaryDirectory] $name]
}
cleanupTests
