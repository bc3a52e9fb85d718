# Figures of the thd bench, run after ngspice in $SIGNOFF_DIR
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spectrum.tcl]

if {[catch {laura::spectrum::post thd} message]} {
    puts stderr "thdpost: $message"
    exit 1
}
