package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
file mkdir [file join $testdir .. build tests runner]
configure -tmpdir [file join $testdir .. build tests runner]

# A project tree with the runner, one test file and a pending list
proc run_tree {name tests pending} {
    set root [makeDirectory runner_$name]
    file mkdir [file join $root tests] [file join $root signoff]
    file copy -force [file join $::testdir all.tcl] [file join $root tests all.tcl]
    set channel [open [file join $root tests sample.test] w]
    puts $channel "package require tcltest 2.5\nnamespace import tcltest::*"
    foreach {test result} $tests {
        puts $channel [list test $test {sample} -body {expr {1 + 1}} -result $result]
    }
    puts $channel cleanupTests
    close $channel
    set channel [open [file join $root signoff pending] w]
    puts -nonewline $channel $pending
    close $channel

    set status [catch {exec [info nameofexecutable] [file join $root tests all.tcl]} output]
    regsub {\nchild process exited abnormally$} $output {} output
    set lines [split [string trim $output] \n]
    list $status [lindex $lines end] [lsearch -inline -glob $lines {*signoff/pending*}]
}

test runner-listed-miss {a failing test listed as a miss does not fail the run} -body {
    run_tree listed {good 2 known 3} "laura:miss:known   reason\n"
} -result {0 {1 passed, 1 failed} {missed, as listed in signoff/pending: known}}

test runner-unlisted {a failing test that is not listed fails the run} -body {
    run_tree unlisted {good 2 known 3} "laura:miss:other   reason\n"
} -result {1 {1 passed, 1 failed} {}}

test runner-mended {a listed test that passes fails the run until its row goes} -body {
    run_tree mended {good 2 known 2} "laura:miss:known   reason\n"
} -result {1 {2 passed, 0 failed} {passed but still listed as laura:miss in signoff/pending: known}}

test runner-empty-pending {with an empty pending list every failure counts} -body {
    run_tree empty {good 2 known 3} ""
} -result {1 {1 passed, 1 failed} {}}

# Several files, run side by side with the runner's arguments
proc run_files {name files pending args} {
    set root [makeDirectory runner_$name]
    file mkdir [file join $root tests] [file join $root signoff]
    file copy -force [file join $::testdir all.tcl] [file join $root tests all.tcl]
    foreach {file body} $files {
        set channel [open [file join $root tests $file] w]
        puts $channel "package require tcltest 2.5\nnamespace import tcltest::*\n$body"
        close $channel
    }
    set channel [open [file join $root signoff pending] w]
    puts -nonewline $channel $pending
    close $channel

    set status [catch {exec [info nameofexecutable] [file join $root tests all.tcl] {*}$args} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [lindex [split [string trim $output] \n] end]
}

set slow {test slow {waits} -body {after 300; expr {1 + 1}} -result 2
test slow_wrong {waits} -body {after 300; expr {1 + 1}} -result 3
cleanupTests}
set quick {test quick {at once} -body {expr {2 + 2}} -result 4
cleanupTests}

test runner-side-by-side {files run two at a time are all counted} -body {
    run_files side [list a.test $slow b.test $quick c.test $quick] "laura:miss:slow_wrong   reason\n" -j 2
} -result {0 {3 passed, 1 failed}}

test runner-one-at-a-time {one file at a time gives the same count} -body {
    run_files single [list a.test $slow b.test $quick c.test $quick] "laura:miss:slow_wrong   reason\n" -j 1
} -result {0 {3 passed, 1 failed}}

test runner-broken-beside {a file that dies beside others counts as one failure} -body {
    run_files broken [list a.test $slow b.test {error "broken file"}] "laura:miss:slow_wrong   reason\n" -j 2
} -result {1 {1 passed, 2 failed}}

test runner-bad-jobs {a count of files that is not a whole number is refused} -body {
    run_files jobs [list a.test $quick] "" -j two
} -result {1 {all.tcl: -j takes a whole number of files at a time, not "two"}}

test runner-zero-jobs {zero files at a time is refused} -body {
    run_files zero [list a.test $quick] "" -j 0
} -result {1 {all.tcl: -j takes a whole number of files at a time, not "0"}}

cleanupTests
