# SPICE netlists of gm_core and gm_cell
namespace eval laura::netlist {}

proc laura::netlist::number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

proc laura::netlist::device_line {device} {
    set pins [dict get $device pins]
    set model [dict get $device model]
    set name X[dict get $device name]
    if {[string match *cap_mim* $model]} {
        return [format "%s %s %s %s w=%s l=%s" $name \
            [dict get $pins c1] [dict get $pins c2] $model \
            [number [dict get $device w]] [number [dict get $device l]]]
    }

    # The kit models take w as the total width of all fingers
    set nf [dict get $device nf]
    set total [expr {[dict get $device w] * $nf}]
    return [format "%s %s %s %s %s %s w=%s l=%s nf=%d" $name \
        [dict get $pins d] [dict get $pins g] [dict get $pins s] [dict get $pins b] \
        $model [number $total] [number [dict get $device l]] $nf]
}

proc laura::netlist::subckt {name cell source} {
    set lines [list "* $name, written by laura/netlist.tcl from $source" \
        ".subckt $name [join [dict get $cell pins]]"]
    foreach device [dict get $cell devices] {
        lappend lines [device_line $device]
    }
    foreach sub [dict get $cell subcells] {
        set nets {}
        foreach {pin net} [dict get $sub conns] {
            lappend nets $net
        }
        lappend lines "[dict get $sub name] [join $nets] [dict get $sub cell]"
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

proc laura::netlist::write {cells directory source} {
    file mkdir $directory
    set written {}
    foreach name {gm_core gm_cell} {
        set path [file join $directory $name.spice]
        set channel [open $path w]
        puts -nonewline $channel [subckt $name [dict get $cells $name] $source]
        close $channel
        lappend written $path
    }
    return $written
}
