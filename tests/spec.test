package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
file mkdir [file join $testdir .. build tests spec]
configure -tmpdir [file join $testdir .. build tests spec]
set cases [file join $testdir cases]
lappend auto_path [file join $testdir .. laura]
package require laura

set committed [file join $testdir .. spec gm_cell.spec]
set locked [file join $testdir .. signoff gm_cell.limits.toml]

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

proc case {name} {
    global cases
    laura::spec::read [file join $cases $name]
}

# The [[spec]] blocks of a limits file as name -> {min max unit stretch}, read only
# as far as this comparison needs
proc limits {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set rows [dict create]
    set inside 0
    set row {}
    foreach line [concat $lines {{[[end]]}}] {
        if {[regexp {^\s*\[} $line]} {
            if {$inside} {
                if {![dict exists $row name]} {
                    error "$path: a \[\[spec\]\] block has no name"
                }
                dict set rows [dict get $row name] [dict remove $row name]
            }
            set inside [expr {[string trim $line] eq {[[spec]]}}]
            set row {}
            continue
        }
        if {$inside && [regexp {^\s*(name|min|max|unit|stretch)\s*=\s*(.*?)\s*$} $line -> field value]} {
            dict set row $field [string trim $value \"]
        }
    }
    if {[dict size $rows] == 0} {
        error "$path: no \[\[spec\]\] rows"
    }
    return $rows
}

# Where a spec and the limits differ, one line each; the filter's biquad rows are skipped
proc disagreements {spec rows} {
    set found {}
    dict for {name limit} $rows {
        if {[string match biquad_* $name]} {
            continue
        }
        if {![dict exists $spec $name]} {
            lappend found "$name is not in the spec"
            continue
        }
        set row [dict get $spec $name]
        foreach field {min max} {
            if {[dict exists $limit $field] != [dict exists $row $field]} {
                lappend found "$name $field is given in one file only"
            } elseif {[dict exists $limit $field] && [dict get $limit $field] != [dict get $row $field]} {
                lappend found "$name $field is [dict get $row $field], the limits say [dict get $limit $field]"
            }
        }
        if {[dict get $limit unit] ne [dict get $row unit]} {
            lappend found "$name unit is [dict get $row unit], the limits say [dict get $limit unit]"
        }
        set stretch [expr {[dict exists $limit stretch] && [dict get $limit stretch] eq "true"}]
        if {$stretch != [dict exists $row stretch]} {
            lappend found "$name is a stretch row in one file only"
        }
    }
    foreach name [dict keys $spec] {
        if {$name ne "conditions" && ![dict exists $rows $name]} {
            lappend found "$name is not in the limits"
        }
    }
    return $found
}

# committed spec
test spec-committed-reads {the committed spec reads with every row and the conditions} -body {
    lsort [dict keys [laura::spec::read $committed]]
} -result {conditions gm_center hd3_0p8_stretch linear_range linear_range_stretch output_cm power_down_stretch supply_current thd_0p5 wake_up}

test spec-committed-by-hand {the committed spec says first that it is written by hand} -body {
    set channel [open $committed r]
    set first [gets $channel]
    close $channel
    string match {# *written by hand*} $first
} -result 1

test spec-committed-conditions {the conditions of the committed spec} -body {
    set result {}
    dict for {name condition} [dict get [laura::spec::read $committed] conditions] {
        lappend result $name [dict get $condition value] [dict get $condition unit]
    }
    set result
} -result {vdd 1.8 V vin_cm 0.9 V vout_cm 0.9 V load_cap 1.2 pF iref 5 uA frequency 10 MHz}

test spec-committed-centre {the Gm centre and the supply row's VDD} -body {
    set spec [laura::spec::read $committed]
    list [dict get $spec gm_center centre] [dict get $spec supply_current at]
} -result {74 {vdd 1.8}}

# agreement with the locked limits
test spec-limits-rows {the locked limits hold the nine cell rows and six biquad rows} -body {
    set names [dict keys [limits $locked]]
    list [llength [lsearch -all -inline -not $names biquad_*]] [llength [lsearch -all -inline $names biquad_*]]
} -result {9 6}

test spec-limits-agree {every row of the spec agrees with the locked limits} -body {
    disagreements [laura::spec::read $committed] [limits $locked]
} -result {}

test spec-limits-differ {a min moved by 0.1 V is found} -body {
    disagreements [case spec_min_at_max.spec] [limits $locked]
} -result {{output_cm min is 0.95, the limits say 0.85}}

test spec-limits-no-name {a limits block without a name stops the comparison} -body {
    limits [file join $cases limits_no_name.toml]
} -returnCodes error -match glob -result {*limits_no_name.toml: a \[\[spec\]\] block has no name}

test spec-limits-no-rows {limits without rows stop the comparison} -body {
    limits [file join $cases limits_no_rows.toml]
} -returnCodes error -match glob -result {*limits_no_rows.toml: no \[\[spec\]\] rows}

# laura check
test laura-check {laura check prints every row and condition} -body {
    lassign [laura check $committed] status output
    set names {}
    foreach line [split [string trimright $output \n] \n] {
        lappend names [lindex $line 0]
    }
    list $status $names
} -result {0 {gm_center linear_range thd_0p5 supply_current output_cm wake_up linear_range_stretch hd3_0p8_stretch power_down_stretch vdd vin_cm vout_cm load_cap iref frequency}}

test laura-check-lines {laura check writes limits, units and conditions in aligned columns} -body {
    lassign [laura check $committed] status output
    lmap line [split [string trimright $output \n] \n] {
        if {[lindex $line 0] ni {gm_center linear_range thd_0p5 supply_current power_down_stretch load_cap}} {
            continue
        }
        set line
    }
} -result {{gm_center             60 .. 90 uA/V, centre 74} {linear_range          at least 0.5 Vpp} {thd_0p5               at most -50 dB} {supply_current        at most 180 uA, at vdd 1.8 V} {power_down_stretch    at most 100 nA, stretch} {load_cap              1.2 pF}}

test laura-check-bad {a bad spec stops laura check with the reader's message} -body {
    lassign [laura check [file join $cases spec_unit_us.spec]] status output
    list $status [string match {laura check: spec *spec_unit_us.spec: gm_center: unit is uS, not uA/V} [string trim $output]]
} -result {1 1}

test laura-check-no-spec {laura check without a spec file prints the usage} -body {
    lassign [laura check] status output
    list $status [lrange [split $output \n] 0 1]
} -result {2 {{laura: check needs a spec file} {usage: laura netlist ?-o DIR? ?SIZES? | laura layout ?SIZES? | laura benches ?-o DIR? ?SIZES? | laura gds | laura check SPEC | laura report ?-j JOBS?}}}

# file and dict errors
test spec-missing-file {a missing spec file is named} -body {
    case spec_no_such_file.spec
} -returnCodes error -match glob -result {spec */spec_no_such_file.spec: file not found}

test spec-unclosed {an unclosed brace is named with its key and line} -body {
    case spec_unclosed.spec
} -returnCodes error -match glob -result {spec *spec_unclosed.spec: thd_0p5: the brace or quote opened on line 7 is never closed}

test spec-extra-brace {a stray closing brace is named with its key} -body {
    case spec_extra_brace.spec
} -returnCodes error -match glob -result {spec *spec_extra_brace.spec: thd_0p5: unreadable (line 7: *)}

test spec-no-value {a key without a value is named} -body {
    case spec_no_value.spec
} -returnCodes error -match glob -result {spec *spec_no_value.spec: wake_up: no value (line 10)}

test spec-two-values {a key with two values is named} -body {
    case spec_two_values.spec
} -returnCodes error -match glob -result {spec *spec_two_values.spec: wake_up: must be followed by exactly one value, not 2 (line 10)}

test spec-odd-row {a row with an odd number of words is named} -body {
    case spec_odd_row.spec
} -returnCodes error -match glob -result {spec *spec_odd_row.spec: output_cm: not a dict of min, max, unit}

test spec-twice {a row given twice is named} -body {
    case spec_twice.spec
} -returnCodes error -match glob -result {spec *spec_twice.spec: gm_center: given twice}

# missing and extra entries
test spec-missing-row {a missing row is named} -body {
    case spec_missing_row.spec
} -returnCodes error -match glob -result {spec *spec_missing_row.spec: wake_up: missing}

test spec-missing-conditions {a spec without conditions is refused} -body {
    case spec_missing_conditions.spec
} -returnCodes error -match glob -result {spec *spec_missing_conditions.spec: conditions: missing}

test spec-missing-condition {a missing condition is named} -body {
    case spec_missing_condition.spec
} -returnCodes error -match glob -result {spec *spec_missing_condition.spec: conditions iref: missing}

test spec-missing-field {a row without one of its fields is named} -body {
    case spec_missing_field.spec
} -returnCodes error -match glob -result {spec *spec_missing_field.spec: gm_center: field centre is missing}

test spec-extra-field {an unknown field in a row is named} -body {
    case spec_extra_field.spec
} -returnCodes error -match glob -result {spec *spec_extra_field.spec: gm_center: unknown field typ}

test spec-condition-field {an unknown field in a condition is named} -body {
    case spec_condition_field.spec
} -returnCodes error -match glob -result {spec *spec_condition_field.spec: conditions vdd: unknown field tolerance}

test spec-unknown-key {an unknown row is named} -body {
    case spec_unknown_key.spec
} -returnCodes error -match glob -result {spec *spec_unknown_key.spec: offset: unknown key}

test spec-unknown-condition {an unknown condition is named} -body {
    case spec_unknown_condition.spec
} -returnCodes error -match glob -result {spec *spec_unknown_condition.spec: conditions temp: unknown condition}

test spec-unknown-at {a row judged at an unknown condition is named} -body {
    case spec_unknown_at.spec
} -returnCodes error -match glob -result {spec *spec_unknown_at.spec: supply_current: at names unknown condition temp}

# numbers
test spec-hex {a hex max is refused rather than read as 90} -body {
    case spec_hex.spec
} -returnCodes error -match glob -result {spec *spec_hex.spec: gm_center: max "0x5A" is not a plain decimal number}

test spec-octal {a max of 0100 is refused rather than read as octal 64} -body {
    case spec_octal.spec
} -returnCodes error -match glob -result {spec *spec_octal.spec: power_down_stretch: max "0100" is not a plain decimal number}

test spec-empty-value {an empty max is refused} -body {
    case spec_empty_value.spec
} -returnCodes error -match glob -result {spec *spec_empty_value.spec: thd_0p5: max "" is not a plain decimal number}

test spec-nan {a min of nan is refused} -body {
    case spec_nan.spec
} -returnCodes error -match glob -result {spec *spec_nan.spec: linear_range: min "nan" is not a plain decimal number}

test spec-inf {a max of -inf is refused} -body {
    case spec_inf.spec
} -returnCodes error -match glob -result {spec *spec_inf.spec: hd3_0p8_stretch: max "-inf" is not a plain decimal number}

test spec-garbled-exponent {a frequency of 1e is refused} -body {
    case spec_garbled_exponent.spec
} -returnCodes error -match glob -result {spec *spec_garbled_exponent.spec: conditions frequency: value "1e" is not a plain decimal number}

test spec-exponent {a max in exponent form is refused} -body {
    case spec_exponent.spec
} -returnCodes error -match glob -result {spec *spec_exponent.spec: supply_current: max "1.8e2" is not a plain decimal number}

test spec-garbled-at {a supply row judged at vdd 1.8V is refused} -body {
    case spec_garbled_at.spec
} -returnCodes error -match glob -result {spec *spec_garbled_at.spec: supply_current: at vdd "1.8V" is not a plain decimal number}

test spec-stretch-word {a stretch row must say stretch 1} -body {
    case spec_stretch_word.spec
} -returnCodes error -match glob -result {spec *spec_stretch_word.spec: power_down_stretch: stretch "yes" is not 1}

test spec-zero-load {a load of 0 pF is refused} -body {
    case spec_zero_load.spec
} -returnCodes error -match glob -result {spec *spec_zero_load.spec: conditions load_cap: value 0 is not above 0}

# units
test spec-unit-us {Gm in uS is refused, naming both units} -body {
    case spec_unit_us.spec
} -returnCodes error -match glob -result {spec *spec_unit_us.spec: gm_center: unit is uS, not uA/V}

test spec-unit-av {Gm in A/V is refused, naming both units} -body {
    case spec_unit_av.spec
} -returnCodes error -match glob -result {spec *spec_unit_av.spec: gm_center: unit is A/V, not uA/V}

test spec-unit-load-cap {a load in F is refused, naming both units} -body {
    case spec_unit_load_cap.spec
} -returnCodes error -match glob -result {spec *spec_unit_load_cap.spec: conditions load_cap: unit is F, not pF}

# limits against each other, on both sides of each edge
test spec-min-above-max {an output common mode min 1 mV above its max is refused} -body {
    case spec_min_above_max.spec
} -returnCodes error -match glob -result {spec *spec_min_above_max.spec: output_cm: min 0.951 is above max 0.95}

test spec-min-at-max {a min equal to its max is let through} -body {
    dict get [case spec_min_at_max.spec] output_cm
} -result {min 0.95 max 0.95 unit V}

test spec-centre-past-max {a Gm centre 0.01 uA/V above the max is refused} -body {
    case spec_centre_past_max.spec
} -returnCodes error -match glob -result {spec *spec_centre_past_max.spec: gm_center: centre 90.01 is outside 60 .. 90}

test spec-centre-at-max {a Gm centre on the max is let through} -body {
    dict get [case spec_centre_at_max.spec] gm_center centre
} -result 90

test spec-centre-below-min {a Gm centre 0.01 uA/V below the min is refused} -body {
    case spec_centre_below_min.spec
} -returnCodes error -match glob -result {spec *spec_centre_below_min.spec: gm_center: centre 59.99 is outside 60 .. 90}

cleanupTests
