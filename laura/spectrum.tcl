# Harmonics and intermodulation of the thd and im3 transients
namespace eval laura::spectrum {
    variable orders 7
    variable settle_db -80.0
    variable name_pattern {^[A-Za-z0-9_]+$}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Checks that times span a whole number of periods of every tone on a uniform
# step and that highest (Hz) lies below half the sample rate. The last time is
# one whole window after the first, so it is left out of the count.
proc laura::spectrum::window {times tones highest} {
    set rows [llength $times]
    if {$rows < 3} {
        error "$rows rows, a window needs at least 3"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set span [expr {$last - $first}]
    if {!($span > 0.0)} {
        error "time does not increase from the first row to the last"
    }
    set count [expr {$rows - 1}]
    set step [expr {$span / $count}]

    # wrdata prints 9 significant digits unless numdgt is set, so each time
    # may be off by 5e-9 of itself, and the grid is drawn through two such times.
    set slack [expr {1e-6 * $step + 1e-8 * max(abs($first), abs($last))}]
    for {set i 1} {$i < $count} {incr i} {
        set offset [expr {[lindex $times $i] - ($first + $i * $step)}]
        if {!(abs($offset) <= $slack)} {
            error [format "time of row %d is %.3g s off the uniform step of %.6g s,\
                           more than the %.3g s allowed" [expr {$i + 1}] $offset $step $slack]
        }
    }

    # whole periods
    set periods {}
    foreach tone $tones {
        if {!($tone > 0.0)} {
            error "tone frequency $tone Hz is not positive"
        }
        set cycles [expr {$tone * $span}]
        set whole [expr {round($cycles)}]
        if {$cycles < 1.0 - 1e-6} {
            error [format "window of %.6g s holds %.9g periods of %.6g Hz, fewer than one" \
                $span $cycles $tone]
        }
        if {abs($cycles - $whole) > 1e-6 * $whole} {
            error [format "window of %.6g s holds %.9g periods of %.6g Hz, not a whole number" \
                $span $cycles $tone]
        }
        lappend periods $whole
    }

    # samples per period of the highest frequency
    set bins [expr {$highest * [lindex $periods 0] / double([lindex $tones 0])}]
    if {!($count > 2.0 * $bins * (1.0 + 1e-9))} {
        error [format "%d samples hold %.6g periods of %.6g Hz, %.4g samples a period,\
                       more than 2 are needed" $count $bins $highest [expr {$count / $bins}]]
    }
    return [dict create count $count periods $periods step $step]
}

# Sums of a rectangular-window DFT of the first count values at each bin, as
# {real imaginary}
proc laura::spectrum::transform {values count bins} {
    set angle [expr {2.0 * acos(-1.0) / $count}]
    set cosines {}
    set sines {}
    for {set n 0} {$n < $count} {incr n} {
        lappend cosines [expr {cos($n * $angle)}]
        lappend sines [expr {sin($n * $angle)}]
    }

    # The phase index is kept modulo count so that no angle grows large.
    set samples [lrange $values 0 $count-1]
    set result {}
    foreach bin $bins {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $samples {
            set real [expr {$real + $value * [lindex $cosines $index]}]
            set imaginary [expr {$imaginary - $value * [lindex $sines $index]}]
            set index [expr {($index + $bin) % $count}]
        }
        lappend result [list $real $imaginary]
    }
    return $result
}

# Amplitudes of a rectangular-window DFT of the first count values at each
# bin, 2|X|/count, and the mean at bin 0
proc laura::spectrum::amplitudes {values count bins} {
    set result {}
    foreach bin $bins sum [transform $values $count $bins] {
        lassign $sum real imaginary
        set scale [expr {$bin == 0 ? 1.0 : 2.0}]
        lappend result [expr {$scale * hypot($real, $imaginary) / $count}]
    }
    return $result
}

# Double precision resolves nothing below about -320 dB, so an exact zero is
# reported there instead of as -Inf.
proc laura::spectrum::db {ratio} {
    return [expr {20.0 * log10(max(abs($ratio), 1e-16))}]
}

# Distortion from the amplitudes of harmonics 1 to 7. A voltage across a
# capacitive load has its current harmonic k weighted by k. With current set,
# the amplitudes are of a current already and no voltage figures are given.
proc laura::spectrum::distortion {amplitudes {current 0}} {
    set fundamental [lindex $amplitudes 0]
    set largest [tcl::mathfunc::max 0.0 {*}[lrange $amplitudes 1 end]]
    if {!($fundamental > 1e-12 * $largest && $fundamental > 0.0)} {
        error [format "fundamental amplitude %.3g is nil against harmonics up to %.3g" \
            $fundamental $largest]
    }

    set figures [dict create]
    set sum_current 0.0
    set sum_voltage 0.0
    set order 1
    foreach amplitude [lrange $amplitudes 1 end] {
        incr order
        set voltage [expr {$amplitude / $fundamental}]
        set weighted [expr {$current ? $voltage : $order * $voltage}]
        set sum_current [expr {$sum_current + $weighted ** 2}]
        set sum_voltage [expr {$sum_voltage + $voltage ** 2}]
        dict set figures hd${order}_db [db $weighted]
        if {!$current} {
            dict set figures hd${order}_v_db [db $voltage]
        }
    }
    dict set figures thd_db [db [expr {sqrt($sum_current)}]]
    if {!$current} {
        dict set figures thd_v_db [db [expr {sqrt($sum_voltage)}]]
    }
    return $figures
}

# A waveform still drifting at the window's end leaks into every bin. A ramp
# that moves by d over the window puts d / (pi m) into bin m, so against a tone
# of amplitude a at bin m that is d / (pi m a) on every current-referred
# harmonic of it. The last row, one whole window after the first, gives d.
proc laura::spectrum::settled {values count bin amplitude} {
    variable settle_db
    if {[llength $values] <= $count} {
        error "[llength $values] values, the window needs $count and the row after it"
    }
    set drift [expr {abs([lindex $values $count] - [lindex $values 0])}]
    set leak [db [expr {$drift / (acos(-1.0) * $bin * $amplitude)}]]
    if {$leak > $settle_db} {
        error [format "not settled: the window ends %.3g away from its start, a leak of\
                       %.1f dB into each harmonic, more than the %.0f dB allowed" \
                   $drift $leak $settle_db]
    }
}

proc laura::spectrum::thd {times values frequency {current 0}} {
    variable orders
    set window [window $times [list $frequency] [expr {$orders * $frequency}]]
    set period [lindex [dict get $window periods] 0]
    set bins {}
    for {set order 1} {$order <= $orders} {incr order} {
        lappend bins [expr {$order * $period}]
    }
    set harmonics [amplitudes $values [dict get $window count] $bins]
    set result [distortion $harmonics $current]
    settled $values [dict get $window count] $period [lindex $harmonics 0]
    return $result
}

# Harmonic order of a sine as a phasor {real imaginary} against the fundamental,
# its phase counted from order times the fundamental's phase, so that the
# harmonics of two runs driven alike can be subtracted. Unless current is set,
# the harmonic is weighted by its order as in distortion.
proc laura::spectrum::harmonic {times values frequency order {current 0}} {
    variable orders
    if {![string is integer -strict $order] || $order < 2 || $order > $orders} {
        error "harmonic \"$order\" is not a whole number from 2 to $orders"
    }
    if {[llength $values] != [llength $times]} {
        error "[llength $times] times but [llength $values] values"
    }
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "value $index, \"$value\", is not a finite number"
        }
        incr index
    }

    set window [window $times [list $frequency] [expr {$orders * $frequency}]]
    set count [dict get $window count]
    set period [lindex [dict get $window periods] 0]
    lassign [transform $values $count [list $period [expr {$order * $period}]]] fundamental product
    lassign $fundamental real imaginary
    set amplitude [expr {2.0 * hypot($real, $imaginary) / $count}]
    if {!($amplitude > 0.0)} {
        error "fundamental amplitude is zero"
    }
    settled $values $count $period $amplitude

    set ratio [expr {hypot(2.0 * [lindex $product 0] / $count, 2.0 * [lindex $product 1] / $count) / $amplitude}]
    if {!$current} {
        set ratio [expr {$order * $ratio}]
    }
    set phase [expr {atan2([lindex $product 1], [lindex $product 0]) - $order * atan2($imaginary, $real)}]
    list [expr {$ratio * cos($phase)}] [expr {$ratio * sin($phase)}]
}

# Greatest value of a list as {index value}
proc laura::spectrum::worst {values} {
    if {[llength $values] == 0} {
        error "no values to pick the worst from"
    }
    set best 0
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "value $index, \"$value\", is not a number"
        }
        if {$value > [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    list $best [lindex $values $best]
}

# Greatest value of a dict as {key value}
proc laura::spectrum::worst_key {figures} {
    lassign [worst [dict values $figures]] index value
    list [lindex [dict keys $figures] $index] $value
}

# IM3 of tones low < high Hz. Each product is taken against the tone beside
# it, 2 low - high against low and 2 high - low against high, and the current
# ratio is the voltage ratio times the frequency ratio.
proc laura::spectrum::im3 {times values low high} {
    if {!($low > 0.0 && $low < $high && $high < 2.0 * $low)} {
        error "tones $low and $high Hz must satisfy 0 < f1 < f2 < 2 f1"
    }
    set window [window $times [list $low $high] [expr {2.0 * $high - $low}]]
    lassign [dict get $window periods] first second
    if {$first == $second} {
        error "tones $low and $high Hz fall in the same bin"
    }

    set below [expr {2 * $first - $second}]
    set above [expr {2 * $second - $first}]
    lassign [amplitudes $values [dict get $window count] [list $below $first $second $above]] \
        product_below tone_first tone_second product_above
    if {!($tone_first > 0.0 && $tone_second > 0.0)} {
        error "a tone amplitude is zero"
    }
    settled $values [dict get $window count] $first [expr {min($tone_first, $tone_second)}]

    set low_voltage [expr {$product_below / $tone_first}]
    set high_voltage [expr {$product_above / $tone_second}]
    set low_current [expr {$low_voltage * $below / double($first)}]
    set high_current [expr {$high_voltage * $above / double($second)}]
    set sides [list [db $low_current] [db $high_current]]
    set voltage_sides [list [db $low_voltage] [db $high_voltage]]
    lassign [worst $sides] index figure
    dict create \
        db $figure \
        v_db [lindex [worst $voltage_sides] 1] \
        side [lindex {low high} $index] \
        low_db [lindex $sides 0] \
        high_db [lindex $sides 1] \
        low_v_db [lindex $voltage_sides 0] \
        high_v_db [lindex $voltage_sides 1]
}

# Harmonics of the dc transfer driven by Vid = amplitude sin(theta), with Iout
# interpolated linearly in Vid over points phases of one period
proc laura::spectrum::static_harmonics {vid iout amplitude {points 1024}} {
    variable orders
    laura::measure::check_sweep $vid $iout
    if {!($amplitude > 0.0)} {
        error "amplitude $amplitude V is not positive"
    }
    if {$amplitude > -[lindex $vid 0] || $amplitude > [lindex $vid end]} {
        error "amplitude $amplitude V is beyond the sweep [lindex $vid 0] .. [lindex $vid end] V"
    }
    if {$points <= 2 * $orders} {
        error "$points points a period are too few for harmonic $orders"
    }

    set last [expr {[llength $vid] - 2}]
    set angle [expr {2.0 * acos(-1.0) / $points}]
    set samples {}
    for {set n 0} {$n < $points} {incr n} {
        set v [expr {$amplitude * sin($n * $angle)}]
        set i [expr {min(max([lsearch -bisect -real $vid $v], 0), $last)}]
        set v0 [lindex $vid $i]
        set v1 [lindex $vid $i+1]
        set y0 [lindex $iout $i]
        set y1 [lindex $iout $i+1]
        lappend samples [expr {$y0 + ($y1 - $y0) * ($v - $v0) / ($v1 - $v0)}]
    }

    set bins {}
    for {set order 1} {$order <= $orders} {incr order} {
        lappend bins $order
    }
    distortion [amplitudes $samples $points $bins] 1
}

# run lists and tables

# Lines of a name and the given count of frequencies, as {line name frequency ...}
proc laura::spectrum::read_runs {path frequencies} {
    variable name_pattern
    variable number_pattern
    set lines [laura::measure::read_lines $path "run list"]

    set runs {}
    set names {}
    set lineno 0
    foreach line $lines {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $frequencies + 1} {
            error "run list $path: line $lineno has [llength $fields] fields,\
                   a name and $frequencies frequencies are expected"
        }
        set name [lindex $fields 0]
        if {![regexp $name_pattern $name]} {
            error "run list $path: line $lineno, \"$name\" is not a run name"
        }
        if {$name in $names} {
            error "run list $path: line $lineno, run $name is listed twice"
        }
        set run [list $lineno $name]
        foreach value [lrange $fields 1 end] {
            if {![regexp $number_pattern $value]} {
                error "run list $path: line $lineno, \"$value\" is not a number"
            }
            set frequency [expr {double($value)}]
            if {!($frequency > 0.0 && $frequency < Inf)} {
                error "run list $path: line $lineno, frequency \"$value\" is not a positive number"
            }
            lappend run $frequency
        }
        lappend names $name
        lappend runs $run
    }
    if {[llength $runs] == 0} {
        error "run list $path: no runs listed"
    }
    return $runs
}

# The scale comes first under its own name, time or the vector given to
# setscale (window in our benches).
proc laura::spectrum::read_waveforms {path label columns} {
    set table [laura::measure::read_table $path $label]
    set scale [lindex [dict keys $table] 0]
    if {$scale in $columns} {
        error "$label $path: column $scale comes first, where the time scale belongs"
    }
    foreach column $columns {
        if {![dict exists $table $column]} {
            error "$label $path: missing column $column"
        }
    }
    return $table
}

# dlnGm/dVC in 1/V from the dc pair table of the thd bench: Vid below and above
# 0 at the lower forced VC, then the same at the upper one. Gm at each VC is the
# slope of the output column between its two rows, and any column that scales
# with Gm will do.
proc laura::spectrum::vc_sensitivity {path column} {
    set table [laura::measure::read_table $path "dc pair table"]
    foreach name [list vid $column vc_forced] {
        if {![dict exists $table $name]} {
            error "dc pair table $path: missing column $name"
        }
    }
    set vid [dict get $table vid]
    set output [dict get $table $column]
    set vc [dict get $table vc_forced]
    if {[llength $vid] != 4} {
        error "dc pair table $path: [llength $vid] rows, the pair has 4"
    }

    set slopes {}
    set levels {}
    set spreads {}
    foreach {below above} {0 1 2 3} {
        if {!([lindex $vid $below] < 0.0 && [lindex $vid $above] > 0.0)} {
            error "dc pair table $path: Vid of rows [expr {$below + 1}] and [expr {$above + 1}]\
                   is [lindex $vid $below] and [lindex $vid $above] V, not below and above 0"
        }
        lappend slopes [expr {([lindex $output $above] - [lindex $output $below])
                              / ([lindex $vid $above] - [lindex $vid $below])}]
        lappend levels [expr {([lindex $vc $below] + [lindex $vc $above]) / 2.0}]
        lappend spreads [expr {abs([lindex $vc $above] - [lindex $vc $below])}]
    }
    lassign $slopes lower upper
    lassign $levels vc_lower vc_upper
    set step [expr {$vc_upper - $vc_lower}]
    if {!($step > 0.0)} {
        error [format "dc pair table %s: VC goes from %.6g to %.6g V, it must rise" $path $vc_lower $vc_upper]
    }
    foreach spread $spreads {
        if {$spread > 0.01 * $step} {
            error [format "dc pair table %s: VC moves by %.3g V with Vid, more than 1 %% of its\
                           %.3g V step, so it was not forced" $path $spread $step]
        }
    }
    if {!($lower * $upper > 0.0)} {
        error [format "dc pair table %s: Gm is %.6g at the lower VC and %.6g at the upper,\
                       not of one sign" $path $lower $upper]
    }
    expr {log($upper / $lower) / $step}
}

# The HD3 that the ripple on VC causes, half the ripple at 2f times dlnGm/dVC,
# is printed beside the ripple of each run.
proc laura::spectrum::thd_figures {directory} {
    variable orders
    set list [file join $directory thd_runs.txt]
    set figures [dict create]
    foreach run [read_runs $list 1] {
        lassign $run lineno name frequency
        set path [file join $directory thd_$name.txt]
        if {[catch {
            set table [read_waveforms $path "thd table" vod]
            set times [dict get $table [lindex [dict keys $table] 0]]
            if {[catch {thd $times [dict get $table vod] $frequency} result]} {
                error "thd table $path: $result"
            }
            foreach {figure key} {thd_%s_db thd_db thd_%s_v_db thd_v_db hd2_%s_db hd2_db
                                  hd3_%s_db hd3_db hd3_%s_v_db hd3_v_db} {
                dict set figures [format $figure $name] [dict get $result $key]
            }
            if {[dict exists $table vc]} {
                set window [window $times [list $frequency] [expr {$orders * $frequency}]]
                set bin [expr {2 * [lindex [dict get $window periods] 0]}]
                lassign [amplitudes [dict get $table vc] [dict get $window count] [list $bin]] amplitude
                dict set figures vc_2f_${name}_mV [expr {1e3 * $amplitude}]
            }
        } message]} {
            error "$list line $lineno: $message"
        }
    }

    set sensitivity [vc_sensitivity [file join $directory dc_pair.txt] vod]
    set result [dict create]
    dict for {name value} $figures {
        dict set result $name $value
        if {[regexp {^vc_2f_(.+)_mV$} $name -> run]} {
            dict set result hd3_vc_${run}_db [db [expr {0.5e-3 * $value * $sensitivity}]]
        }
    }
    dict set result dlngm_dvc_per_V $sensitivity
    return $result
}

proc laura::spectrum::im3_figures {directory} {
    set list [file join $directory im3_runs.txt]
    set figures [dict create]
    foreach run [read_runs $list 2] {
        lassign $run lineno name low high
        set path [file join $directory $name.txt]
        if {[catch {
            set table [read_waveforms $path "im3 table" vod]
            set times [dict get $table [lindex [dict keys $table] 0]]
            if {[catch {im3 $times [dict get $table vod] $low $high} result]} {
                error "im3 table $path: $result"
            }
            foreach {figure key} {%s_db db %s_v_db v_db %s_low_db low_db %s_high_db high_db} {
                dict set figures [format $figure $name] [dict get $result $key]
            }
        } message]} {
            error "$list line $lineno: $message"
        }
    }
    return $figures
}

# Every run is worked out before anything is printed, so that a failed table
# leaves no figure behind.
proc laura::spectrum::post {bench {channel stdout}} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set figures [${bench}_figures $::env(SIGNOFF_DIR)]
    dict for {name value} $figures {
        puts $channel [format "%s = %.6g" $name $value]
    }
}
