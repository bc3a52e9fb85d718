package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
file mkdir [file join $root build tests dcbench]
configure -tmpdir [file join $root build tests dcbench]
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

# dc bench on one degenerated pair, at CODE 0 for the finer sweep (the pair has no code pins)
set pair [file join $cases pair_standin.spice]
set pair_run [makeDirectory pair_dc]
set pair_log [laura::ngspice::run [laura::ngspice::compose [bench_text] tt [list $pair] {code 0}] $pair_run]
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
} -result {buffer_drain_V buffer_gate_V gm_center_uS idd_uA offset_mV range_at_end range_vpp replica_error_mV rout_kohm tail_dI_pct vc_V viref_pd_V vout_cm_V vr_mV}

proc spacing {run} {
    set vid [dict get [laura::measure::read_table [file join $run dc_sweep.txt]] vid]
    set steps [lmap low [lrange $vid 0 end-1] high [lrange $vid 1 end] {expr {$high - $low}}]
    list [llength $vid] [format %.4f [lindex $vid 0]] [format %.4f [lindex $vid end]] \
        [format %.6f [tcl::mathfunc::min {*}$steps]] [format %.6f [tcl::mathfunc::max {*}$steps]]
}

test dc-cell-spacing {at CODE 8 the sweep table holds a point every 4 mV from -0.8 to +0.8 V} -body {
    spacing $cell_run
} -result {401 -0.8000 0.8000 0.004000 0.004000}

test dc-code0-spacing {at CODE 0 the points are 2 mV apart} -body {
    spacing $pair_run
} -result {801 -0.8000 0.8000 0.002000 0.002000}

# A mismatch sample as the sign-off writes it, with the kit's switch set last
set sample_run [makeDirectory sample_dc]
laura::ngspice::run [string map [list "\n.end\n" "\n.param MC_MM_SWITCH=1\n.end\n"] \
    [laura::ngspice::compose [bench_text] tt \
        [list [file join $root cells gm_core.spice] [file join $root cells gm_cell.spice]]]] $sample_run

test dc-sample-span {a mismatch sample sweeps +-0.6 V in 4 mV points} -body {
    spacing $sample_run
} -result {301 -0.6000 0.6000 0.004000 0.004000}

# The release of the outputs over the bench's 40 us against 200 us, on the
# schematic at ss_cold and CODE 0, where the CMFB is slowest
proc release {length} {
    set text [string map [list "pwl(0 0 40u -16)" "pwl(0 0 ${length}u -16)"] [bench_text]]
    set cut [string first ".control" $text]
    set control [list .control "alter vramp_on dc = 0" "alter vbench dc = 1" "alter vhold_on dc = 1" \
        "tran 2u ${length}u 0 2u" "let last = length(time) - 1" \
        {let vout_cm_V = (v(outp)[last] + v(outn)[last]) / 2} {let idd_uA = -i(vvdd)[last] * 1e6} \
        {echo "vout_cm_V = $&vout_cm_V"} {echo "idd_uA = $&idd_uA"} .endc .end]
    set deck "[string range $text 0 $cut-1][join $control \n]\n"
    laura::ngspice::figures [laura::ngspice::run [laura::ngspice::compose $deck ss_cold \
        [list [file join $::root cells gm_core.spice] [file join $::root cells gm_cell.spice]] {code 0}] \
        [makeDirectory release_$length]]
}

test dc-release-time {freeing the outputs over 40 us reads the common mode and supply current of 200 us} -body {
    set short [release 40]
    set long [release 200]
    list [expr {abs([dict get $short vout_cm_V] - [dict get $long vout_cm_V]) < 0.1e-3}] \
        [expr {abs([dict get $short idd_uA] / [dict get $long idd_uA] - 1.0) < 1e-3}]
} -result {1 1}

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
