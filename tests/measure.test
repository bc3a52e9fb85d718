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
    format %.4f [range_vpp $vid [gm_curve $vid $iout]]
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
test gm-1 {differences by hand} -body {
    lmap gm [gm_curve {-2 -1 0 1 3} {4 1 0 1 8}] {format %.4f $gm}
} -result {-3.0000 -2.0000 0.0000 2.6667 3.5000}

test gm-2 {center of linear plus cubic} -body {
    set iout [lmap v $vid {expr {150e-6 * $v + 45e-6 * $v**3}}]
    set gm [gm_center $vid [gm_curve $vid $iout]]
    expr {abs($gm / 150e-6 - 1.0) < 1e-5}
} -result 1

test gm-3 {center interpolated between points} -body {
    set offset [lmap v $vid {expr {$v + 0.001}}]
    set offset [lrange $offset 0 end-1]
    set iout [lmap v $offset {expr {150e-6 * $v + 45e-6 * $v**3}}]
    set gm [gm_center $offset [gm_curve $offset $iout]]
    expr {abs($gm / 150e-6 - 1.0) < 1e-5}
} -result 1

# linear range, 4.9 % and 5.1 % droop at 0.25 V
test range-1 {just inside 5 % at 0.25 V} -body {
    set range [range_vpp $vid [gm_curve $vid [cubic_iout $vid 100e-6 0.784 0.784]]]
    list [expr {$range >= 0.5}] [format %.4f $range]
} -result {1 0.5051}

test range-2 {just past 5 % at 0.25 V} -body {
    set range [range_vpp $vid [gm_curve $vid [cubic_iout $vid 100e-6 0.816 0.816]]]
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
    format %.4f [range_vpp {-0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4} {1 1 1 1 1 1 1.1 1 1}]
} -result 0.3000

test range-8 {zero Gm at the center} -body {
    range_vpp {-0.2 -0.1 0 0.1 0.2} {1 0.5 0 -0.5 -1}
} -returnCodes error -match glob -result {Gm at Vid = 0 is 0.0 A/V*}

test range-9 {negative Gm at the center} -body {
    range_vpp {-0.2 -0.1 0 0.1 0.2} {-1 -1 -1 -1 -1}
} -returnCodes error -match glob -result {Gm at Vid = 0 is -1.0 A/V*}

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
} -returnCodes error -match glob -result {*does not cover |Vid| <= 0.4 V}

test tail-6 {no tail columns} -body {
    tail_dI_pct $vid {}
} -returnCodes error -result {no tail current columns given}

# whole bench, Iout = 120u (v - v^3/6) sampled at 50 mV, worst tail itail3
test figures-1 {figures of a synthetic table} -body {
    set figures [figures [file join $cases dc_ok dc_sweep.txt]]
    dict map {name value} $figures {format %.4f $value}
} -result {gm_center_uS 119.9500 range_vpp 0.6306 tail_dI_pct 0.4800}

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
} -result {0 {gm_center_uS = 119.95
range_vpp = 0.630641
tail_dI_pct = 0.48}}

test dcpost-2 {SIGNOFF_DIR not set} -body {
    run_dcpost ""
} -match glob -result {1 {dcpost: SIGNOFF_DIR is not set*}}

test dcpost-3 {no dc_sweep.txt in the run folder} -body {
    run_dcpost $cases
} -match glob -result {1 {dcpost: dc table */dc_sweep.txt: file not found*}}

cleanupTests
