package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
file mkdir [file join $root build tests tunebench]
configure -tmpdir [file join $root build tests tunebench]
set cases [file join $testdir cases]
lappend auto_path [file join $root laura]
package require laura
namespace path laura::tune

set spec [laura::spec::read [file join $root spec gm_cell.spec]]
set nominal [nominal_MHz $spec]

proc case_fu {name} {
    read_fu [file join $::cases $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected +- $tolerance"}
}

# A run folder of its own holding a case as the deck's list
proc folder {name {source {}}} {
    set directory [makeDirectory $name]
    file delete [file join $directory tune_fu.txt]
    if {$source ne ""} {
        file copy [file join $::cases $source] [file join $directory tune_fu.txt]
    }
    return $directory
}

proc run_post {dir} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$dir ne ""} {
        set ::env(SIGNOFF_DIR) $dir
    }
    set script [file join $::root laura tunepost.tcl]
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $status $output
}

test tune-nominal {the nominal fu is the spec's Gm centre on its load capacitance} -body {
    near $nominal [expr {74e-6 / (2 * acos(-1) * 1.2e-12) / 1e6}] 1e-9
} -result ok

# steps
test tune-step-order {the largest step is found at either end} -body {
    list [near [step_pct [case_fu tune_step_first.txt]] 3.6 1e-5] \
        [near [step_pct [case_fu tune_step_last.txt]] 3.6 1e-5]
} -result {ok ok}

# 3.99 % and 4.01 % against the lower code are 3.837 % and 3.855 % against the
# upper one, so the past case also catches a step taken from the wrong side.
test tune-step-border {a step of 3.99 % meets the 4 % limit and 4.01 % does not} -body {
    set inside [step_pct [case_fu tune_step_inside.txt]]
    set past [step_pct [case_fu tune_step_past.txt]]
    list [near $inside 3.99 1e-5] [expr {$inside <= 4}] [near $past 4.01 1e-5] [expr {$past <= 4}]
} -result {ok 1 ok 0}

# monotonic
test tune-monotonic {a ladder of rising steps is monotonic} -body {
    lmap name {tune_step_first.txt tune_step_last.txt tune_reach_inside.txt} {monotonic [case_fu $name]}
} -result {1 1 1}

test tune-fall {a fall of 5 % at code 12 is not monotonic and sets the step} -body {
    set fu [case_fu tune_fall.txt]
    list [monotonic $fu] [near [step_pct $fu] 5.0 1e-5]
} -result {0 ok}

test tune-flat {a flat step at code 4 is not monotonic} -body {
    set fu [case_fu tune_flat.txt]
    list [monotonic $fu] [near [step_pct $fu] 3.0 1e-5]
} -result {0 ok}

# Both cases step by 4.5 %, so code 8 is the nearest: 1.99 % above the nominal
# in one, 2.01 % below it in the other, with code 7 or 9 about 2.4 % away.
test tune-reach-border {a reach of 1.99 % meets the 2 % limit and 2.01 % does not} -body {
    lassign [reach [case_fu tune_reach_inside.txt] $nominal] inside inside_code
    lassign [reach [case_fu tune_reach_past.txt] $nominal] past past_code
    list [near $inside 1.99 1e-5] $inside_code [expr {$inside <= 2}] \
        [near $past 2.01 1e-5] $past_code [expr {$past <= 2}]
} -result {ok 8 1 ok 8 0}

# missing and garbled input
test tune-short {a list without code 15} -body {
    case_fu tune_short.txt
} -returnCodes error -match glob -result {fu list */tune_short.txt: no fu for code 15}

test tune-non-numeric {a garbled value} -body {
    case_fu tune_non_numeric.txt
} -returnCodes error -match glob -result {fu list */tune_non_numeric.txt: line 7, code 6: "6.8629b627" is not a number}

test tune-nan {a NaN value} -body {
    case_fu tune_nan.txt
} -returnCodes error -match glob -result {fu list */tune_nan.txt: line 11, code 10: "nan" is not a number}

test tune-garbled {a line cut short} -body {
    case_fu tune_garbled.txt
} -returnCodes error -match glob -result {fu list */tune_garbled.txt: line 16 is not "fu_MHz_cNN = value": "fu_MHz_c1"}

# as ngspice writes it when the sweep holds no crossing from CODE 2 on
test tune-failed-measure {a line without its value} -body {
    case_fu tune_failed_meas.txt
} -returnCodes error -match glob -result {fu list */tune_failed_meas.txt: line 3 is not "fu_MHz_cNN = value": "fu_MHz_c02 ="}

test tune-twice {a code given twice} -body {
    case_fu tune_twice.txt
} -returnCodes error -match glob -result {fu list */tune_twice.txt: line 9, code 7 is given twice}

test tune-code-range {a code past 15} -body {
    case_fu tune_code16.txt
} -returnCodes error -match glob -result {fu list */tune_code16.txt: line 17, code 16 is not 0 to 15}

test tune-missing {no list in the folder} -body {
    case_fu tune_absent.txt
} -returnCodes error -match glob -result {fu list */tune_absent.txt: file not found}

test tune-list-length {the figures refuse a list of 15 values} -body {
    lmap command {step_pct monotonic} {
        catch {$command [lrange [case_fu tune_step_first.txt] 0 end-1]} message
        set message
    }
} -result {{15 values of fu, one for each of the 16 codes are needed} {15 values of fu, one for each of the 16 codes are needed}}

test tune-list-values {the figures refuse a value that is not a positive number} -body {
    set fu [case_fu tune_step_first.txt]
    lmap value {0.0 -6.2 nan inf x} {
        catch {reach [lreplace $fu 3 3 $value] $nominal} message
        set message
    }
} -result {{fu at code 3 is "0.0", not a positive number} {fu at code 3 is "-6.2", not a positive number} {fu at code 3 is "nan", not a positive number} {fu at code 3 is "inf", not a positive number} {fu at code 3 is "x", not a positive number}}

# tunepost itself
test tunepost-1 {prints the figures} -body {
    run_post [folder post_reach tune_reach_inside.txt]
} -result {0 {fu_reach_pct = 1.99
fu_reach_code = 8
fu_step_pct = 4.5
fu_monotonic = 1}}

test tunepost-2 {a folder without a list prints no figure} -body {
    run_post [folder post_absent]
} -match glob -result {1 {tunepost: fu list */post_absent/tune_fu.txt: file not found}}

test tunepost-3 {a NaN prints no figure} -body {
    run_post [folder post_nan tune_nan.txt]
} -match glob -result {1 {tunepost: fu list */tune_fu.txt: line 11, code 10: "nan" is not a number}}

test tunepost-4 {a short list prints no figure} -body {
    run_post [folder post_short tune_short.txt]
} -match glob -result {1 {tunepost: fu list */tune_fu.txt: no fu for code 15}}

test tunepost-5 {SIGNOFF_DIR not set} -body {
    run_post ""
} -result {1 {tunepost: SIGNOFF_DIR is not set}}

# the deck
set sizes [laura::sizes::read [file join $root designs gm_cell.sizes]]
set deck [laura::bench::tune $sizes test]

test tune-deck-codes {the deck sets the four bits of every code in turn} -body {
    set codes {}
    foreach {- b0 b1 b2 b3} [regexp -all -inline -line \
            {^alter vbit0 dc = (.)\nalter vbit1 dc = (.)\nalter vbit2 dc = (.)\nalter vbit3 dc = (.)$} $deck] {
        lappend codes [expr {$b0 + 2 * $b1 + 4 * $b2 + 8 * $b3}]
    }
    list $codes [regexp -all -line {^ac dec 40 4meg 25meg$} $deck] \
        [regexp -all -line {^echo "fu_MHz_c[0-9]{2} = \$&fu_MHz_c[0-9]{2}" >>? tune_fu.txt$} $deck]
} -result {{0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 16 16}

test tune-deck-load {nothing but the cell loads the outputs} -body {
    regexp -all -line -inline {^[^*.\s].*\m(?:outp|outn)\M.*$} [string range $deck 0 [string first .control $deck]]
} -result {{xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd 0 gm_cell}}

# simulations on the schematic at tt
set schematic [list [file join $root cells gm_core.spice] [file join $root cells gm_cell.spice]]
set reset [dict get $sizes reset_code]

proc simulate {name deck {params {}}} {
    set directory [makeDirectory $name]
    set log [laura::ngspice::run [laura::ngspice::compose $deck tt $::schematic $params] $directory]
    list $directory $log
}

# Area capacitance and edge widening of cap_mim_m3_1 from the model files that
# the tt section of the kit's library includes, as the deck simulates them
proc kit_mim {} {
    set library [laura::ngspice::library]
    set channel [open $library]
    set text [read $channel]
    close $channel
    if {![regexp {(?w)^\.lib tt\s*$(.*?)^\.endl} $text -> section]} {
        error "no tt section in $library"
    }
    regexp {corner_factor=(\S+)} $section -> corner_factor
    set found {}
    foreach {- path} [regexp -all -inline -line {^\.include\s+(\S+)} $section] {
        set channel [open [file join [file dirname $library] $path]]
        set model [read $channel]
        close $channel
        foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
            if {[regexp "(?n)^\\.param $name = \\{(\\S+)\\+corner_factor\\*(\\S+)\\}" $model -> base shift]} {
                dict set found $name [expr {$base + $corner_factor * $shift}]
            }
        }
        if {[regexp {(?s)\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s.*?\.ends} $model subckt]} {
            dict set found subckt $subckt
        }
    }
    if {[dict size $found] != 3} {
        error "cap_mim_m3_1 and its parameters not found in the tt section of $library"
    }
    return $found
}

# One load capacitor in F from its w and l in the netlist. The model widens
# each edge by sw_cap_mim_dw and counts the area alone.
proc load_capacitance {} {
    set channel [open [file join $::root cells gm_cell.spice]]
    set netlist [read $channel]
    close $channel
    if {![regexp -line {^X\S+\s+OUTP\s+VSS\s+sky130_fd_pr__cap_mim_m3_1\s.*\mw=(\S+).*\ml=(\S+)} $netlist -> w l]} {
        error "no MIM load on OUTP in cells/gm_cell.spice"
    }
    set kit [kit_mim]
    foreach form [list {wc = {w+sw_cap_mim_dw*1e6}} {lc = {l+sw_cap_mim_dw*1e6}} \
            "carea = \{sw_cap_mim_ca*wc*lc*(" {c = {carea}}] {
        if {[string first $form [dict get $kit subckt]] < 0} {
            error "the kit's cap_mim_m3_1 no longer reads \"$form\""
        }
    }
    set widening [expr {[dict get $kit sw_cap_mim_dw] * 1e6}]
    expr {[dict get $kit sw_cap_mim_ca] * ($w + $widening) * ($l + $widening)}
}

lassign [simulate tune_cell $deck] tune_run
set fu [read_fu [file join $tune_run tune_fu.txt]]

lassign [simulate tune_cell_dc [laura::bench::dc $sizes test] [list code $reset]] dc_run
set sweep [laura::measure::read_table [file join $dc_run dc_sweep.txt]]
set gm_dc [laura::measure::gm_center [dict get $sweep [lindex [dict keys $sweep] 0]] [dict get $sweep iout]]
set load [load_capacitance]

test tune-cell-figures {the schematic's run gives every figure and rises with the code} -body {
    set figures [figures $tune_run $spec]
    list [lsort [dict keys $figures]] [dict get $figures fu_monotonic]
} -result {{fu_monotonic fu_reach_code fu_reach_pct fu_step_pct} 1}

# The hand value counts the MIM alone. The core's own devices add about 64 fF
# at each output at tt, 5 % of the MIM, and the simulated fu lies that much
# lower, so the window reaches 8 % below the hand value and 1 % above it.
test tune-cell-hand {fu at the reset code against the dc bench's Gm on the MIM load} -body {
    set hand [expr {$gm_dc / (2 * acos(-1) * $load) / 1e6}]
    set difference [expr {([lindex $fu $reset] / $hand - 1) * 100}]
    expr {$difference > -8 && $difference < 1 ? "ok" : [format "%.2f %% from %.4f MHz" $difference $hand]}
} -result ok

# The capacitance at each output, read with the outputs driven differentially at
# 9.2 MHz and the input at rest, takes in the core's share. With it the dc bench's
# Gm must give the deck's fu within 1 %.
set held [string map [list "vvid vid 0 dc 0 ac 1" "vvid vid 0 dc 0" \
    "* outputs on the cell's own MIM loads" "vholdp outp 0 0.9 ac 0.5\nvholdn outn 0 0.9 ac -0.5"] \
    [laura::bench::tune $sizes test [list $reset]]]
set held [string replace $held [string first "\nac dec" $held] [string first "\n.endc" $held] {
ac lin 1 9.2meg 9.2meg
let c_out_pF = imag(i(vholdn) - i(vholdp)) / (2 * pi * 9.2e6) * 1e12
echo "c_out_pF = $&c_out_pF"
}]
lassign [simulate tune_cell_output $held] - held_log
set output [expr {[dict get [laura::ngspice::figures $held_log] c_out_pF] * 1e-12}]

test tune-cell-output {fu at the reset code against the dc bench's Gm on the whole output capacitance} -body {
    set expected [expr {$gm_dc / (2 * acos(-1) * $output) / 1e6}]
    list [near [lindex $fu $reset] $expected [expr {0.01 * $expected}]] \
        [expr {$output > $load && $output < 1.1 * $load}]
} -result {ok 1}

cleanupTests
