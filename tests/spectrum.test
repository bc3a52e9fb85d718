package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
file mkdir [file join $root build tests spectrum]
configure -tmpdir [file join $root build tests spectrum]
set cases [file join $testdir cases]
lappend auto_path [file join $root laura]
package require laura
namespace path laura::spectrum

set pi [expr {acos(-1.0)}]

# synthetic waveforms
proc grid {first step rows} {
    set times {}
    for {set n 0} {$n < $rows} {incr n} {
        lappend times [expr {$first + $n * $step}]
    }
    return $times
}

# Sum of terms {amplitude frequency phase}, each amplitude sin(2 pi f t + phase)
proc waveform {times terms {offset 0.0}} {
    lmap t $times {
        set sum $offset
        foreach term $terms {
            lassign $term amplitude frequency phase
            set sum [expr {$sum + $amplitude * sin(2.0 * $::pi * $frequency * $t + $phase)}]
        }
        set sum
    }
}

# Voltage of current terms integrated on a capacitance
proc integrate {terms capacitance} {
    lmap term $terms {
        lassign $term amplitude frequency phase
        list [expr {$amplitude / (2.0 * $::pi * $frequency * $capacitance)}] $frequency \
            [expr {$phase - $::pi / 2.0}]
    }
}

# i = a1 v + a3 v^3 with v = amplitude sin(2 pi f t)
proc cubic_terms {a1 a3 amplitude frequency} {
    list [list [expr {$a1 * $amplitude + 0.75 * $a3 * $amplitude**3}] $frequency 0.0] \
        [list [expr {-0.25 * $a3 * $amplitude**3}] [expr {3.0 * $frequency}] 0.0]
}

# the same law with v = amplitude (sin(2 pi f1 t) + sin(2 pi f2 t))
proc two_tone_terms {a1 a3 amplitude low high} {
    set tone [expr {$a1 * $amplitude + 2.25 * $a3 * $amplitude**3}]
    set product [expr {0.75 * $a3 * $amplitude**3}]
    set third [expr {-0.25 * $a3 * $amplitude**3}]
    list [list $tone $low 0.0] [list $tone $high 0.0] \
        [list $product [expr {2.0 * $low - $high}] 0.0] [list $product [expr {2.0 * $high - $low}] 0.0] \
        [list [expr {-$product}] [expr {2.0 * $low + $high}] 0.0] \
        [list [expr {-$product}] [expr {2.0 * $high + $low}] 0.0] \
        [list $third [expr {3.0 * $low}] 0.0] [list $third [expr {3.0 * $high}] 0.0]
}

# a3 of a compressive cubic whose current HD3 is hd3_db at this amplitude
proc cubic_a3 {a1 amplitude hd3_db} {
    set ratio [expr {10.0 ** ($hd3_db / 20.0)}]
    set x [expr {-$ratio / (1.0 + 3.0 * $ratio)}]
    expr {4.0 * $x * $a1 / $amplitude**2}
}

proc write_table {path names columns} {
    set channel [open $path w]
    puts $channel [join [lmap name $names {format " %-16s" $name}] ""]
    set rows [llength [lindex $columns 0]]
    for {set i 0} {$i < $rows} {incr i} {
        puts $channel [join [lmap column $columns {format " % .8e" [lindex $column $i]}] ""]
    }
    close $channel
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc run_post {bench dir} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$dir ne ""} {
        set ::env(SIGNOFF_DIR) $dir
    }
    set script [file join $::root laura ${bench}post.tcl]
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $status $output
}

# printed lines as a dict of name and value
proc printed {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "unparsed line \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? 1 : "$value against $expected"}
}

# One case table in a run folder of its own, as thd_0p5.txt at 10 MHz
proc thd_case {name} {
    set directory [makeDirectory spectrum_case_[file rootname $name]]
    file copy -force [file join $::cases $name] [file join $directory thd_0p5.txt]
    write_text [file join $directory thd_runs.txt] "0p5 1E+07\n"
    thd_figures $directory
}

set f 1e7
set times [grid 2e-6 1e-9 1001]

# window checks, 10 periods of 10 MHz at 1 ns from 2 us
test window-1 {1001 rows at 1 ns hold 10 periods} -body {
    set window [window $times [list $f] [expr {7 * $f}]]
    list [dict get $window count] [dict get $window periods] [format %.6g [dict get $window step]]
} -result {1000 10 1e-09}

test window-2 {span 0.8 ppm off a whole number is accepted} -body {
    dict get [window [grid 2e-6 [expr {1e-9 * (1 + 0.8e-6)}] 1001] [list $f] 7e7] periods
} -result 10

test window-3 {span 1.2 ppm off a whole number is refused} -body {
    window [grid 2e-6 [expr {1e-9 * (1 + 1.2e-6)}] 1001] [list $f] 7e7
} -returnCodes error -result {window of 1e-06 s holds 10.000012 periods of 1e+07 Hz, not a whole number}

test window-4 {half a period over a whole window is refused} -body {
    window [grid 2e-6 1.05e-9 1001] [list $f] 7e7
} -returnCodes error -match glob -result {*holds 10.5 periods of 1e+07 Hz, not a whole number}

# The slack at row 501 is 1e-6 of a step plus 1e-8 of 3 us, 31 fs.
test window-5 {one time 30 fs off the step is accepted} -body {
    set uneven [lreplace $times 500 500 [expr {[lindex $times 500] + 3.0e-14}]]
    dict get [window $uneven [list $f] 7e7] count
} -result 1000

test window-6 {one time 32 fs off the step is refused} -body {
    set uneven [lreplace $times 500 500 [expr {[lindex $times 500] + 3.2e-14}]]
    window $uneven [list $f] 7e7
} -returnCodes error -match glob -result {time of row 501 is 3.2e-14 s off the uniform step of 1e-09 s*}

test window-7 {drifting step is refused} -body {
    window [lmap t $times {expr {$t + 0.02 * ($t - 2e-6) ** 2 / 1e-6}}] [list $f] 7e7
} -returnCodes error -match glob -result {time of row 2 is * off the uniform step*}

test window-8 {15 samples a period resolve harmonic 7} -body {
    dict get [window [grid 2e-6 [expr {1e-6 / 150}] 151] [list $f] 7e7] count
} -result 150

test window-9 {14 samples a period do not resolve harmonic 7} -body {
    window [grid 2e-6 [expr {1e-6 / 140}] 141] [list $f] 7e7
} -returnCodes error -result {140 samples hold 70 periods of 7e+07 Hz, 2 samples a period, more than 2 are needed}

test window-10 {one period 0.8 ppm short is accepted} -body {
    dict get [window [grid 2e-6 [expr {1e-9 * (1 - 0.8e-6)}] 101] [list $f] 7e7] periods
} -result 1

test window-11 {one period 1.2 ppm short is refused} -body {
    window [grid 2e-6 [expr {1e-9 * (1 - 1.2e-6)}] 101] [list $f] 7e7
} -returnCodes error -match glob -result {window of * s holds 0.9999988 periods of 1e+07 Hz, fewer than one}

test window-12 {half a period is refused} -body {
    window [grid 2e-6 1e-9 51] [list $f] 7e7
} -returnCodes error -match glob -result {*holds 0.5 periods of 1e+07 Hz, fewer than one}

test window-13 {two rows} -body {
    window {2e-6 2.1e-6} [list $f] 7e7
} -returnCodes error -result {2 rows, a window needs at least 3}

test window-14 {time running backwards} -body {
    window [lreverse $times] [list $f] 7e7
} -returnCodes error -result {time does not increase from the first row to the last}

# two tones, 100 and 101 periods in 10 us
set long_times [grid 0.0 5e-9 2001]

test window-15 {10 and 10.1 MHz over 10 us} -body {
    dict get [window $long_times {1e7 1.01e7} 1.02e7] periods
} -result {100 101}

test window-16 {second tone 0.8 ppm off a whole number is accepted} -body {
    dict get [window $long_times [list 1e7 [expr {1.01e7 * (1 + 0.8e-6)}]] 1.02e7] periods
} -result {100 101}

test window-17 {second tone 1.2 ppm off a whole number is refused} -body {
    window $long_times [list 1e7 [expr {1.01e7 * (1 + 1.2e-6)}]] 1.02e7
} -returnCodes error -match glob -result {*holds 101.000121 periods of 1.01e+07 Hz, not a whole number}

test window-18 {10 us hold 100.5 periods of 10.05 MHz} -body {
    window $long_times {1e7 1.005e7} 1.01e7
} -returnCodes error -match glob -result {*holds 100.5 periods of 1.005e+07 Hz, not a whole number}

test window-19 {1 us holds 10.1 periods of the second tone} -body {
    im3 $times [lrepeat 1001 0.0] 1e7 1.01e7
} -returnCodes error -match glob -result {*holds 10.1 periods of 1.01e+07 Hz, not a whole number}

test window-20 {205 samples resolve 2 f2 - f1 at bin 102} -body {
    dict get [window [grid 0.0 [expr {1e-5 / 205}] 206] {1e7 1.01e7} 1.02e7] count
} -result 205

test window-21 {204 samples do not resolve 2 f2 - f1 at bin 102} -body {
    window [grid 0.0 [expr {1e-5 / 204}] 205] {1e7 1.01e7} 1.02e7
} -returnCodes error -match glob -result {204 samples hold 102 periods of 1.02e+07 Hz*}

# harmonics, i = a1 v + a3 v^3 into 1 pF
set a1 100e-6
set amplitude 0.25
set a3 -300e-6
set cubic [cubic_terms $a1 $a3 $amplitude $f]
set exact_hd3 [expr {20.0 * log10(abs(0.25 * $a3 * $amplitude**3)
                                  / ($a1 * $amplitude + 0.75 * $a3 * $amplitude**3))}]

test thd-1 {current HD3 from the capacitor voltage of a cubic} -body {
    set result [thd $times [waveform $times [integrate $cubic 1e-12] 0.9] $f]
    list [near [dict get $result hd3_db] $exact_hd3 0.01] \
        [near [dict get $result hd3_v_db] [expr {[dict get $result hd3_db] - 20.0 * log10(3.0)}] 1e-9] \
        [near [dict get $result thd_db] $exact_hd3 0.01]
} -result {1 1 1}

test thd-2 {current table of the cubic law, unweighted} -body {
    set current [lmap t $times {
        set v [expr {$amplitude * sin(2.0 * $pi * $f * $t)}]
        expr {$a1 * $v + $a3 * $v**3}
    }]
    set result [thd $times $current $f 1]
    list [near [dict get $result hd3_db] $exact_hd3 0.01] [near [dict get $result thd_db] $exact_hd3 0.01] \
        [dict exists $result thd_v_db] [dict exists $result hd3_v_db]
} -result {1 1 0 0}

# Voltage harmonics of 1e-3 at 2 f and 2e-4 at 5 f carry current harmonics of
# 2e-3 and 1e-3.
test thd-3 {weights of harmonics 2 and 5} -body {
    set terms [list {0.3 1e7 0.4} {3e-4 2e7 1.1} {6e-5 5e7 -0.7}]
    set result [thd $times [waveform $times $terms] $f]
    lmap {name expected} [list hd2_db [expr {20.0 * log10(2e-3)}] hd5_db -60.0 \
            thd_db [expr {10.0 * log10(5e-6)}] thd_v_db [expr {10.0 * log10(1.04e-6)}] \
            hd2_v_db -60.0] {
        near [dict get $result $name] $expected 1e-6
    }
} -result {1 1 1 1 1}

test thd-4 {no fundamental} -body {
    thd $times [waveform $times {{0.3 2e7 0.0}}] $f
} -returnCodes error -match glob -result {fundamental amplitude * is nil against harmonics up to 0.3}

test thd-5 {silent output} -body {
    thd $times [lrepeat 1001 0.0] $f
} -returnCodes error -result {fundamental amplitude 0 is nil against harmonics up to 0}

test thd-6 {HD7 at 15 samples a period} -body {
    set short [grid 2e-6 [expr {1e-6 / 150}] 151]
    set result [thd $short [waveform $short {{0.3 1e7 0.0} {3e-5 7e7 0.2}}] $f]
    near [dict get $result hd7_v_db] -80.0 1e-6
} -result 1

# settling, a ramp on a 0.3 sine over 10 periods: leak d / (pi 10 0.3)
proc ramp_case {leak_db} {
    set drift [expr {10.0 ** ($leak_db / 20.0) * $::pi * 10 * 0.3}]
    set span [expr {[lindex $::times end] - [lindex $::times 0]}]
    set sine [waveform $::times {{0.3 1e7 0.0}}]
    lmap t $::times v $sine {
        expr {$v + $drift * ($t - [lindex $::times 0]) / $span}
    }
}

test settle-1 {a window that drifts for a leak of -80.1 dB is accepted} -body {
    dict exists [thd $times [ramp_case -80.1] $f] thd_db
} -result 1

test settle-2 {a window that drifts for a leak of -79.9 dB is refused} -body {
    thd $times [ramp_case -79.9] $f
} -returnCodes error -match glob -result {not settled: * a leak of -79.9 dB into each harmonic, more than the -80 dB allowed}

test settle-3 {a falling drift is refused as a rising one} -body {
    set falling [lmap v [ramp_case -79.9] sine [waveform $times {{0.3 1e7 0.0}}] {
        expr {2 * $sine - $v}
    }]
    thd $times $falling $f
} -returnCodes error -match glob -result {not settled: *}

# worst of
test worst-1 {worst of three codes, both orders} -body {
    list [worst {-52.1 -48.3 -55.0}] [worst {-55.0 -48.3 -52.1}] [worst {-48.3 -52.1}] [worst {-52.1 -48.3}]
} -result {{1 -48.3} {1 -48.3} {0 -48.3} {1 -48.3}}

test worst-2 {worst code by key, both orders} -body {
    list [worst_key {code0 -52.1 code8 -48.3 code15 -55.0}] [worst_key {code15 -55.0 code8 -48.3 code0 -52.1}] \
        [worst_key {code0 -48.3 code15 -52.1}] [worst_key {code15 -52.1 code0 -48.3}]
} -result {{code8 -48.3} {code8 -48.3} {code0 -48.3} {code0 -48.3}}

test worst-3 {NaN among the values} -body {
    worst {-52.1 NaN -48.3}
} -returnCodes error -result {value 1, "NaN", is not a number}

test worst-4 {no values} -body {
    worst {}
} -returnCodes error -result {no values to pick the worst from}

# IM3 of the cubic law, tones of 0.1 V at 10 and 10.1 MHz into 1 pF
set tone_amplitude 0.1
set two_tone [two_tone_terms $a1 $a3 $tone_amplitude 1e7 1.01e7]
set exact_im3 [expr {20.0 * log10(abs(0.75 * $a3 * $tone_amplitude**3)
                                  / ($a1 * $tone_amplitude + 2.25 * $a3 * $tone_amplitude**3))}]

test im3-1 {two-tone cubic from the capacitor voltage} -body {
    set result [im3 $long_times [waveform $long_times [integrate $two_tone 1e-12]] 1e7 1.01e7]
    list [near [dict get $result low_db] $exact_im3 0.01] [near [dict get $result high_db] $exact_im3 0.01] \
        [near [dict get $result low_v_db] [expr {$exact_im3 + 20.0 * log10(100.0 / 99.0)}] 0.01] \
        [near [dict get $result high_v_db] [expr {$exact_im3 + 20.0 * log10(101.0 / 102.0)}] 0.01] \
        [near [dict get $result v_db] [dict get $result low_v_db] 0.0]
} -result {1 1 1 1 1}

test im3-2 {two-tone cubic as a current} -body {
    set current [lmap t $long_times {
        set v [expr {$tone_amplitude * (sin(2.0 * $pi * 1e7 * $t) + sin(2.0 * $pi * 1.01e7 * $t))}]
        expr {$a1 * $v + $a3 * $v**3}
    }]
    set result [im3 $long_times $current 1e7 1.01e7]
    near [dict get $result low_v_db] $exact_im3 1e-6
} -result 1

# Tones of 0.4 V over 100 and 101 periods take d / (pi 100 0.4) as their leak.
proc two_tone_ramp {leak_db} {
    set drift [expr {10.0 ** ($leak_db / 20.0) * $::pi * 100 * 0.4}]
    set span [expr {[lindex $::long_times end] - [lindex $::long_times 0]}]
    lmap t $::long_times v [waveform $::long_times {{0.4 1e7 0.0} {0.4 1.01e7 0.3}}] {
        expr {$v + $drift * ($t - [lindex $::long_times 0]) / $span}
    }
}

test im3-settle-1 {two tones drifting for a leak of -80.1 dB are accepted} -body {
    dict exists [im3 $long_times [two_tone_ramp -80.1] 1e7 1.01e7] db
} -result 1

test im3-settle-2 {two tones drifting for a leak of -79.9 dB are refused} -body {
    im3 $long_times [two_tone_ramp -79.9] 1e7 1.01e7
} -returnCodes error -match glob -result {not settled: * a leak of -79.9 dB *}

# Products with current ratios of low and high dB against tones of 0.4 V
proc sides {low high} {
    set terms {{0.4 1e7 0.0} {0.4 1.01e7 0.3}}
    foreach {ratio_db product tone} [list $low 0.99e7 1e7 $high 1.02e7 1.01e7] {
        lappend terms [list [expr {0.4 * 10.0 ** ($ratio_db / 20.0) * $tone / $product}] $product 0.1]
    }
    set result [im3 $::long_times [waveform $::long_times $terms] 1e7 1.01e7]
    dict map {name value} $result {
        if {$name eq "side"} {
            set value
        } else {
            format %.4f $value
        }
    }
}

test im3-3 {higher side worse} -body {
    set result [sides -60.0 -55.0]
    dict with result {list $db $side $low_db $high_db}
} -result {-55.0000 high -60.0000 -55.0000}

test im3-4 {lower side worse} -body {
    set result [sides -55.0 -60.0]
    dict with result {list $db $side $low_db $high_db}
} -result {-55.0000 low -55.0000 -60.0000}

test im3-5 {tones in the wrong order} -body {
    im3 $long_times [lrepeat 2001 0.0] 1.01e7 1e7
} -returnCodes error -match glob -result {tones 1.01e7 and 1e7 Hz must satisfy*}

test im3-6 {upper tone beyond twice the lower} -body {
    im3 $long_times [lrepeat 2001 0.0] 1e7 2.1e7
} -returnCodes error -match glob -result {*must satisfy 0 < f1 < f2 < 2 f1}

# static harmonics of Iout = 120u v - 20u v^3 swept over +-0.6 V at 2 mV
set sweep [grid -0.6 0.002 601]
set sweep_iout [lmap v $sweep {expr {120e-6 * $v - 20e-6 * $v**3}}]

test static-1 {cubic at 0.5 V against the closed form} -body {
    set exact [expr {20.0 * log10((20e-6 * 0.125 / 4.0) / (120e-6 * 0.5 - 0.75 * 20e-6 * 0.125))}]
    set result [static_harmonics $sweep $sweep_iout 0.5]
    list [near [dict get $result hd3_db] $exact 0.01] [near [dict get $result thd_db] $exact 0.01] \
        [dict exists $result thd_v_db]
} -result {1 1 0}

test static-2 {amplitude at the sweep end} -body {
    set exact [expr {20.0 * log10((20e-6 * 0.216 / 4.0) / (120e-6 * 0.6 - 0.75 * 20e-6 * 0.216))}]
    near [dict get [static_harmonics $sweep $sweep_iout 0.6] hd3_db] $exact 0.01
} -result 1

test static-3 {amplitude beyond the sweep} -body {
    static_harmonics $sweep $sweep_iout 0.601
} -returnCodes error -result {amplitude 0.601 V is beyond the sweep -0.6 .. 0.6 V}

test static-4 {amplitude beyond the shorter side} -body {
    static_harmonics [lrange $sweep 50 end] [lrange $sweep_iout 50 end] 0.55
} -returnCodes error -match glob -result {amplitude 0.55 V is beyond the sweep -0.5* .. 0.6 V}

# input files
test file-1 {missing run list} -body {
    thd_figures $cases
} -returnCodes error -match glob -result {run list */cases/thd_runs.txt: file not found}

test file-2 {run list without runs} -body {
    thd_figures [file join $cases spectrum_list_empty]
} -returnCodes error -match glob -result {run list */spectrum_list_empty/thd_runs.txt: no runs listed}

test file-3 {run line without a frequency} -body {
    thd_figures [file join $cases spectrum_list_fields]
} -returnCodes error -match glob -result {run list *: line 2 has 1 fields, a name and 1 frequencies are expected}

test file-4 {run line with a bad frequency} -body {
    im3_figures [file join $cases spectrum_list_number]
} -returnCodes error -match glob -result {run list */im3_runs.txt: line 1, "1.01E+0x" is not a number}

test file-5 {listed table absent} -body {
    thd_figures [file join $cases spectrum_absent]
} -returnCodes error -match glob -result {*/thd_runs.txt line 2: thd table */thd_0p8.txt: file not found}

test file-6 {empty table} -body {
    thd_case spectrum_empty.txt
} -returnCodes error -match glob -result {*/thd_runs.txt line 1: thd table */thd_0p5.txt: file is empty}

test file-7 {two rows} -body {
    thd_case spectrum_short.txt
} -returnCodes error -match glob -result {*line 1: thd table */thd_0p5.txt: 2 rows, a window needs at least 3}

test file-8 {row with a field missing} -body {
    thd_case spectrum_short_row.txt
} -returnCodes error -match glob -result {*thd table */thd_0p5.txt: line 5 has 2 fields, header has 3}

test file-9 {garbled number} -body {
    thd_case spectrum_garbled.txt
} -returnCodes error -match glob -result {*thd table */thd_0p5.txt: line 4, column vod: "-2.31O7e-01" is not a number}

test file-10 {NaN} -body {
    thd_case spectrum_nan.txt
} -returnCodes error -match glob -result {*thd table */thd_0p5.txt: line 3, column vod: "nan" is not a number}

test file-11 {Inf} -body {
    thd_case spectrum_inf.txt
} -returnCodes error -match glob -result {*thd table */thd_0p5.txt: line 6, column vod: "1e+999" overflows}

test file-12 {no vod column} -body {
    thd_case spectrum_no_vod.txt
} -returnCodes error -match glob -result {*thd table */thd_0p5.txt: missing column vod}

test file-13 {vod in the place of the time scale} -body {
    thd_case spectrum_vod_first.txt
} -returnCodes error -match glob -result {*thd table */thd_0p5.txt: column vod comes first, where the time scale belongs}

test file-14 {run named twice} -body {
    thd_figures [file join $cases spectrum_list_twice]
} -returnCodes error -match glob -result {run list *: line 3, run 0p5 is listed twice}

# post scripts on synthetic runs
# Run 0p5 has current HD2 of -60 dB and HD3 of -52 dB and 2 mV at 2 f on vc,
# run 0p8 a cubic with current HD3 of -69.5 dB. The tables carry 9 digits as
# wrdata prints them, and run 0p5 names its scale window, as setscale does.
set thd_run [makeDirectory spectrum_thd]
write_text [file join $thd_run thd_runs.txt] "0p5 1E+07\n0p8 1E+07\n"

# The dc pair of the thd bench: Gm of 70 uA/V at VC = 1.235 V rising as exp(3 VC), so
# the sensitivity reads 3 per volt
proc pair_table {path} {
    set lines [list "v-sweep vid vod vc_forced"]
    foreach vc {1.23 1.23 1.24 1.24} vid {-0.02 0.02 -0.02 0.02} {
        set gm [expr {70e-6 * exp(3.0 * ($vc - 1.235))}]
        lappend lines [join [list [expr {2 * $vid}] $vid [format %.9e [expr {1e-4 + 2e3 * $gm * $vid}]] $vc]]
    }
    write_text $path [join $lines \n]\n
}
pair_table [file join $thd_run dc_pair.txt]
set terms [list {25e-6 1e7 0.0} {25e-9 2e7 0.5} [list [expr {25e-6 * 10 ** (-52 / 20.0)}] 3e7 -0.2]]
write_table [file join $thd_run thd_0p5.txt] {window vod vc} [list $times \
    [waveform $times [integrate $terms 1e-12]] [waveform $times {{5e-4 1e7 0.0} {2e-3 2e7 1.0}} 0.9]]
set a3_0p8 [cubic_a3 $a1 0.4 -69.5]
write_table [file join $thd_run thd_0p8.txt] {time vod} \
    [list $times [waveform $times [integrate [cubic_terms $a1 $a3_0p8 0.4 $f] 1e-12]]]

test thdpost-1 {figures of two runs} -body {
    lassign [run_post thd $thd_run] status output
    set figures [printed $output]
    set expected [list \
        thd_0p5_db [expr {10.0 * log10(1e-6 + 10 ** -5.2)}] \
        thd_0p5_v_db [expr {10.0 * log10(1e-6 / 4 + 10 ** -5.2 / 9)}] \
        hd2_0p5_db -60.0 hd3_0p5_db -52.0 hd3_0p5_v_db [expr {-52.0 - 20.0 * log10(3.0)}] \
        vc_2f_0p5_mV 2.0 hd3_vc_0p5_db [expr {20.0 * log10(0.5 * 2e-3 * 3.0)}] dlngm_dvc_per_V 3.0 \
        thd_0p8_db -69.5 thd_0p8_v_db [expr {-69.5 - 20.0 * log10(3.0)}] \
        hd2_0p8_db 0 hd3_0p8_db -69.5 hd3_0p8_v_db [expr {-69.5 - 20.0 * log10(3.0)}]]
    list $status [dict keys $figures] [lmap {name value} $expected {
        if {$name eq "hd2_0p8_db"} {
            expr {[dict get $figures $name] < -100.0}
        } else {
            near [dict get $figures $name] $value 1e-4
        }
    }]
} -result {0 {thd_0p5_db thd_0p5_v_db hd2_0p5_db hd3_0p5_db hd3_0p5_v_db vc_2f_0p5_mV hd3_vc_0p5_db thd_0p8_db thd_0p8_v_db hd2_0p8_db hd3_0p8_db hd3_0p8_v_db dlngm_dvc_per_V} {1 1 1 1 1 1 1 1 1 1 1 1 1}}

# cubic with current HD3 of -49.9 and -50.1 dB against a limit of -50 dB
set border_run [makeDirectory spectrum_border]
write_text [file join $border_run thd_runs.txt] "past 1E+07\ninside 1E+07\n"
pair_table [file join $border_run dc_pair.txt]
foreach {name hd3} {past -49.9 inside -50.1} {
    set terms [cubic_terms $a1 [cubic_a3 $a1 0.25 $hd3] 0.25 $f]
    write_table [file join $border_run thd_$name.txt] {time vod} \
        [list $times [waveform $times [integrate $terms 1e-12]]]
}

test thdpost-2 {-49.9 dB fails and -50.1 dB meets a limit of -50 dB} -body {
    lassign [run_post thd $border_run] status output
    set figures [printed $output]
    list $status [dict get $figures thd_past_db] [expr {[dict get $figures thd_past_db] <= -50}] \
        [dict get $figures thd_inside_db] [expr {[dict get $figures thd_inside_db] <= -50}]
} -result {0 -49.9 0 -50.1 1}

# Run 0p5 is good, and the window of run 0p8 ends 1 ns late.
set broken_run [makeDirectory spectrum_thd_broken]
write_text [file join $broken_run thd_runs.txt] "0p5 1E+07\n0p8 1E+07\n"
file copy [file join $thd_run thd_0p5.txt] [file join $broken_run thd_0p5.txt]
set late [grid 2e-6 1e-9 1002]
write_table [file join $broken_run thd_0p8.txt] {time vod} [list $late [waveform $late {{0.4 1e7 0.0}}]]

test thdpost-3 {a window of 10.01 periods prints no figure} -body {
    run_post thd $broken_run
} -match glob -result {1 {thdpost: */thd_runs.txt line 2: thd table */thd_0p8.txt: window of 1.001e-06 s holds 10.01 periods of 1e+07 Hz, not a whole number}}

test thdpost-4 {garbled table} -body {
    run_post thd [file join $cases spectrum_run_garbled]
} -match glob -result {1 {thdpost: */thd_runs.txt line 1: thd table */thd_0p5.txt: line 4, column vod: "-2.31O7e-01" is not a number}}

test thdpost-5 {SIGNOFF_DIR not set} -body {
    run_post thd ""
} -result {1 {thdpost: SIGNOFF_DIR is not set}}

test thdpost-6 {no run list} -body {
    run_post thd $cases
} -match glob -result {1 {thdpost: run list */thd_runs.txt: file not found}}

set im3_run [makeDirectory spectrum_im3]
write_text [file join $im3_run im3_runs.txt] "im3 1E+07 1.01E+07\n"
write_table [file join $im3_run im3.txt] {time vod} \
    [list $long_times [waveform $long_times [integrate $two_tone 1e-12]]]

test im3post-1 {figures of the two-tone cubic} -body {
    lassign [run_post im3 $im3_run] status output
    set figures [printed $output]
    list $status [dict keys $figures] \
        [near [dict get $figures im3_db] $exact_im3 0.01] \
        [near [dict get $figures im3_v_db] [expr {$exact_im3 + 20.0 * log10(100.0 / 99.0)}] 0.01] \
        [near [dict get $figures im3_low_db] $exact_im3 0.01] \
        [near [dict get $figures im3_high_db] $exact_im3 0.01]
} -result {0 {im3_db im3_v_db im3_low_db im3_high_db} 1 1 1 1}

set im3_broken [makeDirectory spectrum_im3_broken]
write_text [file join $im3_broken im3_runs.txt] "im3 1E+07 1.01E+07\n"
write_table [file join $im3_broken im3.txt] {time vc} [list $long_times [lrepeat 2001 0.9]]

test im3post-2 {table without vod} -body {
    run_post im3 $im3_broken
} -match glob -result {1 {im3post: */im3_runs.txt line 1: im3 table */im3.txt: missing column vod}}

test im3post-3 {run line without the second tone} -body {
    run_post im3 [file join $cases spectrum_list_fields]
} -match glob -result {1 {im3post: run list */im3_runs.txt: line 1 has 2 fields, a name and 2 frequencies are expected}}

cleanupTests
