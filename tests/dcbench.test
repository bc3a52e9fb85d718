package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $testdir cases]
lappend auto_path [file join $root laura]
package require laura

proc bench_text {} {
    set channel [open [file join $::root benches dc.sp]]
    set text [read $channel]
    close $channel
    return $text
}

# The bench with its .control section swapped for an operating point at Vid = 0 and prints
proc op_bench {prints} {
    set text [bench_text]
    set cut [string first ".control" $text]
    return "[string range $text 0 $cut-1].control\nalter vramp_on dc = 0\nop\n[join [lmap p $prints {list print $p}] \n]\n.endc\n.end\n"
}

proc device {name parameter} {
    return "@m.xdut.xcore.x$name.msky130_fd_pr__nfet_01v8\[$parameter\]"
}

# dc bench on one degenerated pair
set pair [file join $cases pair_standin.spice]
set pair_run [makeDirectory pair_dc]
set pair_log [laura::ngspice::run [laura::ngspice::compose [bench_text] tt [list $pair]] $pair_run]
set pair_figures [laura::measure::figures [file join $pair_run dc_sweep.txt]]

set prints [list [device m1 gm] [device m1 gmbs] [device m1 gds] [device mr gds] [device mt1_1 gds] \
    [device mt1_2 gds] [device mt1_1 id] [device mt1_2 id] i(vtail1)]
set op_log [laura::ngspice::run [laura::ngspice::compose [op_bench $prints] tt [list $pair]] \
    [makeDirectory pair_op]]
set op [laura::ngspice::figures $op_log]

test dc-pair-hand {Gm of one pair against gm / (1 + n gm R / 2) from the operating point} -body {
    set gm [dict get $op [device m1 gm]]
    set n [expr {1 + [dict get $op [device m1 gmbs]] / $gm}]
    # each source also sees its tail, half of which counts across the pair
    set tail [expr {[dict get $op [device mt1_1 gds]] + [dict get $op [device mt1_2 gds]]}]
    set resistance [expr {1.0 / ([dict get $op [device mr gds]] + $tail / 2)}]
    set hand [expr {1e6 * $gm / (1 + $n * $gm * $resistance / 2)}]
    set bench [dict get $pair_figures gm_center_uS]
    list [expr {abs($bench / $hand - 1) < 0.03}] [expr {$n > 1.05}] [expr {$gm * $resistance / 2 > 0.5}]
} -result {1 1 1}

test dc-pair-rout {output resistance of one side against ro (1 + (gm + gmb) Rs) + Rs} -body {
    # Moving the outputs apart keeps the middle of MR still, so each source sees
    # half of MR in parallel with its own tail.
    set tail [expr {[dict get $op [device mt1_1 gds]] + [dict get $op [device mt1_2 gds]]}]
    set source [expr {1.0 / (2 * [dict get $op [device mr gds]] + $tail)}]
    set ro [expr {1.0 / [dict get $op [device m1 gds]]}]
    set gain [expr {[dict get $op [device m1 gm]] + [dict get $op [device m1 gmbs]]}]
    set hand [expr {($ro * (1 + $gain * $source) + $source) / 1e3}]
    set bench [dict get [laura::ngspice::figures $pair_log] rout_kohm]
    expr {abs($bench / $hand - 1) < 0.05}
} -result 1

test dc-pair-sign {a positive Vid draws current from OUTN, so Gm is positive} -body {
    expr {[dict get $pair_figures gm_center_uS] > 0}
} -result 1

test dc-tail-fixture {the stand-in's tail units are tail_a of the committed sizes} -body {
    set sizes [laura::sizes::read [file join $root designs gm_cell.sizes]]
    dict get $sizes tail_a
} -result {w 5    l 2    nf 2  units 2}

test dc-tail-copy {the tail copy carries the current of the tail it copies} -body {
    set copy [expr {abs([dict get $op i(vtail1)])}]
    set tail [expr {abs([dict get $op [device mt1_1 id]]) + abs([dict get $op [device mt1_2 id]])}]
    expr {abs($copy / $tail - 1) < 0.005}
} -result 1

# dc bench on the gm_cell schematic
set cell_run [makeDirectory cell_dc]
set cell_log [laura::ngspice::run [laura::ngspice::compose [bench_text] tt \
    [list [file join $root cells gm_core.spice] [file join $root cells gm_cell.spice]]] $cell_run]
set cell_figures [dict merge [laura::ngspice::figures $cell_log] \
    [laura::measure::figures [file join $cell_run dc_sweep.txt]]]

test dc-cell-figures {the bench prints every figure of the measurement table} -body {
    lsort [dict keys $cell_figures]
} -result {gm_center_uS idd_uA offset_mV range_at_end range_vpp rout_kohm tail_dI_pct viref_pd_V vout_cm_V}

test dc-iref-path {with EN low IREF keeps a DC path between 0 V and VDD} -body {
    set value [dict get $cell_figures viref_pd_V]
    expr {$value > 0 && $value < 1.8}
} -result 1

# the same cell with its device lines in another order, from tests/shuffle_netlist.tcl
set shuffled [makeDirectory shuffled]
exec [info nameofexecutable] [file join $testdir shuffle_netlist.tcl] \
    [file join $root cells gm_core.spice] [file join $shuffled gm_core.spice] 7
laura::ngspice::run [laura::ngspice::compose [bench_text] tt \
    [list [file join $shuffled gm_core.spice] [file join $root cells gm_cell.spice]]] $shuffled
set shuffled_figures [laura::measure::figures [file join $shuffled dc_sweep.txt]]

test dc-shuffle-lines {the shuffled netlist holds the same lines in another order} -body {
    set read {}
    foreach path [list [file join $root cells gm_core.spice] [file join $shuffled gm_core.spice]] {
        set channel [open $path]
        lappend read [split [read -nonewline $channel] \n]
        close $channel
    }
    lassign $read original reordered
    list [expr {[lsort $original] eq [lsort $reordered]}] [expr {$original ne $reordered}]
} -result {1 1}

test dc-shuffle-range {on the schematic the range moves by less than 0.5 % when the lines are shuffled} -body {
    set ratio [expr {[dict get $shuffled_figures range_vpp] / [dict get $cell_figures range_vpp]}]
    expr {abs($ratio - 1) < 0.005 ? "ok" : "ratio $ratio"}
} -result ok

test dc-iref-path-check {the test itself refuses a pin at 108 V} -body {
    set value 108.0
    expr {$value > 0 && $value < 1.8}
} -result 0

cleanupTests
