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

cleanupTests
