# dc bench post-processing
namespace eval laura::measure {
    variable tail_columns {itail1 itail2 itail3 itail4 itail5 itail6}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Lines of a text file, or an error that names it
proc laura::measure::read_lines {path label} {
    if {![file isfile $path]} {
        error "$label $path: file not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc laura::measure::read_table {path {label "dc table"}} {
    variable number_pattern
    set lines [laura::measure::read_lines $path $label]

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
                    error "$label $path: line $lineno is not a header of vector names"
                }
                if {[dict exists $table $name]} {
                    error "$label $path: column $name appears twice"
                }
                dict set table $name {}
            }
            set names $fields
            continue
        }

        # data row
        if {[llength $fields] != [llength $names]} {
            error "$label $path: line $lineno has [llength $fields] fields, header has [llength $names]"
        }
        foreach name $names value $fields {
            if {![regexp $number_pattern $value]} {
                error "$label $path: line $lineno, column $name: \"$value\" is not a number"
            }
            set number [expr {double($value)}]
            if {abs($number) == Inf} {
                error "$label $path: line $lineno, column $name: \"$value\" overflows"
            }
            dict lappend table $name $number
        }
    }

    if {[llength $names] == 0} {
        error "$label $path: file is empty"
    }
    if {[llength [dict get $table [lindex $names 0]]] == 0} {
        error "$label $path: no data rows"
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

# Slope at x of a least-squares cubic through iout over Vid = x +- halfwidth.
# With 0.2 nA rms of solver noise on iout, +-30 mV keeps the range of a cubic
# test curve within 0.2 % over 20 draws, where +-20 mV let it spread 0.6 %.
# The window is widened to reach the third point on each side (or the sweep
# end), so a coarse sweep of 50 mV steps still holds enough points for a
# cubic. Near a sweep end the window is cut off at the end.
proc laura::measure::slope_at {vid iout x {halfwidth 0.03}} {
    set last [expr {[llength $vid] - 1}]

    # window half-width
    set below [lsearch -bisect -real $vid $x]
    set left [expr {$below >= 0 && [lindex $vid $below] == $x ? $below - 1 : $below}]
    set right [expr {$below + 1}]
    set h [expr {double($halfwidth)}]
    if {$left >= 0} {
        set h [expr {max($h, $x - [lindex $vid [expr {max(0, $left - 2)}]])}]
    }
    if {$right <= $last} {
        set h [expr {max($h, [lindex $vid [expr {min($last, $right + 2)}]] - $x)}]
    }

    # The slack keeps a point that sits exactly on the window edge in the
    # window, whichever way its sweep value was rounded.
    set reach [expr {$h * (1.0 + 1e-9)}]
    set first [expr {[lsearch -bisect -real $vid [expr {$x - $reach}]] + 1}]
    set final [lsearch -bisect -real $vid [expr {$x + $reach}]]

    # normal equations in u = (Vid - x) / h
    set moments {0.0 0.0 0.0 0.0 0.0 0.0 0.0}
    set targets {0.0 0.0 0.0 0.0}
    set distinct 0
    for {set i $first} {$i <= $final} {incr i} {
        set v [lindex $vid $i]
        if {$i == $first || $v != [lindex $vid $i-1]} {
            incr distinct
        }
        set u [expr {double($v - $x) / $h}]
        set y [lindex $iout $i]
        set power 1.0
        for {set k 0} {$k <= 6} {incr k} {
            lset moments $k [expr {[lindex $moments $k] + $power}]
            if {$k <= 3} {
                lset targets $k [expr {[lindex $targets $k] + $y * $power}]
            }
            set power [expr {$power * $u}]
        }
    }
    if {$distinct < 4} {
        error "Gm fit at Vid = [format %.4g $x] V has $distinct distinct points within\
               +-[format %.4g $h] V, a cubic needs 4"
    }

    set matrix {}
    for {set j 0} {$j <= 3} {incr j} {
        lappend matrix [list {*}[lrange $moments $j $j+3] [lindex $targets $j]]
    }
    set coefficients [solve $matrix]
    return [expr {[lindex $coefficients 1] / $h}]
}

# Gaussian elimination with partial pivoting on an augmented matrix
proc laura::measure::solve {matrix} {
    set size [llength $matrix]
    set scale [expr {abs([lindex $matrix 0 0])}]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {!(abs([lindex $matrix $pivot $column]) > 1e-12 * $scale)} {
            error "Gm fit is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap

        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }

    # back substitution
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

proc laura::measure::gm_curve {vid iout} {
    check_sweep $vid $iout
    lmap x $vid {slope_at $vid $iout $x}
}

proc laura::measure::gm_center {vid iout} {
    check_sweep $vid $iout
    return [slope_at $vid $iout 0.0]
}

# Input-referred offset: the Vid that nulls Iout, from Iout(0) and Gm(0)
proc laura::measure::offset {vid iout} {
    set gm [gm_center $vid $iout]
    if {!($gm > 0)} {
        error "Gm(0) is $gm, so the offset is undefined"
    }
    return [expr {-[value_at_zero $vid $iout] / $gm}]
}

# Walks from Vid = 0 towards one end (step +1 or -1) and returns |Vid| where
# |Gm/Gm(0) - 1| first exceeds tol, and 1 if the walk reached the end in band.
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
            return [list [expr {$x0 + ($x1 - $x0) * ($tol - $d0) / ($d1 - $d0)}] 0]
        }
        set x0 $x1
        set d0 $d1
    }

    # still in band at the sweep end, so the edge lies further out
    return [list $x0 1]
}

# Range is twice the nearer edge. A side still in band at the sweep end sets
# range_at_end even when the other side sets the range, so that a sweep too
# narrow for the cell is always flagged.
proc laura::measure::linear_range {vid iout {tol 0.05}} {
    set g0 [gm_center $vid $iout]
    if {!($g0 > 0.0)} {
        error "Gm at Vid = 0 is [format %.4g $g0] A/V, a positive value is needed"
    }
    set gm [gm_curve $vid $iout]
    lassign [band_edge $vid $gm $g0 $tol -1] below below_at_end
    lassign [band_edge $vid $gm $g0 $tol 1] above above_at_end
    return [dict create \
        range_vpp [expr {2.0 * min($below, $above)}] \
        range_at_end [expr {$below_at_end || $above_at_end}]]
}

proc laura::measure::range_vpp {vid iout {tol 0.05}} {
    dict get [linear_range $vid $iout $tol] range_vpp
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
    set iout [dict get $table iout]
    set band [linear_range $vid $iout]
    set tails {}
    foreach name $tail_columns {
        lappend tails [dict get $table $name]
    }
    return [dict create \
        gm_center_uS [expr {[gm_center $vid $iout] * 1e6}] \
        offset_mV [expr {[offset $vid $iout] * 1e3}] \
        range_vpp [dict get $band range_vpp] \
        range_at_end [dict get $band range_at_end] \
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
