package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
file mkdir [file join $root build tests extract]
configure -tmpdir [file join $root build tests extract]
set cases [file join $testdir cases]
lappend auto_path [file join $root laura]
package require laura

# The fit folder is kept between runs, so it is made before the first test,
# where tcltest lists the files that it will not report as left behind.
file mkdir [file join [temporaryDirectory] fits_tt]

proc close_to {value reference tolerance} {
    expr {abs($value / $reference - 1) < $tolerance ? "ok" : "[format %.6g $value] against [format %.6g $reference]"}
}

# A table as ngspice's wrdata writes it, Vgs from 0 to 1.8 V in 2 mV steps
proc write_table {path law} {
    set channel [open $path w]
    puts $channel " v-sweep id_input"
    for {set step 0} {$step <= 900} {incr step} {
        set vgs [expr {$step * 0.002}]
        puts $channel [format " %.8e %.8e" $vgs [apply [list vgs $law] $vgs]]
    }
    close $channel
}

# synthetic tables
set synthetic [makeDirectory fit_synthetic]
set square [file join $synthetic square.txt]
write_table $square {expr {$vgs > 0.5 ? 5e-4 / 2 * ($vgs - 0.5) ** 2 : 0.0}}
set linear [file join $synthetic triode.txt]
write_table $linear {
    set overdrive [expr {max($vgs - 0.55, 0.0)}]
    set vds [expr {min(0.02, $overdrive)}]
    expr {7e-5 * ($overdrive * $vds - $vds ** 2 / 2)}
}

test extract-saturation-synthetic {K and Vth of a square-law table at 2 uA} -body {
    set table [laura::extract::read_table $square {v-sweep id_input}]
    set fit [laura::extract::fit_saturation [dict get $table v-sweep] [dict get $table id_input] 2e-6]
    list [close_to [dict get $fit k] 5e-4 0.01] [close_to [dict get $fit vth] 0.5 0.01] \
        [expr {[dict get $fit points] >= 3}]
} -result {ok ok 1}

test extract-triode-synthetic {K and Vth of a triode table at 20 mV and 10 uS} -body {
    set table [laura::extract::read_table $linear {v-sweep id_input}]
    set fit [laura::extract::fit_triode [dict get $table v-sweep] [dict get $table id_input] 0.02 10e-6]
    list [close_to [dict get $fit k] 7e-5 0.01] [close_to [dict get $fit vth] 0.55 0.01]
} -result {ok ok}

# body effect with gamma 0.45 and 2 phiF 0.8 V on the sweep's Vsb values
set vsb $laura::extract::vsb_values
set exact [lmap value $vsb {expr {0.5 + 0.45 * (sqrt(0.8 + $value) - sqrt(0.8))}}]
set scatter {0.8e-3 -1.1e-3 0.3e-3 1.4e-3 -0.6e-3 -0.9e-3 0.5e-3 1.2e-3 -1.3e-3 0.2e-3}
set noisy [lmap value $exact offset $scatter {expr {$value + $offset}}]

test extract-body-exact {gamma and phiF of an exact body-effect curve} -body {
    set fit [laura::extract::fit_body $vsb $exact]
    list [close_to [dict get $fit gamma] 0.45 0.02] [expr {abs([dict get $fit phif] - 0.4) <= 0.0025}] \
        [expr {abs([dict get $fit vth0] - 0.5) < 1e-3}]
} -result {ok 1 1}

test extract-body-order {the body fit does not depend on the order of the points} -body {
    set forward [laura::extract::fit_body $vsb $noisy]
    set order {7 2 9 0 5 3 8 1 6 4}
    set backward [laura::extract::fit_body [lmap index $order {lindex $vsb $index}] \
        [lmap index $order {lindex $noisy $index}]]
    set result {}
    foreach key {vth0 gamma phif rms} {
        lappend result [close_to [dict get $backward $key] [dict get $forward $key] 1e-9]
    }
    return $result
} -result {ok ok ok ok}

# table errors
foreach {name file reason} {
    missing-column fit_missing_column.txt " has no column id_input"
    non-number     fit_non_number.txt     ": line 4, column id_input: \"x\" is not a number"
    nan            fit_nan.txt            ": line 3, column id_input: \"nan\" is not a number"
    short-row      fit_short_row.txt      ": line 4 has 1 fields, header has 2"
    empty          fit_empty.txt          ": file is empty"
} {
    test extract-table-$name "read_table refuses $file and names it" -body {
        laura::extract::read_table [file join $cases $file] {v-sweep id_input}
    } -returnCodes error -result "fit table [file join $cases $file]$reason"
}

test extract-window-short {a fit window of two points is refused} -body {
    # 2 uA window is 1.41 to 2.83 uA, which holds only the points at 0.59 and 0.60 V
    laura::extract::fit_saturation {0.5 0.55 0.59 0.6 0.65} {0.0 0.625e-6 2.025e-6 2.5e-6 5.625e-6} 2e-6
} -returnCodes error -match glob -result "saturation fit at 2e-06 A: 2 points between *three are needed"

# interpolation between levels
set levels {
    input {kind saturation unit {w 10 l 1 nf 2} levels {
        {level 1e-6 k 1e-4 vth0 0.45 gamma 0.42 phif 0.34}
        {level 4e-6 k 3e-4 vth0 0.51 gamma 0.42 phif 0.37}
        {level 16e-6 k 7e-4 vth0 0.55 gamma 0.42 phif 0.39}
    }}
}

test extract-at-log {halfway in log between 1 and 4 uA lies at 2 uA} -body {
    # a linear interpolation would give K = 1e-4 + 2e-4 / 3 = 1.67e-4 instead of 2e-4
    set result [laura::extract::at $levels input 2e-6]
    list [close_to [dict get $result k] 2e-4 1e-9] [close_to [dict get $result vth0] 0.48 1e-9] \
        [close_to [dict get $result phif] 0.355 1e-9]
} -result {ok ok ok}

test extract-at-ends {the fitted levels themselves give their own fits} -body {
    list [close_to [dict get [laura::extract::at $levels input 1e-6] k] 1e-4 1e-12] \
        [close_to [dict get [laura::extract::at $levels input 16e-6] k] 7e-4 1e-12]
} -result {ok ok}

test extract-at-below {a level below the fits is refused} -body {
    laura::extract::at $levels input 0.9e-6
} -returnCodes error -match glob -result "input at 9e-07 lies outside the fitted levels*"

test extract-at-above {a level above the fits is refused} -body {
    laura::extract::at $levels input 20e-6
} -returnCodes error -match glob -result "input at 2e-05 lies outside the fitted levels*"

test extract-at-group {a group without fits is refused} -body {
    laura::extract::at $levels centre 2e-6
} -returnCodes error -result "no fit of centre"

# fitted K against ngspice's own gm at 3 uA
set sizes [laura::sizes::read [file join $root designs gm_cell.sizes]]
set fits [laura::extract::run $sizes tt [file join [temporaryDirectory] fits_tt]]
set channel [open [file join $cases fit_unit_op.sp]]
set unit_deck [read $channel]
close $channel
set unit_op [laura::ngspice::figures [laura::ngspice::run [laura::ngspice::compose $unit_deck tt {}] \
    [makeDirectory fit_unit_op]]]

test extract-run-k {K of the input unit at 3 uA within 20 % of gm^2 / (2 Id) from an operating point} -body {
    set gm [dict get $unit_op {@m.x1.msky130_fd_pr__nfet_01v8[gm]}]
    set id [dict get $unit_op {@m.x1.msky130_fd_pr__nfet_01v8[id]}]
    list [close_to $id 3e-6 1e-3] [close_to [dict get [laura::extract::at $fits input 3e-6] k] \
        [expr {$gm ** 2 / (2 * $id)}] 0.2]
} -result {ok ok}

# batch runner
set good_deck "batch good\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
set bad_deck "batch bad\nr1 a 0 1k\nv1 a 0 1\n.include missing_file.spice\n.control\nop\n.endc\n.end\n"

test batch-reuse {a finished run with the same deck is read back, not run again} -body {
    set folder [file join [makeDirectory batch_reuse] run]
    laura::ngspice::batch [list $good_deck $folder] 1
    set channel [open [file join $folder ngspice.txt] w]
    puts $channel "v(a) = 2"
    close $channel
    set again [lindex [laura::ngspice::batch [list $good_deck $folder] 1] 0]
    string trim $again
} -result {v(a) = 2}

test batch-changed-deck {a run whose deck changed is run again} -body {
    set folder [file join [makeDirectory batch_changed] run]
    laura::ngspice::batch [list $good_deck $folder] 1
    set channel [open [file join $folder ngspice.txt] w]
    puts $channel "v(a) = 2"
    close $channel
    set log [lindex [laura::ngspice::batch [list [string map {1k 2k} $good_deck] $folder] 1] 0]
    expr {[dict get [laura::ngspice::figures $log] v(a)] == 1.0}
} -result 1

test batch-changed-include {a run is repeated when a file that its deck includes changed} -body {
    set directory [makeDirectory batch_include]
    set netlist [file join $directory divider.spice]
    set channel [open $netlist w]
    puts $channel "r2 a 0 1k"
    close $channel
    set deck "batch include\nr1 a b 1k\nv1 b 0 2\n.include $netlist\n.control\nop\nprint v(a)\n.endc\n.end\n"
    set folder [file join $directory run]
    set first [dict get [laura::ngspice::figures [lindex [laura::ngspice::batch [list $deck $folder] 1] 0]] v(a)]
    set channel [open $netlist w]
    puts $channel "r2 a 0 3k"
    close $channel
    set second [dict get [laura::ngspice::figures [lindex [laura::ngspice::batch [list $deck $folder] 1] 0]] v(a)]
    list [expr {$first == 1.0}] [expr {$second == 1.5}]
} -result {1 1}

test batch-missing-include {a finished run whose included file is gone is run again, and fails} -body {
    set directory [makeDirectory batch_gone]
    set netlist [file join $directory divider.spice]
    set channel [open $netlist w]
    puts $channel "r2 a 0 1k"
    close $channel
    set deck "batch gone\nr1 a b 1k\nv1 b 0 2\n.include $netlist\n.control\nop\nprint v(a)\n.endc\n.end\n"
    set folder [file join $directory run]
    laura::ngspice::batch [list $deck $folder] 1
    file delete $netlist
    list [catch {laura::ngspice::batch [list $deck $folder] 1}] [file exists [file join $folder finished]]
} -result {1 0}

test batch-relative-include {an include path relative to the run's folder is read there} -body {
    set directory [makeDirectory batch_relative]
    file mkdir [file join $directory run]
    set netlist [file join $directory divider.spice]
    set channel [open $netlist w]
    puts $channel "r2 a 0 1k"
    close $channel
    set deck "batch relative\nr1 a b 1k\nv1 b 0 2\n.include ../divider.spice\n.control\nop\nprint v(a)\n.endc\n.end\n"
    set folder [file join $directory run]
    set first [dict get [laura::ngspice::figures [lindex [laura::ngspice::batch [list $deck $folder] 1] 0]] v(a)]
    set channel [open $netlist w]
    puts $channel "r2 a 0 3k"
    close $channel
    set second [dict get [laura::ngspice::figures [lindex [laura::ngspice::batch [list $deck $folder] 1] 0]] v(a)]
    list [expr {$first == 1.0}] [expr {$second == 1.5}]
} -result {1 1}

test batch-failure {a failed run is an error that names its folder, and leaves no finished mark} -body {
    set folder [file join [makeDirectory batch_failure] run]
    list [catch {laura::ngspice::batch [list $good_deck [file join $folder ok] $bad_deck $folder] 2} message] \
        [string match "*ngspice failed in*$folder*" $message] [file exists [file join $folder finished]]
} -result {1 1 0}

cleanupTests