package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
file mkdir [file join $root build tests thdbench]
configure -tmpdir [file join $root build tests thdbench]
set cases [file join $testdir cases]
lappend auto_path [file join $root laura]
package require laura

set sizes [laura::sizes::read [file join $root designs gm_cell.sizes]]
set schematic [list [file join $root cells gm_core.spice] [file join $root cells gm_cell.spice]]

proc simulate {name deck includes {params {}} {corner tt}} {
    set directory [makeDirectory $name]
    laura::ngspice::run [laura::ngspice::compose $deck $corner $includes $params] $directory
    return $directory
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected +- $tolerance"}
}

# Current HD3 of i = a1 (v + c v^3) at peak amplitude, and IM3 of two tones of
# that peak each, from the closed forms
proc cubic_hd3 {c amplitude} {
    laura::spectrum::db [expr {$c * $amplitude**3 / 4 / ($amplitude + 0.75 * $c * $amplitude**3)}]
}
proc cubic_im3 {c amplitude} {
    laura::spectrum::db [expr {0.75 * $c * $amplitude**3 / ($amplitude + 2.25 * $c * $amplitude**3)}]
}

# The bench keeps 5 periods after 19 periods of settling. Its tightest point is
# CODE 0 at ff_cold, the largest THD. This table is that run of the extracted
# cell with the former 10-period window. Its first 5 periods, and its last 5,
# must give THD, HD2 and HD3 within 0.2 dB of all 10.
test thd-window-code0 {five periods read the ff_cold CODE 0 harmonics as ten did} -body {
    set table [laura::measure::read_table [file join $cases thd_code0_ff_cold.txt] "thd table"]
    set times [dict get $table window]
    set vod [dict get $table vod]
    set ten [laura::spectrum::thd $times $vod 10e6]
    set result [list [format %.2f [dict get $ten thd_db]]]
    foreach {first last} {0 500 500 1000} {
        set five [laura::spectrum::thd [lrange $times $first $last] [lrange $vod $first $last] 10e6]
        foreach key {thd_db hd2_db hd3_db} {
            lappend result [expr {abs([dict get $five $key] - [dict get $ten $key]) < 0.2}]
        }
    }
    return $result
} -result {-36.85 1 1 1 1 1 1}

test thd-window-deck {the deck saves from 19 periods and keeps 5 at 1.25 ns steps} -body {
    set text [laura::bench::thd $sizes test]
    list [regexp -all -line {^ *tran 1.25e-09 2.5e-06 1.9e-06 1.25e-09$} $text] \
        [regexp -all -line {^ *let window = time\[80,480\]$} $text]
} -result {2 2}

# dc pair and phasor post-processing
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Rows of the dc pair with Gm = 70 uA/V exp(3 (VC - 1.235 V)) into 2 kOhm and a
# 0.1 mV offset, with fields replaced as {row column text ...}
proc pair_table {path {replace {}}} {
    set lines [list "v-sweep vid vod vc_forced"]
    set row 0
    foreach vc {1.23 1.23 1.24 1.24} vid {-0.02 0.02 -0.02 0.02} {
        set gm [expr {70e-6 * exp(3.0 * ($vc - 1.235))}]
        set fields [list [expr {2 * $vid}] $vid [format %.9e [expr {1e-4 + 2e3 * $gm * $vid}]] $vc]
        foreach {where column text} $replace {
            if {$where == $row} {
                lset fields $column $text
            }
        }
        lappend lines [join $fields]
        incr row
    }
    write_text $path [join $lines \n]\n
}

proc pair_case {name {replace {}}} {
    set path [file join [makeDirectory pair_$name] dc_pair.txt]
    pair_table $path $replace
    laura::spectrum::vc_sensitivity $path vod
}

test thd-pair-sensitivity {the pair gives dlnGm/dVC of an exponential Gm and drops the offset} -body {
    near [pair_case exact] 3.0 1e-6
} -result ok

test thd-pair-missing {a missing pair table is refused} -body {
    laura::spectrum::vc_sensitivity [file join [makeDirectory pair_missing] dc_pair.txt] vod
} -returnCodes error -match glob -result {dc pair table */dc_pair.txt: file not found}

test thd-pair-nan {nan in the pair is refused} -body {
    pair_case nan {2 2 nan}
} -returnCodes error -match glob -result {dc pair table *: line 4, column vod: "nan" is not a number}

test thd-pair-garbled {a garbled number in the pair is refused} -body {
    pair_case garbled {3 3 1.24O}
} -returnCodes error -match glob -result {dc pair table *: line 5, column vc_forced: "1.24O" is not a number}

test thd-pair-short-row {a row without its last value is refused} -body {
    pair_case short_row {1 3 {}}
} -returnCodes error -match glob -result {dc pair table *: line 3 has 3 fields, header has 4}

test thd-pair-rows {three rows are refused} -body {
    set path [file join [makeDirectory pair_rows] dc_pair.txt]
    pair_table $path
    set channel [open $path]
    set lines [lrange [split [string trim [read $channel]] \n] 0 3]
    close $channel
    write_text $path [join $lines \n]\n
    laura::spectrum::vc_sensitivity $path vod
} -returnCodes error -match glob -result {dc pair table *: 3 rows, the pair has 4}

test thd-pair-column {a pair without the output column asked for is refused} -body {
    set path [file join [makeDirectory pair_column] dc_pair.txt]
    pair_table $path
    laura::spectrum::vc_sensitivity $path iout
} -returnCodes error -match glob -result {dc pair table *: missing column iout}

test thd-pair-unforced {VC that moves with Vid is refused} -body {
    pair_case unforced {1 3 1.2302}
} -returnCodes error -match glob -result {dc pair table *: VC moves by 0.0002 V with Vid, more than 1 % of its 0.0099 V step, so it was not forced}

test thd-pair-vid {a pair that does not straddle Vid = 0 is refused} -body {
    pair_case vid {0 1 0.001}
} -returnCodes error -match glob -result {dc pair table *: Vid of rows 1 and 2 is 0.001 and 0.02 V, not below and above 0}

test thd-pair-falling {VC that falls from the first pair to the second is refused} -body {
    pair_case falling {0 3 1.25 1 3 1.25}
} -returnCodes error -match glob -result {dc pair table *: VC goes from 1.25 to 1.24 V, it must rise}

# thdpost on a synthetic run: vod with a 2 mV ripple on vc at 2f
proc run_post {directory} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $directory
    set status [catch {exec [info nameofexecutable] [file join $::root laura thdpost.tcl] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $status $output
}

proc ripple_run {name} {
    set directory [makeDirectory post_$name]
    set pi [expr {acos(-1.0)}]
    set lines [list "window vod vc"]
    for {set n 0} {$n <= 1000} {incr n} {
        set t [expr {2e-6 + $n * 1e-9}]
        set phase [expr {2.0 * $pi * 10e6 * $t}]
        lappend lines [format "%.9e %.9e %.9e" $t [expr {0.1 * sin($phase) + 1e-4 * sin(3.0 * $phase)}] \
            [expr {1.2 + 2e-3 * sin(2.0 * $phase)}]]
    }
    write_text [file join $directory thd_0p5.txt] [join $lines \n]\n
    write_text [file join $directory thd_runs.txt] "0p5 10000000\n"
    return $directory
}

test thd-post-ripple {thdpost prints the ripple's HD3 beside the ripple, and the sensitivity} -body {
    set directory [ripple_run good]
    pair_table [file join $directory dc_pair.txt]
    lassign [run_post $directory] status output
    set figures [dict create]
    foreach line [split $output \n] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    list $status [lrange [dict keys $figures] 5 end] [near [dict get $figures hd3_vc_0p5_db] \
        [expr {20.0 * log10(0.5 * 2e-3 * 3.0)}] 1e-3] [near [dict get $figures dlngm_dvc_per_V] 3.0 1e-4]
} -result {0 {vc_2f_0p5_mV hd3_vc_0p5_db dlngm_dvc_per_V} ok ok}

test thd-post-no-pair {thdpost without the pair table prints no figure} -body {
    run_post [ripple_run no_pair]
} -match glob -result {1 {thdpost: dc pair table */dc_pair.txt: file not found}}

test thd-post-nan-pair {thdpost with nan in the pair prints no figure} -body {
    set directory [ripple_run nan_pair]
    pair_table [file join $directory dc_pair.txt] {0 1 nan}
    run_post $directory
} -match glob -result {1 {thdpost: dc pair table */dc_pair.txt: line 2, column vid: "nan" is not a number}}

# Third harmonic of 0.1 sin(wt + 0.3) + 2e-4 sin(3wt - 0.5) against the fundamental:
# 2e-3 at -0.5 - 3 (0.3) + pi, the same for the wave delayed by 30 ns
set harmonic_times {}
for {set n 0} {$n <= 1000} {incr n} {
    lappend harmonic_times [expr {2e-6 + $n * 1e-9}]
}
proc two_harmonics {delay} {
    set pi [expr {acos(-1.0)}]
    lmap t $::harmonic_times {
        set phase [expr {2.0 * $pi * 10e6 * ($t - $delay)}]
        expr {0.1 * sin($phase + 0.3) + 2e-4 * sin(3.0 * $phase - 0.5)}
    }
}

test thd-harmonic-phasor {the third harmonic as a phasor against the fundamental} -body {
    set angle [expr {-0.5 - 0.9 + acos(-1.0)}]
    set result {}
    foreach delay {0 30e-9} {
        lassign [laura::spectrum::harmonic $harmonic_times [two_harmonics $delay] 10e6 3 1] real imaginary
        lappend result [near $real [expr {2e-3 * cos($angle)}] 1e-9] [near $imaginary [expr {2e-3 * sin($angle)}] 1e-9]
    }
    lassign [laura::spectrum::harmonic $harmonic_times [two_harmonics 0] 10e6 3] real imaginary
    lappend result [near [expr {hypot($real, $imaginary)}] 6e-3 1e-9]
} -result {ok ok ok ok ok}

test thd-harmonic-nan {nan among the values is refused} -body {
    laura::spectrum::harmonic $harmonic_times [lreplace [two_harmonics 0] 7 7 nan] 10e6 3
} -returnCodes error -result {value 7, "nan", is not a finite number}

test thd-harmonic-garbled {a non-numeric value is refused} -body {
    laura::spectrum::harmonic $harmonic_times [lreplace [two_harmonics 0] 7 7 0.1O] 10e6 3
} -returnCodes error -result {value 7, "0.1O", is not a finite number}

test thd-harmonic-short {a value missing at the end is refused} -body {
    laura::spectrum::harmonic $harmonic_times [lrange [two_harmonics 0] 0 end-1] 10e6 3
} -returnCodes error -result {1001 times but 1000 values}

test thd-harmonic-order {harmonic 8 is refused} -body {
    laura::spectrum::harmonic $harmonic_times [two_harmonics 0] 10e6 8
} -returnCodes error -result {harmonic "8" is not a whole number from 2 to 7}

# stand-ins through the sign-off decks
set thd_deck [laura::bench::thd $sizes test]
set linear [laura::spectrum::thd_figures \
    [simulate linear $thd_deck [list [file join $cases linear_standin.spice]]]]
set cubic [laura::spectrum::thd_figures \
    [simulate cubic $thd_deck [list [file join $cases cubic_standin.spice]]]]
set cubic_two_tone [laura::spectrum::im3_figures [simulate cubic_im3 [laura::bench::im3 $sizes test] \
    [list [file join $cases cubic_standin.spice]]]]

test thd-floor {an ideal linear Gm through the thd bench reads below -100 dB} -body {
    lmap name {thd_0p5_db hd3_0p5_db thd_0p8_db} {
        expr {[dict get $linear $name] < -100 ? "ok" : "$name [dict get $linear $name]"}
    }
} -result {ok ok ok}

test thd-cubic {a cubic Gm gives the closed-form current HD3 within 0.3 dB at both amplitudes} -body {
    list [near [dict get $cubic hd3_0p5_db] [cubic_hd3 0.2 0.25] 0.3] \
        [near [dict get $cubic hd3_0p8_db] [cubic_hd3 0.2 0.4] 0.3]
} -result {ok ok}

test thd-cubic-voltage {the voltage HD3 on the capacitors lies exactly a factor 3 below the current} -body {
    near [expr {[dict get $cubic hd3_0p5_db] - [dict get $cubic hd3_0p5_v_db]}] \
        [expr {20 * log10(3)}] 1e-9
} -result ok

test im3-cubic {a cubic Gm gives the closed-form IM3 within 0.3 dB on both sides} -body {
    set expected [cubic_im3 0.2 0.125]
    list [near [dict get $cubic_two_tone im3_low_db] $expected 0.3] \
        [near [dict get $cubic_two_tone im3_high_db] $expected 0.3] \
        [expr {[dict get $cubic_two_tone im3_db] == max([dict get $cubic_two_tone im3_low_db], \
            [dict get $cubic_two_tone im3_high_db])}]
} -result {ok ok 1}

# schematic at tt, CODE 8
set dc_run [simulate cell_dc [laura::bench::dc $sizes test] $schematic]
set sweep [laura::measure::read_table [file join $dc_run dc_sweep.txt]]
set vid [dict get $sweep [lindex [dict keys $sweep] 0]]
set iout [dict get $sweep iout]
set gm_dc [laura::measure::gm_center $vid $iout]

# MIM load on its own, for the current of the fundamental
set mim_deck [format {mim load
.param vdd=1.8
xload top 0 sky130_fd_pr__cap_mim_m3_1 w=%s l=%s
vtop top 0 dc 0 ac 1
.control
ac lin 1 10meg 10meg
let c_pF = abs(i(vtop)) / (2 * pi * 10e6) * 1e12
echo "c_pF = $&c_pF"
.endc
.end
} [dict get $sizes load_mim w] [dict get $sizes load_mim l]]
set mim_log [laura::ngspice::run [laura::ngspice::compose $mim_deck tt {}] [makeDirectory mim]]
set load_F [expr {[dict get [laura::ngspice::figures $mim_log] c_pF] * 1e-12}]

# 20 mVpp at 10 MHz: Iout = C dVod/dt + 2 Vod / R with the bench resistor R across the outputs
set small_deck [string map {"vpeak peak 0 0.25" "vpeak peak 0 0.01"} $thd_deck]
set small_run [simulate small $small_deck $schematic {hd3_0p8 0}]
set small [laura::measure::read_table [file join $small_run thd_0p5.txt]]
set small_times [dict get $small [lindex [dict keys $small] 0]]

test thd-gm-fundamental {Gm from the fundamental at 20 mVpp agrees with the dc bench's within 10 %} -body {
    set window [laura::spectrum::window $small_times 10e6 70e6]
    set bin [lindex [dict get $window periods] 0]
    set vod [laura::spectrum::amplitudes [dict get $small vod] [dict get $window count] [list $bin]]
    set admittance [expr {hypot(2 * acos(-1) * 10e6 * $load_F, 2.0 / 500e3)}]
    set gm_fundamental [expr {$vod * $admittance / 0.01}]
    near [expr {$gm_fundamental / $gm_dc}] 1.0 0.1
} -result ok

# 0.5 Vpp at 100 kHz with the outputs held, against the static curve
set slow_run [simulate slow [laura::bench::thd $sizes test 100e3 held] $schematic {hd3_0p8 0}]
set slow [laura::measure::read_table [file join $slow_run thd_0p5.txt]]

test thd-slow-static {HD3 of a 100 kHz sine lies within 1 dB of the static curve's} -body {
    set dynamic [laura::spectrum::thd [dict get $slow [lindex [dict keys $slow] 0]] \
        [dict get $slow iout] 100e3 1]
    set static [laura::spectrum::static_harmonics $vid $iout 0.25]
    near [dict get $dynamic hd3_db] [dict get $static hd3_db] 1.0
} -result ok

# The sign-off deck at its own step and at half of it, at CODE 0 and ff_cold,
# where THD is largest. HD2 of the symmetric schematic lies near -106 dB, the
# solver's floor, so it is held to the floor test's bound instead.
set full [laura::spectrum::thd_figures [simulate full_step $thd_deck $schematic {code 0 hd3_0p8 0} ff_cold]]
set half [laura::spectrum::thd_figures \
    [simulate half_step [laura::bench::thd $sizes test 10e6 mim 160] $schematic {code 0 hd3_0p8 0} ff_cold]]

test thd-step-halved {halving the time step at ff_cold CODE 0 moves THD and HD3 by less than 0.2 dB} -body {
    list {*}[lmap key {thd_0p5_db hd3_0p5_db} {near [dict get $half $key] [dict get $full $key] 0.2}] \
        [expr {[dict get $full hd2_0p5_db] < -100 && [dict get $half hd2_0p5_db] < -100}]
} -result {ok ok 1}

test thd-codes-skip {with hd3_0p8 = 0 the deck runs 0.5 Vpp alone} -body {
    lsort [lsearch -all -inline [dict keys $full] *0p8*]
} -result {}

test thd-pair-standin {the linear stand-in's Gm does not depend on VC} -body {
    expr {abs([dict get $linear dlngm_dvc_per_V]) < 1e-6 ? "ok" : [dict get $linear dlngm_dvc_per_V]}
} -result ok

# The pair must leave the transients of the schematic at tt exactly as they
# were: the deck with its pair taken out writes the same table.
set bare_deck $thd_deck
set removed 0
foreach title {{VC and BUF_IN forcing and output tie of the dc pair} {dc pair, Vid = \+-20 mV at VC \+-5 mV}} {
    incr removed [regsub "\n\\* $title\n(\[^\n\]+\n)*\n" $bare_deck "\n" bare_deck]
}
if {$removed != 2} {
    error "the thd deck has $removed of the 2 dc pair blocks that the bare deck takes out"
}
set as_is_run [simulate ripple_as_is $thd_deck $schematic {hd3_0p8 0}]
set bare_run [simulate ripple_bare $bare_deck $schematic {hd3_0p8 0}]

proc file_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test thd-pair-transients {the transients with the dc pair match those without it byte for byte} -body {
    expr {[file_text [file join $as_is_run thd_0p5.txt]] eq [file_text [file join $bare_run thd_0p5.txt]]}
} -result 1

# The same run with VC held at its operating point by a 1 mOhm source. The
# difference of the two HD3 phasors is the part that the ripple makes.
set held_deck [string map [list "\nxdut inp inn" "\nrhold xdut.xcore.vc vc_hold 1e12\nvhold vc_hold 0 0\n\nxdut inp inn" \
    "\n* 0.5 Vpp\ntran" "\nop\nlet vc_hold = v(xdut.xcore.vc)\nalter vhold dc = \$&vc_hold\nalter rhold = 1e-3\n\n* 0.5 Vpp\ntran"] $thd_deck]
if {[string first "\nrhold " $held_deck] < 0 || [string first "\nalter rhold" $held_deck] < 0} {
    error "the VC hold found no place in the thd deck"
}
set held_run [simulate ripple_held $held_deck $schematic {hd3_0p8 0}]
set as_is [laura::spectrum::thd_figures $as_is_run]
set held [laura::spectrum::thd_figures $held_run]

proc third {directory} {
    set table [laura::measure::read_table [file join $directory thd_0p5.txt] "thd table"]
    laura::spectrum::harmonic [dict get $table [lindex [dict keys $table] 0]] [dict get $table vod] 10e6 3
}

test thd-vc-held {the 1 mOhm source leaves under 1 uV of ripple on VC} -body {
    expr {[dict get $held vc_2f_0p5_mV] < 1e-3 ? "ok" : [dict get $held vc_2f_0p5_mV]}
} -result ok

test thd-vc-ripple {the ripple's HD3 from the dc pair lies within 3 dB of the run with VC held} -body {
    lassign [third $as_is_run] real imaginary
    lassign [third $held_run] held_real held_imaginary
    set simulated [laura::spectrum::db [expr {hypot($real - $held_real, $imaginary - $held_imaginary)}]]
    near $simulated [dict get $as_is hd3_vc_0p5_db] 3.0
} -result ok

cleanupTests
