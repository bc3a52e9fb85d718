# LAURA package loader
namespace eval laura {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach part {sizes spec circuit netlist bench layout layoutcheck placement routing drawing measure spectrum ngspice wake tune power extract model report} {
    set path [file join [file dirname [info script]] $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}

package provide laura 0.1
