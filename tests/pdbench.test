package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
file mkdir [file join $root build tests pdbench]
configure -tmpdir [file join $root build tests pdbench]
set cases [file join $testdir cases]
lappend auto_path [file join $root laura]
package require laura
namespace path laura::power

set sizes [laura::sizes::read [file join $root designs gm_cell.sizes]]

proc simulate {name deck includes {params {}}} {
    set directory [makeDirectory $name]
    set log [laura::ngspice::run [laura::ngspice::compose $deck tt $includes $params] $directory]
    list $directory [laura::ngspice::figures $log]
}

proc run_post {dir} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$dir ne ""} {
        set ::env(SIGNOFF_DIR) $dir
    }
    set script [file join $::root laura pdpost.tcl]
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $status $output
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected +- $tolerance"}
}

proc case_path {args} {
    file join $::cases {*}$args
}

# rshunt of the deck
test pd-rshunt-one {one .option line with rshunt among other settings gives its value} -body {
    expr {[rshunt [case_path pd_run.sp]] == 1e12}
} -result 1

test pd-rshunt-none {a deck without rshunt is refused} -body {
    rshunt [case_path pd_rshunt_none.sp]
} -returnCodes error -match glob -result {*0 rshunt settings, not one}

test pd-rshunt-twice {two .option lines with rshunt are refused} -body {
    rshunt [case_path pd_rshunt_twice.sp]
} -returnCodes error -match glob -result {*2 rshunt settings, not one}

test pd-rshunt-same-line {two rshunt settings on one .option line are refused} -body {
    rshunt [case_path pd_rshunt_same_line.sp]
} -returnCodes error -match glob -result {*2 rshunt settings, not one}

# ngspice reads .opt as .option and takes the last rshunt, here 1 kOhm
test pd-rshunt-opt {a second rshunt in a .opt line is seen} -body {
    rshunt [case_path pd_rshunt_opt.sp]
} -returnCodes error -match glob -result {*2 rshunt settings, not one}

test pd-rshunt-continued {a second rshunt on a + continuation line is seen} -body {
    rshunt [case_path pd_rshunt_continued.sp]
} -returnCodes error -match glob -result {*2 rshunt settings, not one}

test pd-rshunt-suffix {a value with a SPICE scale suffix is refused, not read} -body {
    rshunt [case_path pd_rshunt_suffix.sp]
} -returnCodes error -match glob -result {*rshunt "1T" is not a positive number}

test pd-rshunt-zero {rshunt of 0 is refused} -body {
    rshunt [case_path pd_rshunt_zero.sp]
} -returnCodes error -match glob -result {*rshunt "0" is not a positive number}

test pd-rshunt-negative {a negative rshunt is refused} -body {
    rshunt [case_path pd_rshunt_negative.sp]
} -returnCodes error -match glob -result {*rshunt "-1e12" is not a positive number}

test pd-rshunt-absent {a missing deck is refused} -body {
    rshunt [case_path pd_rshunt_absent.sp]
} -returnCodes error -match glob -result {*file not found}

# pdpost.tcl on a run folder
test pd-post {rshunt of the run's deck, status 0} -body {
    set directory [makeDirectory pd_post]
    file copy -force [case_path pd_run.sp] [file join $directory run.sp]
    run_post $directory
} -result [list 0 "rshunt_ohm = 1e+12"]

test pd-post-unset {SIGNOFF_DIR unset gives status 1} -body {
    run_post ""
} -result {1 {pdpost: SIGNOFF_DIR is not set}}

test pd-post-no-deck {a folder without run.sp gives status 1} -body {
    run_post [makeDirectory pd_no_deck]
} -match glob -result {1 {pdpost: deck *run.sp: file not found}}

# stand-ins through the pd deck at tt
set pd_deck [laura::bench::pd $sizes test]
lassign [simulate pd_standin $pd_deck [list [case_path pd_standin.spice]]] standin_run standin
lassign [simulate pd_reverse $pd_deck [list [case_path pd_reverse_standin.spice]]] reverse_run reverse

# 1.8 V over 18 MOhm is 100 nA. The shunts of the cell and the off bench
# mirror add a few pA.
test pd-standin-sleep {the sleep current of the stand-in reads 100 nA within 1 %} -body {
    list [near [dict get $standin idd_pd_nA] 100 1.0] [near [dict get $standin icell_pd_nA] 100 1.0] \
        [near [dict get $standin idd_pd_vcm0_nA] 100 1.0] \
        [near [dict get $standin idd_pd_vcm0_nA] [dict get $standin idd_pd_nA] 0.01]
} -result {ok ok ok ok}

test pd-standin-iref-off {the off bench mirror leaks under 10 pA into IREF} -body {
    near [expr {[dict get $standin idd_pd_nA] - [dict get $standin icell_pd_nA]}] 0 0.01
} -result ok

test pd-standin-iref-on {with the bias source on, 5 uA flows into IREF within 5 %} -body {
    list [near [dict get $standin iref_pd_on_uA] 5 0.25] \
        [near [dict get $standin icell_pd_ref_on_nA] 100 1.0]
} -result {ok ok}

# The PMOS alone gives 10.8 pA of shunt current (pd-body-shunts below)
test pd-standin-shunt {the shunts' share of the stand-in's sleep current is a few pA} -body {
    list [expr {[dict get $standin shunt_pd_nA] > 0}] \
        [expr {[dict get $standin shunt_pd_nA] < 1e-3 * [dict get $standin idd_pd_nA]}] \
        [near [dict get $standin idd_pd_weak_shunt_nA] 100 1.0]
} -result {1 1 ok}

test pd-reverse-sign {50 nA pushed out of the VDD pin reads -50 nA} -body {
    list [near [dict get $reverse idd_pd_nA] -50 0.5] [near [dict get $reverse icell_pd_nA] -50 0.5] \
        [near [dict get $reverse idd_pd_vcm0_nA] -50 0.5]
} -result {ok ok ok}

# The body stand-in is a PMOS with every terminal on VDD, so its supply current
# is only what the shunts carry, 10.8 pA over six nodes at 1.8 V (ngspice shunts
# the device's internal #drain and #source nodes too). A second run with rshunt
# a hundredfold higher leaves 1 % of it, which gives the shunts' share at 1 TOhm
# independently of the deck's own figure.
set body_deck [laura::ngspice::compose $pd_deck tt [list [case_path pd_body_standin.spice]]]
set body_run [makeDirectory pd_body]
set body [laura::ngspice::figures [laura::ngspice::run $body_deck $body_run]]
set body_high [laura::ngspice::figures [laura::ngspice::run \
    [string map {rshunt=1e12 rshunt=1e14} $body_deck] [makeDirectory pd_body_high]]]

test pd-body-shunts {the body stand-in draws 10.8 pA, all of it through the shunts} -body {
    list [near [dict get $body icell_pd_nA] 0.0108 0.0002] \
        [near [dict get $body_high icell_pd_nA] 0.000108 0.000002]
} -result {ok ok}

test pd-floor-bound {the deck's shunt figure matches the shunts' share of the sleep current} -body {
    set shunts [expr {([dict get $body icell_pd_nA] - [dict get $body_high icell_pd_nA]) / 0.99}]
    near [dict get $body shunt_pd_nA] $shunts [expr {0.02 * $shunts}]
} -result ok

cleanupTests
