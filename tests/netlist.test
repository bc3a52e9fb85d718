package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
file mkdir [file join $root build tests netlist]
configure -tmpdir [file join $root build tests netlist]
set cases [file join $testdir cases]
lappend auto_path [file join $testdir .. laura]
package require laura

set pins {INP INN OUTP OUTN VCM IREF EN CODE[0] CODE[1] CODE[2] CODE[3] VDD VSS}

proc written {sizes_file} {
    set directory [makeDirectory netlist_[file rootname [file tail $sizes_file]]]
    set cells [laura::circuit::build [laura::sizes::read $sizes_file]]
    laura::netlist::write $cells $directory $sizes_file
    set result {}
    foreach cell {gm_core gm_cell} {
        set channel [open [file join $directory $cell.spice]]
        dict set result $cell [split [read $channel] \n]
        close $channel
    }
    return $result
}

proc same_bytes {path other} {
    set contents {}
    foreach file [list $path $other] {
        set channel [open $file rb]
        lappend contents [read $channel]
        close $channel
    }
    string equal {*}$contents
}

proc instances {lines} {
    lsearch -all -inline -regexp $lines {^X}
}

proc words {line} {
    regexp -all -inline {\S+} $line
}

# Runs bin/laura and returns its exit status and everything it printed
proc laura {args} {
    global testdir
    set command [list [info nameofexecutable] [file join $testdir .. bin laura] {*}$args]
    set pipe [open |[concat $command [list 2>@1]]]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# sizes file errors
test sizes-missing-file {a missing sizes file stops with its name} -body {
    laura::sizes::read [file join $cases no_such.sizes]
} -returnCodes error -match glob -result {sizes file */no_such.sizes not found}

test sizes-missing-group {a missing device group is named} -body {
    laura::sizes::read [file join $cases sizes_missing_load.sizes]
} -returnCodes error -match glob -result {*device group load is missing}

test sizes-bad-number {a length that is not a number is named with its group} -body {
    laura::sizes::read [file join $cases sizes_bad_number.sizes]
} -returnCodes error -match glob -result {*sizes_bad_number.sizes line 12: tail_a l = "two" is not a positive number}

test sizes-unbalanced {an unbalanced brace is named with the line it opens on} -body {
    laura::sizes::read [file join $cases sizes_unbalanced.sizes]
} -returnCodes error -match glob -result {*sizes_unbalanced.sizes line 13: tail_c has an unclosed brace or quote}

test sizes-half-unit {a unit count must be whole} -body {
    laura::sizes::read [file join $cases sizes_half_unit.sizes]
} -returnCodes error -match glob -result {*sizes_half_unit.sizes line 13: tail_c units = "1.5" is not a whole number of at least 1}

test sizes-octal-nf {nf 010 is refused rather than read as octal 8} -body {
    laura::sizes::read [file join $cases sizes_octal_nf.sizes]
} -returnCodes error -match glob -result {*sizes_octal_nf.sizes line 6: input nf = "010" is not a plain decimal number}

test sizes-octal-units {a unit count of 07 is refused} -body {
    laura::sizes::read [file join $cases sizes_octal_units.sizes]
} -returnCodes error -match glob -result {*sizes_octal_units.sizes line 35: pmos_vc units = "07" is not a plain decimal number}

test sizes-reset-code-past {a reset code of 16 is past the 4-bit code} -body {
    laura::sizes::read [file join $cases sizes_reset_code_16.sizes]
} -returnCodes error -match glob -result {*sizes_reset_code_16.sizes line 7: reset_code = "16" is not a whole code from 1 to 15}

test sizes-reset-code-zero {a reset code of 0 leaves no code below it} -body {
    laura::sizes::read [file join $cases sizes_reset_code_0.sizes]
} -returnCodes error -match glob -result {*sizes_reset_code_0.sizes line 7: reset_code = "0" is not a positive number}

test sizes-reset-code-top {a reset code of 15 is read} -body {
    dict get [laura::sizes::read [file join $cases sizes_reset_code_15.sizes]] reset_code
} -result 15

test sizes-dac-fixed-half {the fixed DAC bank is a whole number of units} -body {
    laura::sizes::read [file join $cases sizes_dac_fixed_half.sizes]
} -returnCodes error -match glob -result {*sizes_dac_fixed_half.sizes line 9: dac_fixed = "24.5" is not a whole number of units}

test sizes-iref-diode-zero {the IREF diode needs at least one unit} -body {
    laura::sizes::read [file join $cases sizes_iref_diode_0.sizes]
} -returnCodes error -match glob -result {*sizes_iref_diode_0.sizes line 8: iref_diode = "0" is not a positive number}

test sizes-hex-w {a hex width is refused} -body {
    laura::sizes::read [file join $cases sizes_hex_w.sizes]
} -returnCodes error -match glob -result {*sizes_hex_w.sizes line 7: centre w = "0x5" is not a plain decimal number}

test sizes-decimal {only plain decimal numbers pass the syntax check} -body {
    list [lmap value {5 0.42 24.4 1.2 .5 5. 1e3 2.5E-1 0} {laura::sizes::decimal $value}] \
        [lmap value {010 0x5 0o7 0b1 00.5 {} . e3 {5 } { 5} 5e 1,5 Inf} {laura::sizes::decimal $value}]
} -result {{1 1 1 1 1 1 1 1 1} {0 0 0 0 0 0 0 0 0 0 0 0 0}}

test sizes-twice-group {a group given twice is named with both lines} -body {
    laura::sizes::read [file join $cases sizes_twice_group.sizes]
} -returnCodes error -match glob -result {*sizes_twice_group.sizes line 44: tail_c is given twice (first on line 13)}

test sizes-twice-field {a field given twice in a group is named} -body {
    laura::sizes::read [file join $cases sizes_twice_field.sizes]
} -returnCodes error -match glob -result {*sizes_twice_field.sizes line 12: tail_a gives nf twice}

test sizes-no-braces {a group without braces is more than one value} -body {
    laura::sizes::read [file join $cases sizes_no_braces.sizes]
} -returnCodes error -match glob -result {*sizes_no_braces.sizes line 12: tail_a must be followed by exactly one value, not 8}

test sizes-empty {an empty file is called empty} -body {
    laura::sizes::read [file join $cases sizes_empty.sizes]
} -returnCodes error -match glob -result {sizes file *sizes_empty.sizes is empty}

test sizes-comments-only {a file of comments and blank lines is called empty} -body {
    laura::sizes::read [file join $cases sizes_comments_only.sizes]
} -returnCodes error -match glob -result {sizes file *sizes_comments_only.sizes is empty apart from comments}

test sizes-spread {a group may span lines and carry a comment between its fields} -body {
    set tail [dict get [laura::sizes::read [file join $cases sizes_spread.sizes]] tail_a]
    lmap field {w l nf units} {dict get $tail $field}
} -result {5 2 2 2}

test sizes-load-just-inside {a stated load 0.8 % below the drawn 1.205 pF is accepted} -body {
    dict get [laura::sizes::read [file join $cases sizes_load_just_inside.sizes]] load_cap_pF
} -result 1.196

test sizes-load-just-past {a stated load 1.3 % below the drawn one is refused} -body {
    laura::sizes::read [file join $cases sizes_load_just_past.sizes]
} -returnCodes error -match glob -result {*load_mim gives 1.205 pF, not the load_cap_pF of 1.19}

test sizes-load-just-past-high {a stated load 1.03 % above the drawn one is refused} -body {
    laura::sizes::read [file join $cases sizes_load_just_past_high.sizes]
} -returnCodes error -match glob -result {*load_mim gives 1.205 pF, not the load_cap_pF of 1.218}

test bench-iref {the bench's reference current comes from iref_uA} -body {
    set sizes [laura::sizes::read [file join $cases sizes_first.sizes]]
    dict set sizes iref_uA 4.5
    regexp -line -inline {^gbias .*$} [laura::bench::dc $sizes test]
} -result {{gbias bias_gate 0 ref_on 0 4.5u}}

# command line
test laura-unknown-command {an unknown command is named before the usage} -body {
    lassign [laura frobnicate] status output
    list $status [lrange [split $output \n] 0 1]
} -result {2 {{laura: unknown command "frobnicate"} {usage: laura netlist ?-o DIR? ?SIZES? | laura layout ?SIZES? | laura benches ?-o DIR? ?SIZES? | laura gds | laura check SPEC | laura report ?-j JOBS?}}}

# The empty sizes file keeps cells/ safe should the argument check ever be lost
test laura-extra-argument {a word after the sizes file is named} -body {
    lassign [laura netlist [file join $cases sizes_empty.sizes] extra] status output
    list $status [lindex [split $output \n] 0]
} -result {2 {laura: unexpected argument "extra"}}

# output folder
test laura-output-netlist {netlist -o writes netlists equal to the committed ones} -body {
    removeDirectory output_netlist
    set folder [makeDirectory output_netlist]
    lassign [laura netlist -o $folder] status output
    list $status [lsort [glob -tails -directory $folder *]] [lmap name {gm_core gm_cell} {
        same_bytes [file join $folder $name.spice] [file join $root cells $name.spice]
    }]
} -result {0 {gm_cell.spice gm_core.spice} {1 1}}

test laura-output-benches {benches -o writes benches equal to the committed ones} -body {
    removeDirectory output_benches
    set folder [makeDirectory output_benches]
    lassign [laura benches -o $folder] status output
    set names [lsort [glob -tails -directory $folder *]]
    list $status [string equal $names [lsort [glob -tails -directory [file join $root benches] *.sp]]] \
        [lsort -unique [lmap name $names {same_bytes [file join $folder $name] [file join $root benches $name]}]]
} -result {0 1 1}

test laura-output-missing {-o without a folder is named before the usage} -body {
    lassign [laura netlist -o] status output
    list $status [lindex [split $output \n] 0]
} -result {2 {laura: netlist -o needs an output folder}}

test laura-output-extra {a word after -o DIR SIZES is named and nothing is written} -body {
    set folder [file join [temporaryDirectory] output_extra]
    file delete -force $folder
    lassign [laura benches -o $folder [file join $cases sizes_empty.sizes] extra] status output
    list $status [lindex [split $output \n] 0] [file exists $folder]
} -result {2 {laura: unexpected argument "extra"} 0}

# layout writes only to build/, so a reader that let the file through would touch no committed file
test laura-bad-sizes {a bad sizes file stops the command with its line} -body {
    lassign [laura layout [file join $cases sizes_octal_nf.sizes]] status output
    list $status [string match {laura layout: *sizes_octal_nf.sizes line 6: input nf = "010" *} $output]
} -result {1 1}

# written netlists
set netlists [written [file join $cases sizes_first.sizes]]
set core [dict get $netlists gm_core]
set cell [dict get $netlists gm_cell]

test netlist-generator-line {each netlist names its generator first} -body {
    list [string match "* gm_core, written by laura/netlist.tcl*" [lindex $core 0]] \
        [string match "* gm_cell, written by laura/netlist.tcl*" [lindex $cell 0]]
} -result {1 1}

# 36 input units and dummies, 5 replica units, 15 tail and bias sinks, 4 degeneration,
# 2 VC diode, 1 shift device, 4 CMFB inputs, 31 DAC units, 5 DAC switches, 2 steering,
# 8 IREF dummy units, 5 pull-downs, 1 inverter, 2 start-up devices, 12 PMOS loads and
# CMFB diodes, 10 PMOS mirror units, 1 inverter, 3 pull-ups, 3 start-up devices and the
# replica drain switch
test netlist-core-count {gm_core has every device of the sizes} -body {
    llength [instances $core]
} -result 216

test netlist-core-kinds {device kinds of gm_core} -body {
    set count [dict create]
    foreach line [instances $core] {
        dict incr count [lindex [words $line] 5]
    }
    lsort -stride 2 $count
} -result {sky130_fd_pr__nfet_01v8 160 sky130_fd_pr__nfet_01v8_lvt 2 sky130_fd_pr__pfet_01v8 51 sky130_fd_pr__pfet_01v8_lvt 3}

test netlist-core-pins {the subcircuit line carries the 13 pins in order} -body {
    lrange [words [lsearch -inline -regexp $core {^\.subckt}]] 2 end
} -result [list {*}$pins]

test netlist-core-pins-used {every pin of gm_core reaches a device} -body {
    set missing {}
    foreach pin $pins {
        set used 0
        foreach line [instances $core] {
            if {$pin in [lrange [words $line] 1 4]} {
                set used 1
                break
            }
        }
        if {!$used} {
            lappend missing $pin
        }
    }
    set missing
} -result {}

test netlist-no-multiplier {no instance carries m=} -body {
    lsearch -all -inline -regexp [concat $core $cell] {\sm=}
} -result {}

test netlist-total-width {w is the total width of all fingers} -body {
    lsearch -inline -regexp $core {^XMTA1_1 }
} -result {XMTA1_1 SA1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2}

test netlist-cell {gm_cell holds gm_core and two 1.2 pF loads, top plates on the outputs} -body {
    set lines [instances $cell]
    list [llength $lines] [lrange [words [lsearch -inline -regexp $lines {^XCL1 }]] 0 3] \
        [lrange [words [lsearch -inline -regexp $lines {^XCL2 }]] 0 3] \
        [lrange [words [lsearch -inline -regexp $lines {^XCORE }]] 1 end]
} -result [list 3 {XCL1 OUTP VSS sky130_fd_pr__cap_mim_m3_1} \
    {XCL2 OUTN VSS sky130_fd_pr__cap_mim_m3_1} [list {*}$pins gm_core]]

test netlist-load-value {each load is 1.2 pF within 1 %} -body {
    set sizes [laura::sizes::read [file join $cases sizes_first.sizes]]
    set value [laura::circuit::mim_pF [dict get $sizes load_mim w] [dict get $sizes load_mim l]]
    expr {abs($value - 1.2) < 0.012}
} -result 1

test netlist-committed {the committed sizes give the committed netlists} -body {
    set fresh [written [file join $root designs gm_cell.sizes]]
    set differ {}
    foreach name {gm_core gm_cell} {
        set channel [open [file join $root cells $name.spice]]
        set committed [split [read $channel] \n]
        close $channel
        if {[lrange $committed 1 end] ne [lrange [dict get $fresh $name] 1 end]} {
            lappend differ $name
        }
    }
    set differ
} -result {}

cleanupTests
