# Runs every tests/*.test file in its own tclsh and sums the results
set testdir [file dirname [file normalize [info script]]]
set shell [info nameofexecutable]
set totals [dict create passed 0 failed 0 skipped 0]

# A test listed as laura:miss:NAME in signoff/pending is a known miss: its
# failure is printed and counted but does not fail the run. Once it passes,
# the run fails until its row is removed.
set listed {}
set pending [file join $testdir .. signoff pending]
if {[file isfile $pending]} {
    set channel [open $pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^laura:miss:(\S+)} $line -> name]} {
            lappend listed $name
        }
    }
    close $channel
}
# -j N runs N files side by side, one per core by default. Each file has its
# own temporary folder under build/tests, so they do not meet there.
set jobs 1
if {![catch {exec nproc} cores] && [string is digit -strict $cores] && $cores > 0} {
    set jobs $cores
}
if {[lindex $argv 0] eq "-j"} {
    set jobs [lindex $argv 1]
    if {![string is digit -strict $jobs] || $jobs < 1} {
        puts "all.tcl: -j takes a whole number of files at a time, not \"$jobs\""
        exit 2
    }
    set argv [lrange $argv 2 end]
}

# files side by side, each one's output printed whole when it ends. The files
# that simulate longest start first, so that no core waits at the end.
set queue [lsort [glob -nocomplain -directory $testdir *.test]]
foreach slow {thdbench.test prediction.test} {
    set index [lsearch -exact $queue [file join $testdir $slow]]
    if {$index >= 0} {
        set queue [linsert [lreplace $queue $index $index] 0 [file join $testdir $slow]]
    }
}
set running 0
array set outputs {}
array set statuses {}

proc start_next {} {
    global queue running jobs shell argv
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue file]
        set channel [open |[list $shell $file {*}$argv 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $file]
        incr running
    }
}

proc collect {channel file} {
    global outputs statuses running
    append outputs($file) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set statuses($file) [catch {close $channel}]
    puts [string trimright $outputs($file) \n]
    flush stdout
    incr running -1
    start_next
    if {$running == 0} {
        set ::finished 1
    }
}

start_next
if {$running > 0} {
    vwait finished
}

set failed_names {}
set defined {}
set broken 0

foreach file [lsort [glob -nocomplain -directory $testdir *.test]] {
    set name [file tail $file]
    set status $statuses($file)
    set output $outputs($file)

    set channel [open $file r]
    set text [read $channel]
    close $channel
    foreach miss $listed {
        if {[regexp -line "^test [list $miss]\\s" $text]} {
            lappend defined $miss
        }
    }

    # A file that dies before cleanupTests, or exits nonzero, counts as one
    # failure so that a broken file can never pass quietly.
    set stats "^$name:\tTotal\t\[0-9\]+\tPassed\t(\[0-9\]+)\tSkipped\t(\[0-9\]+)\tFailed\t(\[0-9\]+)$"
    if {![regexp -line $stats $output -> passed skipped failed]} {
        puts "$name: no test summary, counted as one failure"
        dict incr totals failed
        incr broken
        continue
    }
    if {$status != 0 && $failed == 0} {
        puts "$name: exited with an error, counted as one failure"
        set failed 1
        incr broken
    }
    foreach {line test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend failed_names $test
    }
    dict incr totals passed $passed
    dict incr totals skipped $skipped
    dict incr totals failed $failed
}

set unlisted {}
set missed {}
foreach test $failed_names {
    if {$test in $listed} {
        lappend missed $test
    } else {
        lappend unlisted $test
    }
}
set mended {}
foreach test $defined {
    if {$test ni $failed_names} {
        lappend mended $test
    }
}
if {[llength $missed] > 0} {
    puts "missed, as listed in signoff/pending: [join $missed {, }]"
}
if {[llength $mended] > 0} {
    puts "passed but still listed as laura:miss in signoff/pending: [join $mended {, }]"
}
if {[dict get $totals failed] != [llength $failed_names] + $broken} {
    puts "the failed count does not match the failed tests found in the output"
    incr broken
}
puts "[dict get $totals skipped] skipped"
puts "[dict get $totals passed] passed, [dict get $totals failed] failed"
exit [expr {[llength $unlisted] == 0 && [llength $mended] == 0 && $broken == 0 ? 0 : 1}]
