package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
file mkdir [file join $root build tests gds]
configure -tmpdir [file join $root build tests gds]
lappend auto_path [file join $root laura]
package require laura

set cells [laura::circuit::build [laura::sizes::read [file join $root designs gm_cell.sizes]]]
set work [makeDirectory gds]

# gm_core's layout script, written to draw into the test folder
proc script_copy {name} {
    set gds [file join $::work $name.gds]
    set path [laura::layout::write_script $::cells gm_core [file join $::work $name.tcl] $gds]
    return [list $path $gds [file join $::work $name.txt]]
}

# the same script with one line put in before the GDS is written
proc planted {name line} {
    lassign [script_copy $name] path gds log
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set at [string first "\ngds write" $text]
    set channel [open $path w]
    puts -nonewline $channel "[string range $text 0 $at]$line\n[string range $text $at+1 end]"
    close $channel

    # a GDS left by an earlier build
    set channel [open $gds w]
    puts $channel stale
    close $channel
    return [list $path $gds $log]
}

proc without_pdk {script} {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
    set status [catch {uplevel 1 $script} result]
    array set ::env $saved
    return [list $status $result]
}

test gds-clean {a clean script gives a GDS} -body {
    lassign [script_copy clean] path gds log
    laura::layout::gds $path $gds $log
    expr {[file size $gds] > 100000}
} -result 1

test gds-tcl-error {a script that stops on a Tcl error fails with the error shown, and leaves no GDS} -body {
    lassign [planted command {nosuchcommand 1 2}] path gds log
    list [catch {laura::layout::gds $path $gds $log} message] \
        [string match "*layout script failed:*" $message] [file exists $gds]
} -result {1 1 0}

test gds-magic-message {an error that Magic only prints fails the build too} -body {
    lassign [planted layer {paint nolayer}] path gds log
    list [catch {laura::layout::gds $path $gds $log} message] \
        [string match "*Unrecognized layer: nolayer*" $message] [file exists $gds]
} -result {1 1 0}

test gds-no-script {a missing script is named} -body {
    laura::layout::gds [file join $work none.tcl] [file join $work none.gds] [file join $work none.txt]
} -returnCodes error -match glob -result {layout script */none.tcl not found}

test gds-no-pdk {without PDK_ROOT the runner stops before Magic, naming the variable} -body {
    lassign [script_copy nopdk] path gds log
    without_pdk {laura::layout::gds $path $gds $log}
} -result {1 {PDK_ROOT is not set; point it at the folder that holds sky130A}}

test gds-make-no-pdk {make stops first without PDK_ROOT, naming it} -body {
    without_pdk {exec make --no-print-directory -C $root build 2>@1}
} -match glob -result {1 {PDK_ROOT is not set*}}

test gds-command-argument {laura gds takes no sizes file} -body {
    list [catch {exec [info nameofexecutable] [file join $root bin laura] gds extra.sizes 2>@1} message] \
        [lindex [split $message \n] 0]
} -result {1 {laura: unexpected argument "extra.sizes"}}

cleanupTests
