package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
file mkdir [file join $root build tests wakebench]
configure -tmpdir [file join $root build tests wakebench]
set cases [file join $testdir cases]
lappend auto_path [file join $root laura]
package require laura
namespace path laura::wake

set header "wake t_en=1e-07 settled=3e-06 vid=0.01 rload=10000"

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc case_figures {name} {
    figures [file join $::cases $name]
}

proc run_post {dir} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$dir ne ""} {
        set ::env(SIGNOFF_DIR) $dir
    }
    set script [file join $::root laura wakepost.tcl]
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $status $output
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected +- $tolerance"}
}

# A run folder of its own with the given runs, each table copied from a case
proc folder {name runs} {
    set directory [makeDirectory $name]
    set lines [list $::header]
    foreach {code source} $runs {
        set table [format wake_%02d.txt $code]
        file copy -force [file join $::cases $source] [file join $directory $table]
        lappend lines "$code $table"
    }
    write_text [file join $directory wake_runs.txt] [join $lines \n]\n
    return $directory
}

# Cases hold 4 mV final vod, so gm_wake is 2 * 4m / (10k * 10m) = 80 uS.
#
# wake_reentry enters the band of 3.92 to 4.08 mV at 0.5 us (3.96 mV), stays in
# at 0.8 us (4.06 mV), leaves at 1.0 us (4.20 mV) and is still out at 1.2 us
# (3.88 mV) before 4.00 mV at 1.4 us. The last exit crosses the lower edge at
# 1.2 + 0.2 * (3.92 - 3.88) / (4.00 - 3.88) = 1.266667 us, t_wake 1.166667 us.
# Its vcm_out of 0.3 V at 0 lies before t_en and does not count.
test wake-reentry {the first entry into the band is not taken} -body {
    set figures [case_figures wake_reentry]
    list [near [dict get $figures t_wake_us] 1.166667 1e-6] [dict get $figures t_wake_code] \
        [near [dict get $figures gm_wake_c8_uS] 80.0 1e-9] \
        [near [dict get $figures vcm_wake_c8_V] 0.9 1e-12]
} -result {ok 8 ok ok}

# The last sample out of band is 3.88 mV at 2.08 us and the next 3.96 mV at
# 2.10 us, so the exit is at 2.09 us and t_wake 1.99 us. The past case has the
# same pair 20 ns later.
test wake-border {t_wake of 1.99 us meets a limit of 2 us and 2.01 us does not} -body {
    set inside [dict get [case_figures wake_border_inside] t_wake_us]
    set past [dict get [case_figures wake_border_past] t_wake_us]
    list [near $inside 1.99 1e-9] [expr {$inside <= 2.0}] [near $past 2.01 1e-9] [expr {$past <= 2.0}]
} -result {ok 1 ok 0}

# vod goes from 2.50 mV at 0.3 us to 3.96 mV at 0.5 us and stays in band, an
# exit at 0.3 + 0.2 * 1.42 / 1.46 = 0.494521 us. vcm_out falls from 0.96 V at
# t_en to 0.94 V at 0.3 us (exit 0.2 us), then rings up to 0.949 V at 1.6 us,
# so vod sets t_wake at 0.394521 us. With 0.951 V instead, and 0.93 V at 1.8 us,
# vcm_out last leaves at 1.6 + 0.2 * 0.001 / 0.021 = 1.609524 us, t_wake 1.509524 us.
test wake-cm {the common mode sets t_wake when it settles later than vod} -body {
    set inside [case_figures wake_cm_inside]
    set past [case_figures wake_cm_past]
    list [near [dict get $inside t_wake_us] 0.394521 1e-6] \
        [near [dict get $past t_wake_us] 1.509524 1e-6] \
        [near [dict get $past vcm_wake_c8_V] 0.9 1e-12]
} -result {ok ok ok}

# CODE 12 (2.01 us) is the worst beside CODE 3 (1.166667 us), listed either first or last
test wake-order {the worst code is found in either order} -body {
    set first [case_figures wake_order_first]
    set last [case_figures wake_order_last]
    list [dict get $first t_wake_code] [near [dict get $first t_wake_us] 2.01 1e-9] \
        [near [dict get $first t_wake_c3_us] 1.166667 1e-6] [expr {$first eq $last}]
} -result {12 ok ok 1}

test wake-tie {on equal t_wake the lower code is the worst} -body {
    set figures [figures [folder wake_tie {9 wake_border_inside/wake_08.txt 4 wake_border_inside/wake_08.txt}]]
    list [dict get $figures t_wake_code] [near [dict get $figures t_wake_us] 1.99 1e-9]
} -result {4 ok}

# one run worked out on fixed waveforms at 0.1 us steps
set times {}
for {set k 0} {$k <= 50} {incr k} {
    lappend times [expr {$k * 1e-7}]
}

test wake-in-band {a run in band from t_en on has t_wake 0, whatever it did before} -body {
    set vod [lmap t $times {expr {$t < 1e-7 ? 0.0 : 4e-3}}]
    set vcm [lmap t $times {expr {$t < 1e-7 ? 0.0 : 0.9}}]
    dict get [settle $times $vod $vcm 1e-7 3e-6] t_wake
} -result 0.0

test wake-negative {a negative final vod has its band and Gm with the same sign} -body {
    set vod [lmap t $times {expr {$t < 5e-7 ? 0.0 : -4e-3}}]
    set result [settle $times $vod [lrepeat 51 0.9] 1e-7 3e-6]
    list [near [dict get $result t_wake] 3.98e-7 1e-15] [near [dict get $result vod_final] -4e-3 1e-15]
} -result {ok ok}

# missing, short and garbled input
test wake-no-runs {no run list in the folder} -body {
    case_figures wake_no_runs
} -returnCodes error -match glob -result {run list */wake_no_runs/wake_runs.txt: file not found}

test wake-header-key {a header without rload} -body {
    case_figures wake_header_key
} -returnCodes error -match glob -result {run list */wake_runs.txt: line 1, the header has no rload}

test wake-header-number {a header setting that is not a number} -body {
    set directory [makeDirectory wake_header_number]
    write_text [file join $directory wake_runs.txt] "wake t_en=1e-07 settled=3e-06 vid=x rload=10000\n8 wake_08.txt\n"
    figures $directory
} -returnCodes error -match glob -result {run list */wake_runs.txt: line 1, vid "x" is not a number}

test wake-no-code {a run list with the header alone} -body {
    set directory [makeDirectory wake_no_code]
    write_text [file join $directory wake_runs.txt] "$header\n"
    figures $directory
} -returnCodes error -match glob -result {run list */wake_runs.txt: no runs listed}

test wake-code-twice {a code listed twice} -body {
    case_figures wake_code_twice
} -returnCodes error -match glob -result {run list */wake_runs.txt: line 4, code 8 is listed twice}

test wake-code-range {codes outside 0 to 15 and codes that are not integers} -body {
    set directory [makeDirectory wake_code_range]
    lmap code {16 -1 8.0 x} {
        write_text [file join $directory wake_runs.txt] "$header\n$code wake_08.txt\n"
        catch {figures $directory} message
        regsub {^run list \S+: } $message ""
    }
} -result {{line 2, code "16" is not an integer 0 to 15} {line 2, code "-1" is not an integer 0 to 15} {line 2, code "8.0" is not an integer 0 to 15} {line 2, code "x" is not an integer 0 to 15}}

test wake-no-table {a table named but missing} -body {
    case_figures wake_no_table
} -returnCodes error -match glob -result {*/wake_runs.txt line 2: wake table */wake_08.txt: file not found}

test wake-missing-column {a table without vcm_out} -body {
    case_figures wake_missing_column
} -returnCodes error -match glob -result {*/wake_runs.txt line 2: wake table */wake_08.txt: missing column vcm_out}

test wake-non-numeric {a garbled field} -body {
    case_figures wake_non_numeric
} -returnCodes error -match glob -result {*/wake_08.txt: line 5, column vod: "3.88O0e-03" is not a number}

test wake-nan {a NaN field} -body {
    case_figures wake_nan
} -returnCodes error -match glob -result {*/wake_08.txt: line 10, column vcm_out: "nan" is not a number}

test wake-three-rows {a table of 3 rows} -body {
    case_figures wake_three_rows
} -returnCodes error -match glob -result {*/wake_08.txt: 3 rows, at least 10 are needed}

test wake-time-order {a repeated time} -body {
    set directory [folder wake_time_order {8 wake_border_inside/wake_08.txt}]
    set path [file join $directory wake_08.txt]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    write_text $path [join [lreplace $lines 5 5 [lindex $lines 4]] \n]
    figures $directory
} -returnCodes error -match glob -result {*/wake_08.txt: time does not increase at row 5 (2.08e-06 s after 2.08e-06 s)}

# vod ramps from 3.99 to 4.01 mV over the window, 0.25 % either side of its mean
test wake-unsettled {a window spread over more than 0.2 %} -body {
    case_figures wake_unsettled
} -returnCodes error -match glob -result {*/wake_08.txt: not settled: vod is 0.00399 V at 3e-06 s, 0.25 % from the final 0.004 V}

# vcm_out jumps to 0.96 V at 3.4 us and is back at 0.9 V at 3.6 us
test wake-late-exit {a common mode out of band inside the settled window} -body {
    case_figures wake_late_exit
} -returnCodes error -match glob -result {*/wake_08.txt: vcm_out is outside its band until 3.43333e-06 s, inside the settled window from 3e-06 s}

# 3.60 mV at 2.8 us and 4.00 mV at 3.1 us put the exit at 2.8 + 0.3 * 0.32 / 0.40
# = 3.04 us, inside the window although no sample there is out of band.
test wake-late-crossing {an exit interpolated past the window start} -body {
    set gap [lmap t $times {if {$t > 2.85e-6 && $t < 3.05e-6} continue; set t}]
    set vod [lmap t $gap {expr {$t < 3e-6 ? 3.6e-3 : 4e-3}}]
    settle $gap $vod [lrepeat [llength $gap] 0.9] 1e-7 3e-6
} -returnCodes error -result {vod is outside its band until 3.04e-06 s, inside the settled window from 3e-06 s}

# wakepost itself
test wakepost-1 {prints the figures} -body {
    run_post [file join $cases wake_reentry]
} -result {0 {t_wake_us = 1.16667
t_wake_code = 8
t_wake_c8_us = 1.16667
gm_wake_c8_uS = 80
vcm_wake_c8_V = 0.9}}

test wakepost-2 {a folder without a run list} -body {
    run_post [file join $cases wake_no_runs]
} -match glob -result {1 {wakepost: run list */wake_runs.txt: file not found}}

test wakepost-3 {a settled window that is not settled prints no figure} -body {
    run_post [file join $cases wake_unsettled]
} -match glob -result {1 {wakepost: */wake_runs.txt line 2: wake table */wake_08.txt: not settled:*}}

test wakepost-4 {SIGNOFF_DIR not set} -body {
    run_post ""
} -result {1 {wakepost: SIGNOFF_DIR is not set}}

# The settled window starts 2.1 us after the EN edge and lasts 0.5 us. Its
# tightest point is the slowest wake, CODE 0 at ss_cold (0.61 us). This table is
# that run of the extracted cell over the former 5 us, whose window ran from
# 3 us. Cut at the new end and read from the new start, it must give the same
# t_wake and final vod.
test wake-window-code0 {the shorter window reads the slowest wake as the 3 to 5 us window did} -body {
    lassign [laura::wake::read_table [file join $cases wake_code0_ss_cold wake_00.txt]] times vod vcm
    set long [laura::wake::settle $times $vod $vcm 1e-7 3e-6]
    set last [lsearch -bisect -real $times 2.7e-6]
    set short [laura::wake::settle [lrange $times 0 $last] [lrange $vod 0 $last] [lrange $vcm 0 $last] 1e-7 2.2e-6]
    list [format %.4f [expr {[dict get $short t_wake] * 1e6}]] \
        [expr {abs([dict get $short t_wake] - [dict get $long t_wake]) < 1e-9}] \
        [expr {abs([dict get $short vod_final] / [dict get $long vod_final] - 1.0) < 1e-4}]
} -result {0.6089 1 1}

test wake-window-limit {both benches' windows start after a wake at the 2 us limit and last 0.5 us} -body {
    set sizes [laura::sizes::read [file join $root designs gm_cell.sizes]]
    lmap text [list [laura::bench::wake $sizes test {0}] [laura::bench::rewake $sizes test]] {
        regexp {t_en=(\S+) settled=(\S+)} $text -> t_en settled
        regexp {tran 10n (\S+)u 0 20n} $text -> stop
        list [expr {$settled - $t_en > 2e-6}] [format %.3g [expr {$stop * 1e-6 - $settled}]]
    }
} -result {{1 5e-07} {1 5e-07}}

# simulations at tt
set sizes [laura::sizes::read [file join $root designs gm_cell.sizes]]
set schematic [list [file join $root cells gm_core.spice] [file join $root cells gm_cell.spice]]

proc simulate {name deck includes} {
    set directory [makeDirectory $name]
    set log [laura::ngspice::run [laura::ngspice::compose $deck tt $includes] $directory]
    list $directory $log
}

# The stand-in's Gm follows x = 1 - exp(-(t - t_cross) / tau) with tau = 200k * 1p
# = 200 ns, from t_cross = 100.5 ns where the 1 ns EN edge passes VDD/2. Without
# load capacitors vod follows x at once and enters its 2 % band at
# t_cross + tau ln 50 = 100.5 + 782.4 ns, so t_wake is 782.9 ns. The final vod is
# 73.22 uA/V times Vid into 10 kOhm shunted by 1 MOhm a side, which reads as
# gm_wake = 73.22 uS * 2meg / (2meg + 10k) = 72.856 uS.
lassign [simulate wake_standin [laura::bench::wake $sizes test {0 8}] \
    [list [file join $cases wake_standin.spice]]] standin_run
set standin [figures $standin_run]

test wake-standin {the stand-in's t_wake and Gm match the hand values at both codes} -body {
    set t_hand [expr {(0.5e-9 + 200e-9 * log(50.0)) * 1e6}]
    set gm_hand [expr {73.22 * 2e6 / (2e6 + 10e3)}]
    lmap code {0 8} {
        list [near [dict get $standin t_wake_c${code}_us] $t_hand 0.01] \
            [near [dict get $standin gm_wake_c${code}_uS] $gm_hand [expr {0.01 * $gm_hand}]]
    }
} -result {{ok ok} {ok ok}}

# schematic at CODE 8 against the dc bench, whose rout per side shunts the load
lassign [simulate wake_cell [laura::bench::wake $sizes test {8}] $schematic] cell_run
set cell [figures $cell_run]
lassign [simulate wake_cell_dc [laura::bench::dc $sizes test] $schematic] dc_run dc_log
set sweep [laura::measure::read_table [file join $dc_run dc_sweep.txt]]
set gm_dc [laura::measure::gm_center [dict get $sweep [lindex [dict keys $sweep] 0]] [dict get $sweep iout]]
set rout [expr {[dict get [laura::ngspice::figures $dc_log] rout_kohm] * 1e3}]

test wake-cell-gm {gm_wake at CODE 8 matches the dc bench's Gm shunted by rout within 2 %} -body {
    set expected [expr {$gm_dc * 1e6 * 2 * $rout / (2 * $rout + 10e3)}]
    near [dict get $cell gm_wake_c8_uS] $expected [expr {0.02 * $expected}]
} -result ok

test wake-cell-time {t_wake at CODE 8 lies between 0 and 2 us} -body {
    set t_wake [dict get $cell t_wake_c8_us]
    expr {$t_wake > 0.0 && $t_wake < 2.0 ? "ok" : $t_wake}
} -result ok

cleanupTests
