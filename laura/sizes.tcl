# Size dict of gm_cell: reading and checking
namespace eval laura::sizes {
    # Every device group of the cell, with the fields each must give
    variable groups {
        input centre replica input_dummy centre_dummy
        tail_a tail_c vbn_diode replica_sink cmfb_tail cmfb_input
        degen_a degen_c shift_res
        vr_diode vr_follower bias_sink replica_return ota_input ota_load loop_cap
        buffer_input buffer_sink buffer_shunt buffer_cap
        dac_unit dac_switch steer iref_dummy pulldown inverter_n inverter_p
        boost_cap boost_charge_reset boost_switch_n boost_diode
        pmos_diode pmos_vbn pmos_vc pmos_shift bias_pmos cmfb_diode load
        pullup boost boost_charge boost_pmos replica_switch
    }
    variable device_fields {w l nf}
    variable scalars {iref_uA load_cap_pF reset_code iref_diode dac_fixed}
    variable mim_fields {w l}
}

proc laura::sizes::read {path} {
    if {![file isfile $path]} {
        error "sizes file $path not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Entries, each with the line it starts on
    set sizes [dict create]
    set lines [dict create]
    foreach item [entries $text] {
        lassign $item first name entry complete
        if {!$complete} {
            error "$path line $first: $name has an unclosed brace or quote"
        }
        if {[catch {llength $entry} count]} {
            error "$path line $first: $name has no readable value ($count)"
        }
        if {$count != 2} {
            error "$path line $first: $name must be followed by exactly one value, not [expr {$count - 1}]"
        }
        set key [lindex $entry 0]
        if {[dict exists $lines $key]} {
            error "$path line $first: $key is given twice (first on line [dict get $lines $key])"
        }
        dict set lines $key $first
        dict set sizes $key [lindex $entry 1]
    }

    if {[dict size $sizes] == 0} {
        if {[string trim $text] eq {}} {
            error "sizes file $path is empty"
        }
        error "sizes file $path is empty apart from comments"
    }
    check $sizes $path $lines
    return $sizes
}

# Tcl reads 010 as octal 8 and 0x5 as hex, so a size must be written in plain decimal
proc laura::sizes::decimal {value} {
    regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# What is wrong with a size value, or nothing
proc laura::sizes::problem {value} {
    if {![string is double -strict $value]} {
        return "is not a positive number"
    }
    if {![decimal $value]} {
        return "is not a plain decimal number"
    }
    if {$value <= 0 || $value >= 1e6} {
        return "is not a positive number"
    }
    return {}
}

proc laura::sizes::repeated {entry} {
    set seen {}
    foreach {field value} $entry {
        if {$field in $seen} {
            return $field
        }
        lappend seen $field
    }
    return {}
}

# Error prefix of a key, with its line when read from a file
proc laura::sizes::where {source lines key} {
    if {[dict exists $lines $key]} {
        return "$source line [dict get $lines $key]"
    }
    return $source
}

# One group's field dict, checked: every required field, no unknown or repeated
# field, and whole numbers where a count is meant
proc laura::sizes::entry {sizes group source lines required optional} {
    if {![dict exists $sizes $group]} {
        error "$source: device group $group is missing"
    }
    set at [where $source $lines $group]
    set entry [dict get $sizes $group]
    if {[catch {dict size $entry}]} {
        error "$at: $group is not a dict of [join $required {, }]"
    }
    set field [repeated $entry]
    if {$field ne {}} {
        error "$at: $group gives $field twice"
    }
    foreach field [dict keys $entry] {
        if {$field ni [concat $required $optional]} {
            error "$at: $group has an unknown field $field"
        }
    }
    foreach field $required {
        if {![dict exists $entry $field]} {
            error "$at: $group has no $field"
        }
    }
    dict for {field value} $entry {
        set problem [problem $value]
        if {$problem eq {} && $field in {nf units series} && ![regexp {^[1-9][0-9]*$} $value]} {
            set problem "is not a whole number of at least 1"
        }
        if {$problem ne {}} {
            error "$at: $group $field = \"$value\" $problem"
        }
    }
    return $entry
}

proc laura::sizes::check {sizes {source sizes} {lines {}}} {
    variable groups
    variable device_fields
    variable scalars
    variable mim_fields

    foreach key $scalars {
        if {![dict exists $sizes $key]} {
            error "$source: key $key is missing"
        }
        set value [dict get $sizes $key]
        set problem [problem $value]
        if {$problem ne {}} {
            error "[where $source $lines $key]: $key = \"$value\" $problem"
        }
    }

    set code [dict get $sizes reset_code]
    if {![regexp {^([1-9]|1[0-5])$} $code]} {
        error "[where $source $lines reset_code]: reset_code = \"$code\" is not a whole code from 1 to 15"
    }

    foreach key {iref_diode dac_fixed} {
        if {![regexp {^[1-9][0-9]*$} [dict get $sizes $key]]} {
            error "[where $source $lines $key]: $key = \"[dict get $sizes $key]\" is not a whole number of units"
        }
    }

    foreach group $groups {
        set entry [entry $sizes $group $source $lines $device_fields {units series}]
        if {[dict get $entry l] < 0.15 || [dict get $entry w] < 0.42} {
            error "[where $source $lines $group]: $group is below the minimum device of 0.42/0.15 um"
        }
    }
    set mim [entry $sizes load_mim $source $lines $mim_fields {}]

    # The drawn loads must give the load the sizes state, within 1 %
    set drawn [laura::circuit::mim_pF [dict get $mim w] [dict get $mim l]]
    set stated [dict get $sizes load_cap_pF]
    if {abs($drawn / $stated - 1) > 0.01} {
        error [format "%s: load_mim gives %.4g pF, not the load_cap_pF of %s" \
            [where $source $lines load_mim] $drawn $stated]
    }

    foreach key [dict keys $sizes] {
        if {$key ni [concat $groups $scalars load_mim]} {
            error "[where $source $lines $key]: unknown key $key"
        }
    }
    return $sizes
}

# Key and value entries of a dict file as {first-line name text complete}. Comment
# lines are dropped even inside a braced value, so a value spread over several
# lines can carry notes between its fields. An entry still open at the end of
# the text comes last with complete 0.
proc laura::sizes::entries {text} {
    set result {}
    set entry {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*#} $line]} {
            continue
        }
        if {$entry eq {}} {
            if {[string trim $line] eq {}} {
                continue
            }
            set first $number
            regexp {^\s*(\S+)} $line -> name
        }
        append entry $line \n
        if {[info complete $entry]} {
            lappend result [list $first $name $entry 1]
            set entry {}
        }
    }
    if {$entry ne {}} {
        lappend result [list $first $name $entry 0]
    }
    return $result
}
