# Runs every tests/*.test file in its own tclsh and sums the results
set testdir [file dirname [file normalize [info script]]]
set shell [info nameofexecutable]
set totals [dict create passed 0 failed 0 skipped 0]

foreach file [lsort [glob -nocomplain -directory $testdir *.test]] {
    set name [file tail $file]
    set status [catch {exec $shell $file {*}$argv 2>@1} output]
    puts $output

    # A file that dies before cleanupTests, or exits nonzero, counts as one
    # failure so that a broken file can never pass quietly.
    set stats "^$name:\tTotal\t\[0-9\]+\tPassed\t(\[0-9\]+)\tSkipped\t(\[0-9\]+)\tFailed\t(\[0-9\]+)$"
    if {![regexp -line $stats $output -> passed skipped failed]} {
        puts "$name: no test summary, counted as one failure"
        dict incr totals failed
        continue
    }
    if {$status != 0 && $failed == 0} {
        puts "$name: exited with an error, counted as one failure"
        set failed 1
    }
    dict incr totals passed $passed
    dict incr totals skipped $skipped
    dict incr totals failed $failed
}

puts "[dict get $totals skipped] skipped"
puts "[dict get $totals passed] passed, [dict get $totals failed] failed"
exit [expr {[dict get $totals failed] == 0 ? 0 : 1}]
