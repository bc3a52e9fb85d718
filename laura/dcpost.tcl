# Figures of the dc bench, run after ngspice in $SIGNOFF_DIR
source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {[catch {laura::measure::dcpost} message]} {
    puts stderr "dcpost: $message"
    exit 1
}
