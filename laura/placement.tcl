# Layout generator: rows of devices and regions stacked upwards

proc laura::layout::grid {value step} {
    return [expr {int(ceil($value / double($step))) * $step}]
}

proc laura::layout::by_column {a b} {
    return [expr {[dict get $a col] - [dict get $b col]}]
}

proc laura::layout::tallest {row} {
    set tallest 0
    foreach device $row {
        set tallest [expr {max($tallest, round([dict get $device w] * 1000))}]
    }
    return $tallest
}

# Rows of each region in declared order, with every device's x, centred on x = 0
proc laura::layout::place_rows {cell cellname} {
    variable device_gap
    variable row_margin
    variable skirts
    set regions [dict create]
    dict for {region info} [dict get $cell regions] {
        if {[dict get $info kind] eq "cap"} {
            continue
        }
        set rows [dict create]
        foreach device [dict get $cell devices] {
            if {[dict get $device region] eq $region} {
                dict lappend rows [dict get $device row] $device
            }
        }
        if {[dict size $rows] == 0} {
            continue
        }
        set sorted {}
        set places {}
        set widest 0
        foreach row [lsort -integer [dict keys $rows]] {
            set devices [lsort -command laura::layout::by_column [dict get $rows $row]]
            set span [expr {1460 + ([llength $devices] - 1) * $device_gap}]
            foreach device $devices {
                incr span [lindex [footprint $device] 1]
            }
            set widest [expr {max($widest, $span)}]

            # devices right of the axis are mirrored
            set x [expr {730 - [grid [expr {$span / 2}] 10]}]
            set xs {}
            foreach device $devices {
                set width [lindex [footprint $device] 1]
                lappend xs $x [expr {2 * $x + $width > 0}]
                incr x [expr {$width + $device_gap}]
            }
            lappend sorted $devices
            lappend places $xs
        }
        set kind [dict get $info kind]
        dict set regions $region [dict create kind $kind body [dict get $info body] rows $sorted \
            places $places inner [grid [expr {$widest / 2 + $row_margin}] 10] skirt [dict get $skirts $kind]]
    }
    if {[dict size $regions] == 0} {
        fail $cellname "no transistor to draw"
    }
    return $regions
}

proc laura::layout::channel_height {levels} {
    variable track_pitch
    if {$levels == 0} {
        return 1000
    }
    return [expr {1600 + ($levels - 1) * $track_pitch}]
}

# Regions stacked upwards. Each row gets {y0 tallest channel}, where y0 is the
# bottom of its diffusion and channel the bottom of the channel above it.
proc laura::layout::stack {regions tracks} {
    variable region_gap
    variable interior_margin
    set base 0
    dict for {region info} $regions {
        set skirt [dict get $info skirt]
        set y1 [expr {$base + $skirt}]
        set y [expr {$y1 + 205 + $interior_margin}]
        set floors {}
        set k 0
        foreach row [dict get $info rows] {
            set y0 [expr {$y + 710}]
            set tallest [tallest $row]
            set channel [expr {$y0 + $tallest + 1550}]
            lappend floors [list $y0 $tallest $channel]
            set y [expr {$channel + [channel_height [dict get $tracks [list $region $k] levels]]}]
            incr k
        }
        set y2 [expr {$y + 1205}]
        dict set regions $region floors $floors
        dict set regions $region y1 $y1
        dict set regions $region y2 $y2
        dict set regions $region top [expr {$y2 + $skirt}]
        set base [expr {$y2 + $skirt + $region_gap}]
    }
    return $regions
}
