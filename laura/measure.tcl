# dc bench post-processing
namespace eval laura::measure {
    variable tail_columns {itail1 itail2 itail3 itail4 itail5 itail6}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc laura::measure::read_table {path} {
    variable number_pattern
    if {![file isfile $path]} {
        error "dc table $path: file not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set names {}
    set table [dict create]
    set lineno 0
    foreach line $lines {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # header
        if {[llength $names] == 0} {
            foreach name $fields {
                if {[regexp $number_pattern $name]} {
                    error "dc table $path: line $lineno is not a header of vector names"
                }
                if {[dict exists $table $name]} {
                    error "dc table $path: column $name appears twice"
                }
                dict set table $name {}
            }
            set names $fields
            continue
        }

        # data row
        if {[llength $fields] != [llength $names]} {
            error "dc table $path: line $lineno has [llength $fields] fields, header has [llength $names]"
        }
        foreach name $names value $fields {
            if {![regexp $number_pattern $value]} {
                error "dc table $path: line $lineno, column $name: \"$value\" is not a number"
            }
            set number [expr {double($value)}]
            if {abs($number) == Inf} {
                error "dc table $path: line $lineno, column $name: \"$value\" overflows"
            }
            dict lappend table $name $number
        }
    }

    if {[llength $names] == 0} {
        error "dc table $path: file is empty"
    }
    if {[llength [dict get $table [lindex $names 0]]] == 0} {
        error "dc table $path: no data rows"
    }
    return $table
}

proc laura::measure::check_sweep {vid args} {
    set count [llength $vid]
    if {$count < 5} {
        error "dc sweep has $count points, at least 5 are needed"
    }
    foreach column $args {
        if {[llength $column] != $count} {
            error "dc sweep has $count points but a column has [llength $column]"
        }
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $vid $i] <= [lindex $vid $i-1]} {
            error "dc sweep is not increasing at point $i (Vid = [lindex $vid $i])"
        }
    }
    if {!([lindex $vid 0] < 0.0 && [lindex $vid end] > 0.0)} {
        error "dc sweep [lindex $vid 0] .. [lindex $vid end] V does not contain Vid = 0 inside"
    }
}

proc laura::measure::value_at_zero {vid values} {
    for {set i 1} {$i < [llength $vid]} {incr i} {
        set v1 [lindex $vid $i]
        if {$v1 >= 0.0} {
            set v0 [lindex $vid $i-1]
            set y0 [lindex $values $i-1]
            set y1 [lindex $values $i]
            return [expr {$y0 + ($y1 - $y0) * (0.0 - $v0) / ($v1 - $v0)}]
        }
    }
    error "dc sweep does not reach Vid = 0"
}

proc laura::measure::gm_curve {vid iout} {
    check_sweep $vid $iout
    set last [expr {[llength $vid] - 1}]
    set gm {}
    for {set i 0} {$i <= $last} {incr i} {
        set lo [expr {$i == 0 ? 0 : $i - 1}]
        set hi [expr {$i == $last ? $last : $i + 1}]
        lappend gm [expr {double([lindex $iout $hi] - [lindex $iout $lo])
                          / ([lindex $vid $hi] - [lindex $vid $lo])}]
    }
    return $gm
}

proc laura::measure::gm_center {vid gm} {
    check_sweep $vid $gm
    return [value_at_zero $vid $gm]
}

# Walks from Vid = 0 towards one end (step +1 or -1) and returns |Vid| where
# |Gm/Gm(0) - 1| first exceeds tol.
proc laura::measure::band_edge {vid gm g0 tol step} {
    set count [llength $vid]
    set i [expr {$step > 0 ? 0 : $count - 1}]
    while {$step * [lindex $vid $i] <= 0.0} {
        incr i $step
    }

    set x0 0.0
    set d0 0.0
    for {} {$i >= 0 && $i < $count} {incr i $step} {
        set x1 [expr {abs([lindex $vid $i])}]
        set d1 [expr {abs([lindex $gm $i] / $g0 - 1.0)}]
        if {$d1 > $tol} {
            return [expr {$x0 + ($x1 - $x0) * ($tol - $d0) / ($d1 - $d0)}]
        }
        set x0 $x1
        set d0 $d1
    }

    # Still in band at the sweep end, so the end is reported. The true edge
    # lies further out and the figure is a lower bound.
    return $x0
}

proc laura::measure::range_vpp {vid gm {tol 0.05}} {
    set g0 [gm_center $vid $gm]
    if {!($g0 > 0.0)} {
        error "Gm at Vid = 0 is $g0 A/V, a positive value is needed"
    }
    set below [band_edge $vid $gm $g0 $tol -1]
    set above [band_edge $vid $gm $g0 $tol 1]
    return [expr {2.0 * min($below, $above)}]
}

proc laura::measure::tail_dI_pct {vid tails {span 0.4}} {
    if {[llength $tails] == 0} {
        error "no tail current columns given"
    }
    check_sweep $vid {*}$tails
    if {[lindex $vid 0] > -$span || [lindex $vid end] < $span} {
        error "dc sweep [lindex $vid 0] .. [lindex $vid end] V does not cover |Vid| <= $span V"
    }

    # Allow for the last digit of the sweep value at the span edge.
    set limit [expr {$span * (1.0 + 1e-9)}]
    set worst 0.0
    set index 0
    foreach tail $tails {
        incr index
        set i0 [value_at_zero $vid $tail]
        if {$i0 == 0.0} {
            error "tail current $index is zero at Vid = 0"
        }
        foreach v $vid current $tail {
            if {abs($v) <= $limit} {
                set worst [expr {max($worst, abs($current - $i0) / abs($i0) * 100.0)}]
            }
        }
    }
    return $worst
}

proc laura::measure::figures {path} {
    variable tail_columns
    set table [read_table $path]
    foreach name [list iout {*}$tail_columns] {
        if {![dict exists $table $name]} {
            error "dc table $path: missing column $name"
        }
    }

    set vid [dict get $table [lindex [dict keys $table] 0]]
    set gm [gm_curve $vid [dict get $table iout]]
    set tails {}
    foreach name $tail_columns {
        lappend tails [dict get $table $name]
    }
    return [dict create \
        gm_center_uS [expr {[gm_center $vid $gm] * 1e6}] \
        range_vpp [range_vpp $vid $gm] \
        tail_dI_pct [tail_dI_pct $vid $tails]]
}

proc laura::measure::dcpost {{channel stdout}} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set figures [figures [file join $::env(SIGNOFF_DIR) dc_sweep.txt]]
    dict for {name value} $figures {
        puts $channel [format "%s = %.6g" $name $value]
    }
}
