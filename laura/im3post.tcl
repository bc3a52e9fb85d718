# Figures of the im3 bench, run after ngspice in $SIGNOFF_DIR
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spectrum.tcl]

if {[catch {laura::spectrum::post im3} message]} {
    puts stderr "im3post: $message"
    exit 1
}
