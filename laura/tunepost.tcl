# Figures of the tune bench, run after ngspice in $SIGNOFF_DIR
set here [file dirname [file normalize [info script]]]
foreach part {measure sizes spec tune} {
    source [file join $here $part.tcl]
}

if {[catch {laura::tune::post [file join [file dirname $here] spec gm_cell.spec]} message]} {
    puts stderr "tunepost: $message"
    exit 1
}
