# Size dict of gm_cell: reading and checking
namespace eval laura::sizes {
    # Every device group of the cell, with the fields each must give
    variable groups {
        input centre replica input_dummy centre_dummy
        tail_a tail_c vbn_diode replica_sink cmfb_tail cmfb_input
        degen_a degen_c vc_diode shift_res
        dac_unit dac_switch steer iref_dummy pulldown inverter_n inverter_p
        boost_cap boost_charge_reset
        pmos_diode pmos_vbn pmos_vc pmos_shift cmfb_diode load
        pullup boost boost_charge
    }
    variable device_fields {w l nf}
    variable scalars {iref_uA load_cap_pF}
    variable mim_fields {w l}
}

proc laura::sizes::read {path} {
    if {![file isfile $path]} {
        error "sizes file $path not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Comment lines are dropped first so that a dict can follow them
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} {
            continue
        }
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "sizes file $path is not a Tcl dict (key value pairs)"
    }
    check $body $path
    return $body
}

proc laura::sizes::number {value} {
    return [expr {[string is double -strict $value] && $value > 0 && $value < 1e6}]
}

proc laura::sizes::check {sizes {source sizes}} {
    variable groups
    variable device_fields
    variable scalars
    variable mim_fields

    foreach key $scalars {
        if {![dict exists $sizes $key]} {
            error "$source: key $key is missing"
        }
        if {![number [dict get $sizes $key]]} {
            error "$source: $key = \"[dict get $sizes $key]\" is not a positive number"
        }
    }

    foreach group $groups {
        if {![dict exists $sizes $group]} {
            error "$source: device group $group is missing"
        }
        set entry [dict get $sizes $group]
        if {[catch {dict size $entry}]} {
            error "$source: $group is not a dict of w, l and nf"
        }
        foreach field $device_fields {
            if {![dict exists $entry $field]} {
                error "$source: $group has no $field"
            }
            if {![number [dict get $entry $field]]} {
                error "$source: $group $field = \"[dict get $entry $field]\" is not a positive number"
            }
        }
        foreach field {nf units series} {
            if {![dict exists $entry $field]} {
                continue
            }
            set count [dict get $entry $field]
            if {![string is integer -strict $count] || $count < 1} {
                error "$source: $group $field = \"$count\" is not a whole number of at least 1"
            }
        }
        foreach field [dict keys $entry] {
            if {$field ni {w l nf units series}} {
                error "$source: $group has an unknown field $field"
            }
        }
        if {[dict get $entry l] < 0.15 || [dict get $entry w] < 0.42} {
            error "$source: $group is below the minimum device of 0.42/0.15 um"
        }
    }

    if {![dict exists $sizes load_mim]} {
        error "$source: device group load_mim is missing"
    }
    foreach field $mim_fields {
        if {![dict exists $sizes load_mim $field] || ![number [dict get $sizes load_mim $field]]} {
            error "$source: load_mim $field is missing or not a positive number"
        }
    }

    # The drawn loads must give the load the sizes state, within 1 %
    set drawn [laura::circuit::mim_pF [dict get $sizes load_mim w] [dict get $sizes load_mim l]]
    set stated [dict get $sizes load_cap_pF]
    if {abs($drawn / $stated - 1) > 0.01} {
        error [format "%s: load_mim gives %.4g pF, not the load_cap_pF of %s" $source $drawn $stated]
    }

    foreach key [dict keys $sizes] {
        if {$key ni [concat $groups $scalars load_mim]} {
            error "$source: unknown key $key"
        }
    }
    return $sizes
}
