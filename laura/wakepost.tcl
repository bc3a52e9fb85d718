# Figures of the wake bench, run after ngspice in $SIGNOFF_DIR
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here wake.tcl]

if {[catch {laura::wake::post} message]} {
    puts stderr "wakepost: $message"
    exit 1
}
