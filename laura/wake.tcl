# Wake-up time and Gm of the wake bench
namespace eval laura::wake {
    variable vod_band 0.02
    variable vcm_target 0.9
    variable vcm_band 0.05
    variable settle_band 0.002
    variable rows_needed 10
    variable header_keys {t_en settled vid rload}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# The run list: a header of the bench's settings, then one line per code and
# its table. Returns a dict of the settings and, under runs, {lineno code table}
# for each run.
proc laura::wake::read_runs {path} {
    variable header_keys
    variable number_pattern
    set lines [laura::measure::read_lines $path "run list"]

    set result [dict create]
    set runs {}
    set codes {}
    set lineno 0
    foreach line $lines {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # header
        if {[dict size $result] == 0} {
            if {[lindex $fields 0] ne "wake"} {
                error "run list $path: line $lineno is not the wake header"
            }
            foreach field [lrange $fields 1 end] {
                if {![regexp {^([a-z_]+)=(.*)$} $field -> key value] || $key ni $header_keys} {
                    error "run list $path: line $lineno, \"$field\" is not a setting of the bench"
                }
                if {[dict exists $result $key]} {
                    error "run list $path: line $lineno, $key is given twice"
                }
                if {![regexp $number_pattern $value] || abs(double($value)) == Inf} {
                    error "run list $path: line $lineno, $key \"$value\" is not a number"
                }
                dict set result $key [expr {double($value)}]
            }
            foreach key $header_keys {
                if {![dict exists $result $key]} {
                    error "run list $path: line $lineno, the header has no $key"
                }
            }
            if {!([dict get $result settled] > [dict get $result t_en])} {
                error "run list $path: the settled window starts at [dict get $result settled] s,\
                       not after t_en = [dict get $result t_en] s"
            }
            if {[dict get $result vid] == 0.0 || !([dict get $result rload] > 0.0)} {
                error "run list $path: vid must be nonzero and rload positive"
            }
            continue
        }

        # one run
        if {[llength $fields] != 2} {
            error "run list $path: line $lineno has [llength $fields] fields, a code and a table are expected"
        }
        lassign $fields code table
        if {![regexp {^[0-9]+$} $code] || [scan $code %d] > 15} {
            error "run list $path: line $lineno, code \"$code\" is not an integer 0 to 15"
        }
        set code [scan $code %d]
        if {$code in $codes} {
            error "run list $path: line $lineno, code $code is listed twice"
        }
        if {[file tail $table] ne $table} {
            error "run list $path: line $lineno, table \"$table\" is not a name in the run folder"
        }
        lappend codes $code
        lappend runs [list $lineno $code $table]
    }

    if {[dict size $result] == 0} {
        error "run list $path: file is empty"
    }
    if {[llength $runs] == 0} {
        error "run list $path: no runs listed"
    }
    dict set result runs $runs
    return $result
}

# time, vod and vcm_out of one table, as three lists
proc laura::wake::read_table {path} {
    variable rows_needed
    set table [laura::measure::read_table $path "wake table"]
    set scale [lindex [dict keys $table] 0]
    if {$scale in {vod vcm_out}} {
        error "wake table $path: column $scale comes first, where the time scale belongs"
    }
    foreach column {vod vcm_out} {
        if {![dict exists $table $column]} {
            error "wake table $path: missing column $column"
        }
    }

    set times [dict get $table $scale]
    if {[llength $times] < $rows_needed} {
        error "wake table $path: [llength $times] rows, at least $rows_needed are needed"
    }
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {!([lindex $times $i] > [lindex $times $i-1])} {
            error [format "wake table %s: time does not increase at row %d (%.6g s after %.6g s)" \
                $path [expr {$i + 1}] [lindex $times $i] [lindex $times $i-1]]
        }
    }
    list $times [dict get $table vod] [dict get $table vcm_out]
}

# Moment of the last exit from the band low..high, interpolated on the edge
# that was crossed between the last sample outside and the next one. It is t_en
# if the signal stays in the band and the last time if it never comes back.
# Samples before t_en are ignored, because the cell is asleep there.
proc laura::wake::last_exit {times values low high t_en} {
    set last -1
    for {set i [expr {[llength $times] - 1}]} {$i >= 0 && [lindex $times $i] >= $t_en} {incr i -1} {
        set value [lindex $values $i]
        if {$value < $low || $value > $high} {
            set last $i
            break
        }
    }
    if {$last < 0} {
        return $t_en
    }
    if {$last == [llength $times] - 1} {
        return [lindex $times $last]
    }

    set t0 [lindex $times $last]
    set t1 [lindex $times $last+1]
    set v0 [lindex $values $last]
    set v1 [lindex $values $last+1]
    set edge [expr {$v0 > $high ? $high : $low}]
    expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}
}

# t_wake, the final vod and the mean vcm_out of one run
proc laura::wake::settle {times vod vcm t_en settled} {
    variable vod_band
    variable vcm_target
    variable vcm_band
    variable settle_band
    variable rows_needed

    if {[lindex $times 0] > $t_en} {
        error "the table starts at [lindex $times 0] s, after t_en = $t_en s"
    }

    # settled window
    set first [lsearch -bisect -real $times $settled]
    if {$first < 0 || [lindex $times $first] < $settled} {
        incr first
    }
    set count [expr {[llength $times] - $first}]
    if {$count < $rows_needed} {
        error "the settled window from $settled s holds $count samples, at least $rows_needed are needed"
    }
    set window [lrange $vod $first end]
    set final [expr {[tcl::mathop::+ {*}$window] / $count}]
    set vcm_final [expr {[tcl::mathop::+ {*}[lrange $vcm $first end]] / $count}]
    if {$final == 0.0} {
        error "vod is zero in the settled window"
    }
    foreach time [lrange $times $first end] value $window {
        if {abs($value - $final) > $settle_band * abs($final)} {
            error [format "not settled: vod is %.6g V at %.6g s, %.3g %% from the final %.6g V" \
                $value $time [expr {100.0 * abs($value / $final - 1.0)}] $final]
        }
    }

    # last exits from both bands
    set vod_low [expr {min($final * (1.0 - $vod_band), $final * (1.0 + $vod_band))}]
    set vod_high [expr {max($final * (1.0 - $vod_band), $final * (1.0 + $vod_band))}]
    set vod_exit [last_exit $times $vod $vod_low $vod_high $t_en]
    set vcm_exit [last_exit $times $vcm [expr {$vcm_target - $vcm_band}] \
        [expr {$vcm_target + $vcm_band}] $t_en]
    foreach {name exit} [list vod $vod_exit vcm_out $vcm_exit] {
        if {$exit >= $settled} {
            error [format "%s is outside its band until %.6g s, inside the settled window from %.6g s" \
                $name $exit $settled]
        }
    }

    dict create t_wake [expr {max($vod_exit, $vcm_exit) - $t_en}] vod_final $final vcm_final $vcm_final
}

# Figures of a run folder. The worst code is the lowest of those with the
# largest t_wake.
proc laura::wake::figures {directory} {
    set list [file join $directory wake_runs.txt]
    set setting [read_runs $list]
    set results [dict create]
    foreach run [dict get $setting runs] {
        lassign $run lineno code name
        set path [file join $directory $name]
        if {[catch {
            lassign [read_table $path] times vod vcm
            if {[catch {settle $times $vod $vcm [dict get $setting t_en] [dict get $setting settled]} result]} {
                error "wake table $path: $result"
            }
            dict set results $code $result
        } message]} {
            error "$list line $lineno: $message"
        }
    }

    set codes [lsort -integer [dict keys $results]]
    set worst [lindex $codes 0]
    foreach code $codes {
        if {[dict get $results $code t_wake] > [dict get $results $worst t_wake]} {
            set worst $code
        }
    }

    # The load across the outputs carries half of I(OUTP) - I(OUTN), hence the
    # factor 2. Gm is left as read, without a correction for rout.
    set figures [dict create \
        t_wake_us [expr {[dict get $results $worst t_wake] * 1e6}] \
        t_wake_code $worst]
    foreach code $codes {
        set result [dict get $results $code]
        dict set figures t_wake_c${code}_us [expr {[dict get $result t_wake] * 1e6}]
        dict set figures gm_wake_c${code}_uS [expr {2.0 * [dict get $result vod_final] \
            / ([dict get $setting rload] * [dict get $setting vid]) * 1e6}]
        dict set figures vcm_wake_c${code}_V [dict get $result vcm_final]
    }
    return $figures
}

# Every run is worked out before anything is printed, so that a failed table
# leaves no figure behind.
proc laura::wake::post {{channel stdout}} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set figures [figures $::env(SIGNOFF_DIR)]
    dict for {name value} $figures {
        puts $channel [format "%s = %.6g" $name $value]
    }
}
