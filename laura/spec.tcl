# Specification dict of gm_cell: reading and checking
namespace eval laura::spec {
    # Rows, with the fields each gives beside its unit, and the one unit it accepts
    variable rows {
        gm_center            {fields {min max centre} unit uA/V}
        linear_range         {fields {min}            unit Vpp}
        thd_0p5              {fields {max}            unit dB}
        supply_current       {fields {max at}         unit uA}
        output_cm            {fields {min max}        unit V}
        wake_up              {fields {max}            unit us}
        linear_range_stretch {fields {min stretch}    unit Vpp}
        hd3_0p8_stretch      {fields {max stretch}    unit dB}
        power_down_stretch   {fields {max stretch}    unit nA}
    }

    # Conditions and their units
    variable conditions {
        vdd       V
        vin_cm    V
        vout_cm   V
        load_cap  pF
        iref      uA
        frequency MHz
    }
}

proc laura::spec::fail {path key problem} {
    return -code error -errorcode {LAURA SPEC} "spec $path: $key: $problem"
}

proc laura::spec::read {path} {
    if {![file isfile $path]} {
        return -code error -errorcode {LAURA SPEC} "spec $path: file not found"
    }
    if {[catch {open $path r} channel]} {
        return -code error -errorcode {LAURA SPEC} "spec $path: cannot be opened ($channel)"
    }
    set text [::read $channel]
    close $channel

    # Entries, each a key and one value
    set spec [dict create]
    foreach item [laura::sizes::entries $text] {
        lassign $item first key entry complete
        if {!$complete} {
            fail $path $key "the brace or quote opened on line $first is never closed"
        }
        if {[catch {llength $entry} count]} {
            fail $path $key "unreadable (line $first: $count)"
        }
        if {$count == 1} {
            fail $path $key "no value (line $first)"
        }
        if {$count != 2} {
            fail $path $key "must be followed by exactly one value, not [expr {$count - 1}] (line $first)"
        }
        set key [lindex $entry 0]
        if {[dict exists $spec $key]} {
            fail $path $key "given twice"
        }
        dict set spec $key [lindex $entry 1]
    }

    check $spec $path
    return $spec
}

# Tcl's expr reads 010 as octal 8 and 0x10 as hex, so only plain decimals are let through
proc laura::spec::decimal {value} {
    regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?$} $value
}

proc laura::spec::number {path key field value} {
    if {![decimal $value]} {
        fail $path $key "$field \"$value\" is not a plain decimal number"
    }
}

# A field dict with exactly the wanted fields, each once
proc laura::spec::fields {path key value wanted} {
    if {[catch {llength $value} count] || $count % 2 != 0} {
        fail $path $key "not a dict of [join $wanted {, }]"
    }
    set seen {}
    foreach {field -} $value {
        if {$field in $seen} {
            fail $path $key "field $field given twice"
        }
        if {$field ni $wanted} {
            fail $path $key "unknown field $field"
        }
        lappend seen $field
    }
    foreach field $wanted {
        if {$field ni $seen} {
            fail $path $key "field $field is missing"
        }
    }
}

proc laura::spec::row {path name row fields unit} {
    variable conditions

    fields $path $name $row [concat $fields unit]
    set given [dict get $row unit]
    if {$given ne $unit} {
        fail $path $name "unit is $given, not $unit"
    }
    foreach field {min max centre} {
        if {[dict exists $row $field]} {
            number $path $name $field [dict get $row $field]
        }
    }
    if {[dict exists $row stretch] && [dict get $row stretch] ne "1"} {
        fail $path $name "stretch \"[dict get $row stretch]\" is not 1"
    }

    # Conditions the row is judged at, each in the unit of that condition
    if {[dict exists $row at]} {
        set at [dict get $row at]
        if {[catch {llength $at} count] || $count % 2 != 0 || $count == 0} {
            fail $path $name "at \"$at\" is not a dict of conditions and values"
        }
        foreach {condition value} $at {
            if {![dict exists $conditions $condition]} {
                fail $path $name "at names unknown condition $condition"
            }
            number $path $name "at $condition" $value
        }
    }

    if {[dict exists $row min] && [dict exists $row max]} {
        set min [dict get $row min]
        set max [dict get $row max]
        if {$min > $max} {
            fail $path $name "min $min is above max $max"
        }
        if {[dict exists $row centre]} {
            set centre [dict get $row centre]
            if {$centre < $min || $centre > $max} {
                fail $path $name "centre $centre is outside $min .. $max"
            }
        }
    }
}

proc laura::spec::check {spec path} {
    variable rows
    variable conditions

    # A misspelt row is named as unknown before the row it was meant to be is missed
    foreach key [dict keys $spec] {
        if {$key ni [concat [dict keys $rows] conditions]} {
            fail $path $key "unknown key"
        }
    }

    dict for {name form} $rows {
        if {![dict exists $spec $name]} {
            fail $path $name "missing"
        }
        row $path $name [dict get $spec $name] [dict get $form fields] [dict get $form unit]
    }

    if {![dict exists $spec conditions]} {
        fail $path conditions "missing"
    }
    set given [dict get $spec conditions]
    if {[catch {llength $given} count] || $count % 2 != 0} {
        fail $path conditions "not a dict of conditions"
    }
    set seen {}
    foreach {name -} $given {
        if {$name in $seen} {
            fail $path "conditions $name" "given twice"
        }
        if {![dict exists $conditions $name]} {
            fail $path "conditions $name" "unknown condition"
        }
        lappend seen $name
    }
    dict for {name unit} $conditions {
        set key "conditions $name"
        if {![dict exists $given $name]} {
            fail $path $key "missing"
        }
        set condition [dict get $given $name]
        fields $path $key $condition {value unit}
        if {[dict get $condition unit] ne $unit} {
            fail $path $key "unit is [dict get $condition unit], not $unit"
        }
        set value [dict get $condition value]
        number $path $key value $value
        if {$value <= 0} {
            fail $path $key "value $value is not above 0"
        }
    }
    return $spec
}

# Aligned lines of a checked spec, one a row and one a condition
proc laura::spec::lines {spec} {
    variable rows
    variable conditions

    set width 0
    foreach name [concat [dict keys $rows] [dict keys $conditions]] {
        set width [expr {max($width, [string length $name])}]
    }
    set result {}
    foreach name [dict keys $rows] {
        set row [dict get $spec $name]
        set unit [dict get $row unit]
        if {[dict exists $row min] && [dict exists $row max]} {
            set text "[dict get $row min] .. [dict get $row max] $unit"
        } elseif {[dict exists $row min]} {
            set text "at least [dict get $row min] $unit"
        } else {
            set text "at most [dict get $row max] $unit"
        }
        if {[dict exists $row centre]} {
            append text ", centre [dict get $row centre]"
        }
        if {[dict exists $row at]} {
            foreach {condition value} [dict get $row at] {
                append text ", at $condition $value [dict get $conditions $condition]"
            }
        }
        if {[dict exists $row stretch]} {
            append text ", stretch"
        }
        lappend result [format "%-*s  %s" $width $name $text]
    }
    dict for {name unit} $conditions {
        set condition [dict get $spec conditions $name]
        lappend result [format "%-*s  %s %s" $width $name [dict get $condition value] $unit]
    }
    return $result
}
