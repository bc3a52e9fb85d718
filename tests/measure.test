package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
set cases [file join $testdir cases]
lappend auto_path [file join $testdir .. laura]
package require laura
namespace path laura::measure

# synthetic curves
proc sweep {limit step} {
    set count [expr {round($limit / $step)}]
    set vid {}
    for {set k -$count} {$k <= $count} {incr k} {
        lappend vid [expr {$k * $step}]
    }
    return $vid
}

# Gm(v) = g0 (1 - c v^2) with its own c on each side, integrated to Iout
proc cubic_iout {vid g0 c_negative c_positive} {
    lmap v $vid {
        set c [expr {$v < 0 ? $c_negative : $c_positive}]
        expr {$g0 * ($v - $c * $v**3 / 3.0)}
    }
}

proc mirror {vid iout} {
    lmap v $vid {
        set i [lsearch -exact -real $vid [expr {-$v}]]
        expr {-[lindex $iout $i]}
    }
}

proc range_of {vid iout} {
    format %.4f [range_vpp $vid $iout]
}

# Gm(v) = g0 (1 - c v^2) that drops by the fraction drop beyond |v| = edge
proc stepped_iout {vid g0 c edge drop} {
    set inner [expr {$edge - $c * $edge**3 / 3.0}]
    lmap v $vid {
        set x [expr {abs($v)}]
        set y [expr {$x <= $edge ? $x - $c * $x**3 / 3.0
                     : $inner + (1.0 - $drop) * ($x - $c * $x**3 / 3.0 - $inner)}]
        expr {$v < 0 ? -$g0 * $y : $g0 * $y}
    }
}

# Fixed-seed Gaussian noise from a 64-bit LCG and Box-Muller. One stream
# serves every draw, because streams from neighbouring seeds of an LCG are
# shifted copies of each other.
proc uniform {} {
    set ::noise_state [expr {(6364136223846793005 * $::noise_state + 1442695040888963407)
                             & 0xFFFFFFFFFFFFFFFF}]
    expr {(($::noise_state >> 11) + 0.5) / 2.0**53}
}

proc add_noise {iout sigma} {
    lmap i $iout {
        set radius [expr {sqrt(-2.0 * log([uniform]))}]
        expr {$i + $sigma * $radius * cos(2.0 * acos(-1.0) * [uniform])}
    }
}

# Range from central differences of neighbouring points, as measured before
# the cubic fit
proc difference_range {vid iout} {
    set last [expr {[llength $vid] - 1}]
    set gm {}
    for {set i 0} {$i <= $last} {incr i} {
        set lo [expr {$i == 0 ? 0 : $i - 1}]
        set hi [expr {$i == $last ? $last : $i + 1}]
        lappend gm [expr {([lindex $iout $hi] - [lindex $iout $lo])
                          / ([lindex $vid $hi] - [lindex $vid $lo])}]
    }
    set g0 [value_at_zero $vid $gm]
    set below [lindex [band_edge $vid $gm $g0 0.05 -1] 0]
    set above [lindex [band_edge $vid $gm $g0 0.05 1] 0]
    expr {2.0 * min($below, $above)}
}

# Ranges of both methods over 20 draws of 0.2 nA rms noise on iout
proc noisy_ranges {vid iout} {
    set ::noise_state 1
    set fit {}
    set difference {}
    for {set draw 0} {$draw < 20} {incr draw} {
        set noisy [add_noise $iout 0.2e-9]
        lappend fit [range_vpp $vid $noisy]
        lappend difference [difference_range $vid $noisy]
    }
    list $fit $difference
}

# largest minus smallest, in % of the noiseless range
proc spread {ranges clean} {
    expr {100.0 * ([tcl::mathfunc::max {*}$ranges] - [tcl::mathfunc::min {*}$ranges]) / $clean}
}

# Tail current of -20 uA that moves by pct % at v = +0.4 V
proc tail {vid shape pct {i0 -20e-6}} {
    lmap v $vid {
        set x [expr {$v / 0.4}]
        set change [expr {$shape eq "square" ? $x * $x : $x}]
        expr {$i0 * (1.0 + $pct / 100.0 * $change)}
    }
}

set vid [sweep 0.6 0.002]

# table reading
test read-1 {ngspice wrdata table} -body {
    set table [read_table [file join $cases dc_ok dc_sweep.txt]]
    list [lrange [dict keys $table] 0 2] [llength [dict get $table iout]] \
        [lindex [dict get $table v-sweep] 0] [format %.4e [lindex [dict get $table itail3] end]]
} -result {{v-sweep iout itail1} 25 -0.6 -2.0216e-05}

test read-2 {missing file} -body {
    read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*file not found}

test read-3 {empty file} -body {
    read_table [file join $cases dc_empty.txt]
} -returnCodes error -match glob -result {*file is empty}

test read-4 {header without rows} -body {
    read_table [file join $cases dc_header_only.txt]
} -returnCodes error -match glob -result {*no data rows}

test read-5 {rows without header} -body {
    read_table [file join $cases dc_no_header.txt]
} -returnCodes error -match glob -result {*line 1 is not a header*}

test read-6 {short row} -body {
    read_table [file join $cases dc_short_row.txt]
} -returnCodes error -match glob -result {*line 7 has 7 fields, header has 8}

test read-7 {non-numeric field} -body {
    read_table [file join $cases dc_non_numeric.txt]
} -returnCodes error -match glob -result {*line 6, column itail1: "n/a" is not a number}

test read-8 {NaN field} -body {
    read_table [file join $cases dc_nan.txt]
} -returnCodes error -match glob -result {*line 4, column iout: "nan" is not a number}

test read-one-column {a table of a single column keeps its name and values} -body {
    read_table [file join $cases measure_one_column.txt]
} -result {vid {-0.25 0.05 0.3}}

test read-one-column-empty {a single header name without rows} -body {
    read_table [file join $cases measure_one_column_header.txt]
} -returnCodes error -result "dc table [file join $cases measure_one_column_header.txt]: no data rows"

test read-9 {missing tail column} -body {
    figures [file join $cases dc_missing_column.txt]
} -returnCodes error -match glob -result {*missing column itail4}

# sweep checks
test sweep-1 {too few points} -body {
    gm_curve {-0.1 0 0.1 0.2} {0 0 0 0}
} -returnCodes error -match glob -result {*has 4 points, at least 5*}

test sweep-2 {scale not increasing} -body {
    gm_curve {-0.2 -0.1 0.1 0 0.2} {0 0 0 0 0}
} -returnCodes error -match glob -result {*not increasing at point 3*}

test sweep-3 {zero outside the sweep} -body {
    gm_center {0.1 0.2 0.3 0.4 0.5} {1 1 1 1 1}
} -returnCodes error -match glob -result {*does not contain Vid = 0*}

test sweep-4 {column length differs} -body {
    gm_curve {-0.2 -0.1 0 0.1 0.2} {0 0 0 0}
} -returnCodes error -match glob -result {*has 5 points but a column has 4}

# Gm curve and center
# The end windows hold four points, so the cubic interpolates them: v^2 at
# -2 gives -4, and v^2 - (v^3 - v)/24 through the last four gives 6 - 13/12
# at 3. The middle three take the least-squares cubic through all five,
# 10/371 + 67/2226 v + 1419/1484 v^2 - 17/636 v^3, with slopes -8737/4452,
# 67/2226 and 8291/4452.
test gm-1 {cubic fit by hand} -body {
    lmap gm [gm_curve {-2 -1 0 1 3} {4 1 0 1 8}] {format %.4f $gm}
} -result {-4.0000 -1.9625 0.0301 1.8623 4.9167}

test gm-2 {center of linear plus cubic} -body {
    set iout [lmap v $vid {expr {150e-6 * $v + 45e-6 * $v**3}}]
    set gm [gm_center $vid $iout]
    expr {abs($gm / 150e-6 - 1.0) < 1e-9}
} -result 1

test gm-3 {center between points} -body {
    set offset [lmap v $vid {expr {$v + 0.001}}]
    set offset [lrange $offset 0 end-1]
    set iout [lmap v $offset {expr {150e-6 * $v + 45e-6 * $v**3}}]
    set gm [gm_center $offset $iout]
    expr {abs($gm / 150e-6 - 1.0) < 1e-9}
} -result 1

# Gm = 1 - 3 v^2 is 0.9925 at +-0.05 V, which interpolating the Gm curve
# would give at zero.
test gm-4 {center fitted at zero, not interpolated} -body {
    set coarse {-0.35 -0.25 -0.15 -0.05 0.05 0.15 0.25 0.35}
    format %.6f [gm_center $coarse [lmap v $coarse {expr {$v - $v**3}}]]
} -result 1.000000

# (1 -4 6 -4 1) is orthogonal to every cubic on five even steps
test gm-5 {fourth difference is filtered out} -body {
    set iout [lmap v {-2 -1 0 1 2} wiggle {1 -4 6 -4 1} {expr {$v + 0.3 * $wiggle}}]
    lmap gm [lrange [gm_curve {-2 -1 0 1 2} $iout] 1 3] {format %.6f $gm}
} -result {1.000000 1.000000 1.000000}

# Points 434 to 436 are at 0.268 to 0.272 V, and Gm steps at 0.3 V.
test gm-6 {window of 30 mV on a 2 mV sweep} -body {
    set iout [lmap v $vid {expr {$v <= 0.3 ? $v : 0.3 + 2.0 * ($v - 0.3)}}]
    set gm [gm_curve $vid $iout]
    lmap i {434 435 436} {
        expr {abs([lindex $gm $i] - 1.0) > 1e-9}
    }
} -result {0 0 1}

# fit failures
test fit-1 {three points} -body {
    slope_at {-0.1 0 0.1} {-1 0 1} 0.0
} -returnCodes error -result {Gm fit at Vid = 0 V has 3 distinct points within +-0.1 V, a cubic needs 4}

test fit-2 {four points, one repeated} -body {
    slope_at {-0.1 0 0 0.1} {-1 0 0 1} 0.0
} -returnCodes error -match glob -result {*has 3 distinct points*}

test fit-3 {singular system} -body {
    solve {{1.0 2.0 3.0} {2.0 4.0 6.0}}
} -returnCodes error -result {Gm fit is singular}

test fit-4 {table of three rows} -body {
    figures [file join $cases dc_three_rows.txt]
} -returnCodes error -match glob -result {*has 3 points, at least 5 are needed}

test fit-5 {table with a repeated row} -body {
    figures [file join $cases dc_repeated_row.txt]
} -returnCodes error -match glob -result {*not increasing at point 3*}

# linear range, 4.9 % and 5.1 % droop at 0.25 V
test range-1 {just inside 5 % at 0.25 V} -body {
    set range [range_vpp $vid [cubic_iout $vid 100e-6 0.784 0.784]]
    list [expr {$range >= 0.5}] [format %.4f $range]
} -result {1 0.5051}

test range-2 {just past 5 % at 0.25 V} -body {
    set range [range_vpp $vid [cubic_iout $vid 100e-6 0.816 0.816]]
    list [expr {$range >= 0.5}] [format %.4f $range]
} -result {0 0.4951}

test range-3 {narrow side above zero} -body {
    range_of $vid [cubic_iout $vid 100e-6 0.2 0.5]
} -result 0.6325

test range-4 {narrow side below zero} -body {
    range_of $vid [mirror $vid [cubic_iout $vid 100e-6 0.2 0.5]]
} -result 0.6325

test range-5 {one side in band to the sweep end} -body {
    list [range_of $vid [cubic_iout $vid 100e-6 0.0 0.8]] \
        [range_of $vid [mirror $vid [cubic_iout $vid 100e-6 0.0 0.8]]]
} -result {0.5000 0.5000}

test range-6 {linear curve gives the sweep} -body {
    range_of $vid [cubic_iout $vid 100e-6 0.0 0.0]
} -result 1.2000

test range-7 {first excursion sets the edge} -body {
    set coarse {-0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4}
    set gm {1 1 1 1 1 1 1.1 1 1}
    lmap step {1 -1} {
        lassign [band_edge $coarse $gm 1.0 0.05 $step] edge at_end
        list [format %.4f $edge] $at_end
    }
} -result {{0.1500 0} {0.4000 1}}

test range-8 {zero Gm at the center} -body {
    range_vpp {-0.2 -0.1 0 0.1 0.2} {1 1 1 1 1}
} -returnCodes error -match glob -result {Gm at Vid = 0 is 0 A/V*}

test range-9 {negative Gm at the center} -body {
    range_vpp {-0.2 -0.1 0 0.1 0.2} {0.2 0.1 0 -0.1 -0.2}
} -returnCodes error -match glob -result {Gm at Vid = 0 is -1 A/V*}

# Gm drops by 6 % at |v| = 0.2 V, from 3.2 % to 9 % off, well before the
# cubic edge at 0.25 V. The fit spreads the step over +-30 mV, and Gm is 5 %
# low at 0.196 V, before the step is halfway through.
test range-10 {step in Gm inside the cubic edge} -body {
    set range [range_vpp $vid [stepped_iout $vid 100e-6 0.8 0.2 0.06]]
    list [expr {$range > 0.36 && $range < 0.44}] [format %.4f $range]
} -result {1 0.3924}

# range at the sweep end
test end-1 {in band to the end below zero} -body {
    set band [linear_range $vid [cubic_iout $vid 100e-6 0.0 0.8]]
    dict map {name value} $band {format %.4f $value}
} -result {range_vpp 0.5000 range_at_end 1.0000}

test end-2 {in band to the end above zero} -body {
    set band [linear_range $vid [mirror $vid [cubic_iout $vid 100e-6 0.0 0.8]]]
    dict map {name value} $band {format %.4f $value}
} -result {range_vpp 0.5000 range_at_end 1.0000}

test end-3 {both edges inside the sweep} -body {
    dict get [linear_range $vid [cubic_iout $vid 100e-6 0.8 0.8]] range_at_end
} -result 0

test end-4 {linear curve} -body {
    dict get [linear_range $vid [cubic_iout $vid 100e-6 0.0 0.0]] range_at_end
} -result 1

# noise on iout, 20 draws of 0.2 nA rms
set dc_ok [read_table [file join $cases dc_ok dc_sweep.txt]]
set dc_ok_vid [dict get $dc_ok v-sweep]
set dc_ok_iout [dict get $dc_ok iout]
set dc_ok_clean [range_vpp $dc_ok_vid $dc_ok_iout]
lassign [noisy_ranges $dc_ok_vid $dc_ok_iout] dc_ok_fit dc_ok_difference

set cubic_iout [cubic_iout $vid 100e-6 0.8 0.8]
set cubic_clean [range_vpp $vid $cubic_iout]
lassign [noisy_ranges $vid $cubic_iout] cubic_fit cubic_difference

# The fit is exact on this cubic, so the only error is the linear step
# between the 50 mV points. At 0.30 and 0.35 V the Gm is 4.5 % and 6.125 %
# low, so the edge is 0.3 + 0.05 * 0.5 / 1.625 V.
test noise-1 {dc_ok curve without noise} -body {
    list [format %.4f $dc_ok_clean] [expr {abs($dc_ok_clean / (2.0 * sqrt(0.1)) - 1.0) < 0.005}]
} -result {0.6308 1}

test noise-2 {dc_ok curve, spread over 20 draws} -body {
    set value [spread $dc_ok_fit $dc_ok_clean]
    expr {$value < 0.5 ? "ok" : [format "spread %.3f %%" $value]}
} -result ok

test noise-3 {cubic edge at 0.25 V without noise} -body {
    list [format %.4f $cubic_clean] [expr {abs($cubic_clean / 0.5 - 1.0) < 0.001}]
} -result {0.5000 1}

test noise-4 {cubic edge at 0.25 V, spread over 20 draws} -body {
    set value [spread $cubic_fit $cubic_clean]
    expr {$value < 0.5 ? "ok" : [format "spread %.3f %%" $value]}
} -result ok

test noise-5 {neighbour differences spread more on the same draws} -body {
    list [expr {[spread $dc_ok_difference $dc_ok_clean] > [spread $dc_ok_fit $dc_ok_clean]}] \
        [expr {[spread $cubic_difference $cubic_clean] > [spread $cubic_fit $cubic_clean]}]
} -result {1 1}

# The extracted cell at ss_cold and CODE 0, simulated with KLU and its netlist
# lines in two orders. Gm(0) moves by 0.04 % between them, and the 5 % crossing
# lies on a slope of 0.25 per volt, so the range moves by 2 %. Listed as a miss.
test range-order-code0 {the fitted range at CODE 0 absorbs the noise of either line order} -body {
    set ranges {}
    foreach name {first_order shuffled} {
        set table [read_table [file join $cases dc_code0_order $name.txt]]
        lappend ranges [range_vpp [dict get $table vid] [dict get $table iout]]
    }
    set change [expr {100.0 * abs([lindex $ranges 1] / [lindex $ranges 0] - 1.0)}]
    expr {$change < 0.5 ? "ok" : [format "%.4f and %.4f Vpp, %.2f %% apart" {*}$ranges $change]}
} -result ok

# The mismatch samples sweep +-0.6 V in 4 mV points instead of +-0.8 V in 2 mV.
# Their tightest point is the widest range, sample 3 at 0.872 Vpp, whose edge
# lies at 0.436 V. This table is that sample's 2 mV run of the extracted cell,
# cut to +-0.6 V. The cut must print the figures that the sign-off printed from
# the whole sweep, and every second point of it must hold them within 0.3 % (Gm
# and range), 0.05 mV (offset) and 1 % (tails).
set sample [figures [file join $cases dc_sample3_0p6.txt]]

test span-sample-widest {the widest mismatch sample reads the same from a +-0.6 V sweep} -body {
    list [format %.6g [dict get $sample range_vpp]] [format %.6g [dict get $sample gm_center_uS]] \
        [format %.6g [dict get $sample offset_mV]] [format %.6g [dict get $sample tail_dI_pct]] \
        [dict get $sample range_at_end]
} -result {0.871808 71.1551 -2.22369 2.79183 0}

test spacing-sample-widest {4 mV points hold the figures of the widest mismatch sample} -body {
    set table [read_table [file join $cases dc_sample3_0p6.txt]]
    set coarse [dict map {name values} $table {lmap {kept skipped} $values {set kept}}]
    set vid [dict get $coarse vid]
    set iout [dict get $coarse iout]
    set tails [lmap name $laura::measure::tail_columns {dict get $coarse $name}]
    list [llength $vid] \
        [expr {abs([range_vpp $vid $iout] / [dict get $sample range_vpp] - 1.0) < 0.003}] \
        [expr {abs([gm_center $vid $iout] * 1e6 / [dict get $sample gm_center_uS] - 1.0) < 0.003}] \
        [expr {abs([offset $vid $iout] * 1e3 - [dict get $sample offset_mV]) < 0.05}] \
        [expr {abs([tail_dI_pct $vid $tails] / [dict get $sample tail_dI_pct] - 1.0) < 0.01}]
} -result {301 1 1 1 1}

# tail current movement
test tail-1 {unequal tails, both orders} -body {
    set square [tail $vid square 0.3]
    set slope [tail $vid linear -0.45]
    list [format %.4f [tail_dI_pct $vid [list $square $slope]]] \
        [format %.4f [tail_dI_pct $vid [list $slope $square]]]
} -result {0.4500 0.4500}

test tail-2 {just past 0.5 %} -body {
    format %.4f [tail_dI_pct $vid [list [tail $vid square 0.2] [tail $vid square 0.501]]]
} -result 0.5010

test tail-3 {just inside 0.5 %, positive sign} -body {
    format %.4f [tail_dI_pct $vid [list [tail $vid square 0.499 20e-6]]]
} -result 0.4990

test tail-4 {zero tail at the center} -body {
    tail_dI_pct $vid [list [tail $vid square 0.3] [lmap v $vid {expr {1e-6 * $v}}]]
} -returnCodes error -match glob -result {tail current 2 is zero at Vid = 0}

test tail-5 {sweep narrower than the span} -body {
    set narrow [sweep 0.3 0.002]
    tail_dI_pct $narrow [list [tail $narrow square 0.3]]
} -returnCodes error -result {dc sweep -0.3 .. 0.3 V does not cover |Vid| <= 0.4 V}

# sweeps short of the span at one end, printed with both ends
test tail-5-low {sweep just short of the span below zero} -body {
    set short {-0.399 -0.2 0.0 0.2 0.4 0.6}
    tail_dI_pct $short [list [tail $short square 0.3]]
} -returnCodes error -result {dc sweep -0.399 .. 0.6 V does not cover |Vid| <= 0.4 V}

test tail-5-high {sweep just short of the span above zero} -body {
    set short {-0.6 -0.4 -0.2 0.0 0.2 0.399}
    tail_dI_pct $short [list [tail $short square 0.3]]
} -returnCodes error -result {dc sweep -0.6 .. 0.399 V does not cover |Vid| <= 0.4 V}

test tail-5-edge {sweep ending exactly at the span on both sides} -body {
    set edge {-0.4 -0.2 0.0 0.2 0.4}
    format %.4f [tail_dI_pct $edge [list [tail $edge square 0.3]]]
} -result 0.3000

test tail-6 {no tail columns} -body {
    tail_dI_pct $vid {}
} -returnCodes error -result {no tail current columns given}

# whole bench, Iout = 120u (v - v^3/6) sampled at 50 mV, worst tail itail3.
# The fit is exact on this cubic, so Gm(0) is 120 uS and the range is the
# one worked out for noise-1.
test figures-1 {figures of a synthetic table} -body {
    set figures [figures [file join $cases dc_ok dc_sweep.txt]]
    dict map {name value} $figures {format %.4f $value}
} -match regexp -result {^gm_center_uS 120.0000 offset_mV -?0.0000 range_vpp 0.6308 range_at_end 0.0000 tail_dI_pct 0.4800$}

# Offsets by hand: Iout = 100u ((v - vos) - (v - vos)^3 / 6) crosses zero at
# exactly vos, and Gm there is 100 uS, so both signs read back as vos. On the
# 2 mV sweep Gm(0) differs from the slope at vos by under 0.01 %.
proc offset_iout {vid vos} {
    lmap v $vid {expr {100e-6 * (($v - $vos) - ($v - $vos)**3 / 6.0)}}
}

test offset-1 {a positive and a negative offset read back with their signs} -body {
    set vid [sweep 1.0 0.002]
    lmap vos {0.003 -0.003} {format %.4f [expr {[offset $vid [offset_iout $vid $vos]] * 1e3}]}
} -result {3.0000 -3.0000}

test offset-2 {an inverted Gm leaves the offset undefined} -body {
    set vid [sweep 1.0 0.002]
    offset $vid [lmap current [offset_iout $vid 0.003] {expr {-$current}}]
} -returnCodes error -match glob -result {Gm(0) is -*, so the offset is undefined}

proc run_dcpost {dir} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$dir ne ""} {
        set ::env(SIGNOFF_DIR) $dir
    }
    set script [file join $::testdir .. laura dcpost.tcl]
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $status $output
}

test dcpost-1 {prints the figures} -body {
    run_dcpost [file join $cases dc_ok]
} -match regexp -result {^0 \{gm_center_uS = 120
offset_mV = (-?[0-9.]+e-1[0-9]|0)
range_vpp = 0.630769
range_at_end = 0
tail_dI_pct = 0.48\}$}

test dcpost-2 {SIGNOFF_DIR not set} -body {
    run_dcpost ""
} -match glob -result {1 {dcpost: SIGNOFF_DIR is not set*}}

test dcpost-3 {no dc_sweep.txt in the run folder} -body {
    run_dcpost $cases
} -match glob -result {1 {dcpost: dc table */dc_sweep.txt: file not found*}}

cleanupTests
