# Figures of the pd bench, run after ngspice in $SIGNOFF_DIR
source [file join [file dirname [file normalize [info script]]] power.tcl]

if {[catch {laura::power::post} message]} {
    puts stderr "pdpost: $message"
    exit 1
}
