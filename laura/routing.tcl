# Layout generator: stubs, met3 tracks and met4 trunks

# {channel: {{net x} ...}}, a channel being {region row}. The guard rings come
# down into the top channel of their region, left of every device.
proc laura::layout::stub_columns {regions} {
    set stubs [dict create]
    dict for {region info} $regions {
        set rows [dict get $info rows]
        for {set k 0} {$k < [llength $rows]} {incr k} {
            foreach device [lindex $rows $k] {x flip} [lindex [dict get $info places] $k] {
                set width [lindex [footprint $device] 1]
                foreach {pin dx dy} [terminals $device] {
                    if {$flip} {
                        set dx [expr {$width - $dx}]
                    }
                    dict lappend stubs [list $region $k] [list [dict get $device pins $pin] [expr {$x + $dx}]]
                }
            }
        }
        set top [list $region [expr {[llength $rows] - 1}]]
        set inner [dict get $info inner]
        dict lappend stubs $top [list [dict get $info body] [expr {800 - $inner}]]
        if {[dict get $info kind] eq "dnw"} {
            dict lappend stubs $top [list VDD [expr {1600 - $inner}]]
        }
    }
    return $stubs
}

# The partner of a net named as one side of a pair, such as OUTP and OUTN or SA1 and SB1
proc laura::layout::partner {net nets} {
    for {set k [expr {[string length $net] - 1}]} {$k >= 0} {incr k -1} {
        set swap [string map {P N N P A B B A} [string index $net $k]]
        if {$swap ne [string index $net $k]} {
            set other [string replace $net $k $k $swap]
            if {$other in $nets} {
                return $other
            }
        }
    }
    return ""
}

# {net: x} of the met4 trunks, each near the middle of its stubs. The two nets of
# a pair take mirrored slots.
proc laura::layout::place_trunks {stubs pins half_width cellname} {
    variable trunk_pitch
    set reach [dict create]
    set channels [dict create]
    dict for {channel list} $stubs {
        foreach stub $list {
            lassign $stub net x
            dict lappend reach $net $x
            dict set channels $net $channel 1
        }
    }
    set nets $pins
    dict for {net found} $channels {
        if {[dict size $found] > 1 && $net ni $nets} {
            lappend nets $net
        }
    }
    set middle [dict create]
    foreach net $nets {
        set xs [expr {[dict exists $reach $net] ? [lsort -integer [dict get $reach $net]] : 0}]
        dict set middle $net [lindex $xs [expr {[llength $xs] / 2}]]
    }

    set limit [expr {($half_width - 1000) / $trunk_pitch}]
    set taken [dict create]
    set trunks [dict create]
    foreach net $nets {
        set other [partner $net $nets]
        if {$other eq "" || [dict exists $trunks $net] || [dict exists $trunks $other]} {
            continue
        }
        set mine [dict get $middle $net]
        set theirs [dict get $middle $other]
        set want [expr {max(1, round((abs($mine) + abs($theirs)) / 2.0 / $trunk_pitch))}]
        set slot [free_slot $want $taken $limit 1]
        if {$slot eq ""} {
            fail $cellname "no room for the trunks of $net and $other"
        }
        set side [expr {$mine <= $theirs ? -1 : 1}]
        dict set trunks $net [expr {$side * $slot * $trunk_pitch}]
        dict set trunks $other [expr {-$side * $slot * $trunk_pitch}]
        dict set taken $slot 1
        dict set taken [expr {-$slot}] 1
    }

    set rest {}
    foreach net $nets {
        if {![dict exists $trunks $net]} {
            set count [expr {[dict exists $reach $net] ? [llength [dict get $reach $net]] : 0}]
            lappend rest [list $net $count]
        }
    }
    foreach entry [lsort -integer -decreasing -index 1 [lsort -index 0 $rest]] {
        set net [lindex $entry 0]
        set slot [free_slot [expr {round([dict get $middle $net] / double($trunk_pitch))}] $taken $limit 0]
        if {$slot eq ""} {
            fail $cellname "no room for the trunk of $net"
        }
        dict set trunks $net [expr {$slot * $trunk_pitch}]
        dict set taken $slot 1
    }
    return $trunks
}

# The free slot nearest want; a mirrored slot needs its twin free as well
# nearest free slot, with free neighbours if close by
proc laura::layout::free_slot {want taken limit mirrored} {
    foreach {reach spread} [list 5 1 [expr {2 * $limit}] 0] {
        for {set step 0} {$step <= $reach} {incr step} {
            foreach slot [list [expr {$want + $step}] [expr {$want - $step}]] {
                set twin [expr {-$slot}]
                set needed [list $slot]
                if {$mirrored} {
                    lappend needed $twin
                }
                if {abs($slot) > $limit || ($mirrored && $slot < 1)} {
                    continue
                }
                set clear 1
                foreach one $needed {
                    foreach near [expr {$spread ? [list [expr {$one - 1}] $one [expr {$one + 1}]] : $one}] {
                        if {[dict exists $taken $near]} {
                            set clear 0
                        }
                    }
                }
                if {$clear} {
                    return $slot
                }
            }
        }
    }
    return ""
}

# Left-edge packing of each channel's tracks: {channel: {levels N spans {{net left right level} ...}}}
proc laura::layout::pack_tracks {stubs trunks} {
    set tracks [dict create]
    dict for {channel list} $stubs {
        set spans [dict create]
        foreach stub $list {
            lassign $stub net x
            dict lappend spans $net $x
        }
        set intervals {}
        dict for {net xs} $spans {
            if {[dict exists $trunks $net]} {
                lappend xs [dict get $trunks $net]
            }
            set xs [lsort -integer $xs]
            lappend intervals [list $net [expr {[lindex $xs 0] - 300}] [expr {[lindex $xs end] + 300}]]
        }
        set ends {}
        set assigned {}
        foreach interval [lsort -integer -index 1 $intervals] {
            lassign $interval net left right
            set level [llength $ends]
            for {set j 0} {$j < [llength $ends]} {incr j} {
                if {[lindex $ends $j] + 400 <= $left} {
                    set level $j
                    break
                }
            }
            if {$level == [llength $ends]} {
                lappend ends $right
            } else {
                lset ends $level $right
            }
            lappend assigned [list $net $left $right $level]
        }
        dict set tracks $channel [dict create levels [llength $ends] spans $assigned]
    }
    return $tracks
}

proc laura::layout::track_y {bottom level} {
    variable track_pitch
    return [expr {$bottom + 800 + $level * $track_pitch}]
}

# {net: {low high}} of each trunk, from its lowest via3 to its highest. A pin
# with nothing on it gets a short trunk for its label near the top.
proc laura::layout::trunk_spans {regions tracks trunks top} {
    set spans [dict create]
    dict for {region info} $regions {
        set k 0
        foreach floor [dict get $info floors] {
            foreach span [dict get $tracks [list $region $k] spans] {
                lassign $span net left right level
                set y [track_y [lindex $floor 2] $level]
                if {![dict exists $spans $net]} {
                    dict set spans $net [list $y $y]
                }
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
            }
            incr k
        }
    }
    dict for {net x} $trunks {
        if {![dict exists $spans $net]} {
            dict set spans $net [list [expr {$top - 500}] [expr {$top - 500}]]
        }
    }
    return $spans
}
