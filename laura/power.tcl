# Power-down figures: the shunt resistance that the sleep current was simulated with
namespace eval laura::power {}

# rshunt of the run's own deck, from its .option lines
proc laura::power::rshunt {path} {
    if {![file isfile $path]} {
        error "deck $path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # ngspice takes .opt as .option, carries a statement on + lines and uses the
    # last rshunt it reads, so every setting in every form is counted
    set statements {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $statements] > 0} {
            lset statements end "[lindex $statements end] $rest"
        } else {
            lappend statements $line
        }
    }
    set found {}
    foreach statement $statements {
        if {[regexp -nocase {^\s*\.opt(ion)?s?\s} $statement]} {
            foreach {setting value} [regexp -all -inline -nocase {\mrshunt\s*=\s*(\S+)} $statement] {
                lappend found $value
            }
        }
    }
    if {[llength $found] != 1} {
        error "deck $path: [llength $found] rshunt settings, not one"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        error "deck $path: rshunt \"$value\" is not a positive number"
    }
    return [expr {double($value)}]
}

proc laura::power::post {{channel stdout}} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    puts $channel [format "rshunt_ohm = %.6g" [rshunt [file join $::env(SIGNOFF_DIR) run.sp]]]
}
