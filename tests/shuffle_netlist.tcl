# Writes a SPICE netlist with the element lines of each subcircuit in a shuffled order
# usage: tclsh shuffle_netlist.tcl IN OUT ?SEED?
proc random_index {count} {
    # Park-Miller minimal standard generator, so the order is the same on every machine
    set ::state [expr {($::state * 16807) % 2147483647}]
    return [expr {$::state % $count}]
}

lassign $argv input output seed
if {$output eq "" || [llength $argv] > 3} {
    puts stderr "usage: tclsh shuffle_netlist.tcl IN OUT ?SEED?"
    exit 2
}
if {$seed eq ""} {
    set seed 1
}
if {![string is integer -strict $seed] || $seed < 1 || $seed >= 2147483647} {
    puts stderr "shuffle_netlist: seed \"$seed\" is not a whole number from 1 to 2147483646"
    exit 2
}
set ::state $seed

set channel [open $input r]
set lines [split [read -nonewline $channel] \n]
close $channel

# group continuation lines with the line they continue
set entries {}
foreach line $lines {
    if {[string match +* $line] && [llength $entries] > 0} {
        lset entries end [list {*}[lindex $entries end] $line]
    } else {
        lappend entries [list $line]
    }
}

# shuffle the elements between .subckt and .ends, Fisher-Yates
set result {}
set body {}
set inside 0
foreach entry $entries {
    set first [string tolower [lindex $entry 0]]
    if {[string match .subckt* $first]} {
        set inside 1
        lappend result $entry
    } elseif {[string match .ends* $first]} {
        for {set i [expr {[llength $body] - 1}]} {$i > 0} {incr i -1} {
            set j [random_index [expr {$i + 1}]]
            set swap [lindex $body $i]
            lset body $i [lindex $body $j]
            lset body $j $swap
        }
        lappend result {*}$body $entry
        set body {}
        set inside 0
    } elseif {$inside} {
        lappend body $entry
    } else {
        lappend result $entry
    }
}
if {$inside} {
    puts stderr "shuffle_netlist: $input has a .subckt without .ends"
    exit 1
}

set channel [open $output w]
foreach entry $result {
    puts $channel [join $entry \n]
}
close $channel
