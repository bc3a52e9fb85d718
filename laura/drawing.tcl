# Layout generator: shapes, transistors and cells as Magic commands

# Shapes

proc laura::layout::reset {} {
    variable paint [dict create]
    variable labels {}
}

proc laura::layout::rect {layer x1 y1 x2 y2} {
    variable paint
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % 5} {
            error "laura::layout: $layer shape at $x1 $y1 $x2 $y2 is off the 5 nm grid"
        }
    }
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    dict lappend paint $layer [list $x1 $y1 $x2 $y2]
}

proc laura::layout::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc laura::layout::um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

proc laura::layout::label {net layer x y} {
    variable labels
    lappend labels [list $net $layer [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]]
}

# The cell is created in memory before it is loaded, so that a stale .mag file of
# the same name is never read. Contacts are painted after the layers they join.
proc laura::layout::emit {cellname} {
    variable paint
    variable labels
    variable order
    set text [list "cellname create $cellname" "load $cellname" "box values 0 0 0 0"]
    foreach layer $order {
        if {![dict exists $paint $layer]} {
            continue
        }
        lappend text "# $layer"
        foreach box [dict get $paint $layer] {
            lappend text "r $layer [join [lmap value $box {um $value}]]"
        }
    }
    if {[llength $labels] > 0} {
        lappend text "# pin labels"
    }
    foreach label $labels {
        lassign $label name layer x1 y1 x2 y2
        lappend text "l [list $name] $layer [um $x1] [um $y1] [um $x2] [um $y2]"
    }
    return $text
}

# A tap strip along a centre line, diffusion 0.41 um wide under li 0.33 um wide.
# extend is how far the strip runs past the ends of the line, and inset keeps
# the cuts that far inside them. A tie at an x or y along the line adds an mcon
# and met1 to its cut.
#
# Every cut becomes a node of the RC extraction, and the well under the strips
# meshes all of them together, so we keep the cuts sparse. Full contact rows gave
# gm_cell some 50,000 resistors and made every extracted bench crawl.
proc laura::layout::tap {type x1 y1 x2 y2 {extend 205} {inset 0} {ties {}}} {
    variable tap_pitch
    if {$type eq "p"} {
        lassign {psd psc} diffusion contact
    } else {
        lassign {nsd nsc} diffusion contact
    }
    set horizontal [expr {$y1 == $y2}]
    lassign [expr {$horizontal ? [list $x1 $x2 $y1] : [list $y1 $y2 $x1]}] from to across
    if {$from > $to} {
        lassign [list $to $from] from to
    }

    foreach {layer half along} [list $diffusion 205 $extend li 165 [expr {min($extend, 165)}]] {
        if {$horizontal} {
            rect $layer [expr {$from - $along}] [expr {$across - $half}] [expr {$to + $along}] [expr {$across + $half}]
        } else {
            rect $layer [expr {$across - $half}] [expr {$from - $along}] [expr {$across + $half}] [expr {$to + $along}]
        }
    }

    # cuts, evenly spread and clear of the ties
    set first [expr {$from + $inset}]
    set last [expr {$to - $inset}]
    if {$last - $first < 500} {
        set first [expr {($from + $to) / 10 * 5}]
        set last $first
    }
    set count [expr {int(ceil(($last - $first) / double($tap_pitch)))}]
    set spots $ties
    for {set k 0} {$k <= $count} {incr k} {
        set spot [expr {round(($first + ($last - $first) * $k / double(max($count, 1))) / 5.0) * 5}]
        if {[clear $spot $ties 500]} {
            lappend spots $spot
        }
    }
    foreach spot $spots {
        lassign [expr {$horizontal ? [list $spot $across] : [list $across $spot]}] x y
        square $contact $x $y 85
        if {$spot in $ties} {
            square mcon $x $y 85
            square m1 $x $y 165
        }
    }
}

proc laura::layout::clear {value others distance} {
    foreach other $others {
        if {abs($value - $other) < $distance} {
            return 0
        }
    }
    return 1
}

# A ring of tap strips, with its ties on the top side
proc laura::layout::ring {type x1 y1 x2 y2 {ties {}}} {
    tap $type $x1 $y1 $x2 $y1
    tap $type $x1 $y2 $x2 $y2 205 0 $ties
    tap $type $x1 $y1 $x1 $y2
    tap $type $x2 $y1 $x2 $y2
}

proc laura::layout::via1 {x y} {
    square via1 $x $y 130
    square m1 $x $y 180
    square m2 $x $y 180
}

proc laura::layout::via2 {x y} {
    square via2 $x $y 140
    square m2 $x $y 190
    square m3 $x $y 200
}

proc laura::layout::via3 {x y} {
    square via3 $x $y 160
    square m3 $x $y 200
    square m4 $x $y 200
}

# Transistors

# finger pitch and diffusion width
proc laura::layout::footprint {device} {
    set length [expr {round([dict get $device l] * 1000)}]
    set pitch [expr {330 + $length}]
    return [list $pitch [expr {310 + [dict get $device nf] * $pitch}]]
}

# Where each terminal's stub starts, as {pin x y} from the lower left corner of the
# diffusion of an unflipped device. The drain's is on the drain column nearest the middle.
proc laura::layout::terminals {device} {
    lassign [footprint $device] pitch width
    set w [expr {round([dict get $device w] * 1000)}]
    set drain ""
    for {set k 1} {$k <= [dict get $device nf]} {incr k 2} {
        set cx [expr {70 + $k * $pitch + 85}]
        if {$drain eq "" || abs(2 * $cx - $width) < abs(2 * $drain - $width)} {
            set drain $cx
        }
    }
    return [list g -550 [expr {$w + 465}] s [expr {$width + 550}] -510 d $drain [expr {$w + 1060}]]
}

# One transistor with its diffusion's lower left corner at x0 y0; returns its stubs
# as {pin x y}. Sources are strapped on met1 below the diffusion, drains above it,
# and the gates meet on a poly bar that li carries to the left.
proc laura::layout::transistor {device x0 y0 flip} {
    variable models
    variable gates
    set w [expr {round([dict get $device w] * 1000)}]
    set length [expr {round([dict get $device l] * 1000)}]
    set nf [dict get $device nf]
    lassign [footprint $device] pitch width
    if {[dict get $models [dict get $device model]] eq "n"} {
        lassign {ndiff ndc} diffusion contact
    } else {
        lassign {pdiff pdc} diffusion contact
    }
    set gate [dict get $gates [dict get $device model]]
    set stubs [terminals $device]
    set shapes [list [list $diffusion 0 0 $width $w]]

    # gates
    set half [expr {$length / 10 * 5}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {320 + $k * $pitch}]
        lappend shapes [list poly $gx -130 [expr {$gx + $length}] [expr {$w + 630}]] \
            [list $gate $gx 0 [expr {$gx + $length}] $w]
    }
    set cut_left [expr {320 + $half - 85}]
    set cut_right [expr {320 + ($nf - 1) * $pitch + $half + 85}]
    lappend shapes [list pc $cut_left [expr {$w + 380}] $cut_right [expr {$w + 550}]] \
        [list poly [expr {$cut_left - 80}] [expr {$w + 300}] [expr {$cut_right + 80}] [expr {$w + 630}]]

    # source and drain columns
    set drains {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {70 + $k * $pitch}]
        lappend shapes [list $contact $cx 60 [expr {$cx + 170}] [expr {$w - 60}]] \
            [list li $cx -20 [expr {$cx + 170}] [expr {$w + 20}]] \
            [list mcon $cx 60 [expr {$cx + 170}] [expr {$w - 60}]]
        if {$k % 2 == 0} {
            lappend shapes [list m1 [expr {$cx - 30}] -600 [expr {$cx + 200}] $w]
        } else {
            lappend shapes [list m1 [expr {$cx - 30}] 0 [expr {$cx + 200}] [expr {$w + 1060}]]
            lappend drains $cx
        }
    }

    # straps
    set xs [lindex $stubs 4]
    lappend shapes [list m1 0 -690 [expr {$xs + 180}] -330] \
        [list m1 [expr {[lindex $drains 0] - 30}] [expr {$w + 880}] [expr {[lindex $drains end] + 200}] [expr {$w + 1240}]]

    # gate pad
    set xg [lindex $stubs 1]
    lappend shapes [list li [expr {$xg - 85}] [expr {$w + 380}] [expr {$cut_right + 80}] [expr {$w + 550}]] \
        [list mcon [expr {$xg - 85}] [expr {$w + 380}] [expr {$xg + 85}] [expr {$w + 550}]] \
        [list m1 [expr {$xg - 180}] [expr {$w + 285}] [expr {$xg + 180}] [expr {$w + 645}]]

    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$flip} {
            lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
        }
        rect $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
    }
    set placed {}
    foreach {pin x y} $stubs {
        if {$flip} {
            set x [expr {$width - $x}]
        }
        lappend placed $pin [expr {$x0 + $x}] [expr {$y0 + $y}]
    }
    return $placed
}

# Drawing a cell of transistors

proc laura::layout::draw_mos {plan cellname} {
    reset
    set trunks [dict get $plan trunks]
    set tracks [dict get $plan tracks]

    dict for {region info} [dict get $plan regions] {
        set kind [dict get $info kind]
        set inner [dict get $info inner]
        set y1 [dict get $info y1]
        set y2 [dict get $info y2]
        set ring_x [expr {$inner + 205}]
        set type [expr {$kind eq "nwell" ? "n" : "p"}]

        # rows, each between two tap strips
        set pending {}
        set k 0
        foreach row [dict get $info rows] places [dict get $info places] floor [dict get $info floors] {
            lassign $floor y0 tallest bottom
            # The upper strip keeps 0.235 um from the poly contacts (licon.9 with psdm.5a).
            tap $type -$ring_x [expr {$y0 - 505}] $ring_x [expr {$y0 - 505}] 0 1000
            tap $type -$ring_x [expr {$y0 + $tallest + 1045}] $ring_x [expr {$y0 + $tallest + 1045}] 0 1000
            set starts {}
            foreach device $row {x flip} $places {
                foreach {pin sx sy} [transistor $device $x $y0 $flip] {
                    lappend starts [list [dict get $device pins $pin] $sx $sy]
                }
            }
            lappend pending [list $region $k] $bottom $starts
            incr k
        }

        # guard rings and wells
        ring $type -$ring_x $y1 $ring_x $y2 [list [expr {800 - $inner}]]
        set from_ring [list [list [dict get $info body] [expr {800 - $inner}] $y2]]
        if {$kind eq "dnw"} {
            # nwell runs 0.4 um past the deep nwell and 2.6 um inside it (nwell.5a, nwell.6)
            set outer [expr {$ring_x + 3205}]
            ring n -$outer [expr {$y1 - 3205}] $outer [expr {$y2 + 3205}] [list [expr {1600 - $inner}]]
            set edge [expr {$ring_x + 4705}]
            set hole [expr {$ring_x + 1705}]
            rect nwell -$edge [expr {$y1 - 4705}] $edge [expr {$y1 - 1705}]
            rect nwell -$edge [expr {$y2 + 1705}] $edge [expr {$y2 + 4705}]
            rect nwell -$edge [expr {$y1 - 1705}] -$hole [expr {$y2 + 1705}]
            rect nwell $hole [expr {$y1 - 1705}] $edge [expr {$y2 + 1705}]
            set deep [expr {$ring_x + 4305}]
            rect dnwell -$deep [expr {$y1 - 4305}] $deep [expr {$y2 + 4305}]
            lappend from_ring [list VDD [expr {1600 - $inner}] [expr {$y2 + 3205}]]
        } elseif {$kind eq "nwell"} {
            set edge [expr {$ring_x + 1205}]
            rect nwell -$edge [expr {$y1 - 1205}] $edge [expr {$y2 + 1205}]
        }
        lset pending end [concat [lindex $pending end] $from_ring]

        # channels
        foreach {channel bottom starts} $pending {
            set level_y [dict create]
            foreach span [dict get $tracks $channel spans] {
                lassign $span net left right level
                set ty [track_y $bottom $level]
                dict set level_y $net $ty
                rect m3 $left [expr {$ty - 200}] $right [expr {$ty + 200}]
                if {[dict exists $trunks $net]} {
                    via3 [dict get $trunks $net] $ty
                }
            }
            foreach start $starts {
                lassign $start net sx sy
                set ty [dict get $level_y $net]
                via1 $sx $sy
                via2 $sx $ty
                if {$sy < $ty} {
                    rect m2 [expr {$sx - 200}] [expr {$sy - 180}] [expr {$sx + 200}] [expr {$ty + 200}]
                } else {
                    rect m2 [expr {$sx - 200}] [expr {$ty - 200}] [expr {$sx + 200}] [expr {$sy + 180}]
                }
            }
        }
    }

    # trunks, pins labelled at their top via
    dict for {net x} $trunks {
        lassign [dict get $plan spans $net] low high
        rect m4 [expr {$x - 200}] [expr {$low - 300}] [expr {$x + 200}] [expr {$high + 300}]
        if {$net in [dict get $plan pins]} {
            label $net m4 $x $high
        }
    }
    return [emit $cellname]
}

# A cell holding the transistor cell and capacitors beside it, split between the
# two sides. Top plates are fed from met3 levels above the core, bottom plates
# from levels below it, each through a met4 drop at the capacitor's own x.
proc laura::layout::draw_wrapper {cell cellname plan core} {
    variable cap_clearance
    variable level_pitch
    reset
    set trunks [dict get $plan trunks]
    set half [dict get $plan half_width]
    set bottom [dict get $plan bottom]
    set top [dict get $plan top]
    set middle [expr {($bottom + $top) / 20 * 10}]

    # placement
    set caps [lsort -command laura::layout::by_column [dict get $cell devices]]
    set left_x [expr {-$half - $cap_clearance}]
    set right_x [expr {$half + $cap_clearance}]
    set placed {}
    set high $top
    set low $bottom
    foreach device $caps {
        set w [expr {round([dict get $device w] * 1000)}]
        set l [expr {round([dict get $device l] * 1000)}]
        if {[llength $placed] < ([llength $caps] + 1) / 2} {
            set x2 [expr {$left_x - 200}]
            set x1 [expr {$x2 - $w}]
            set left_x [expr {$x1 - 200 - $cap_clearance}]
        } else {
            set x1 [expr {$right_x + 200}]
            set x2 [expr {$x1 + $w}]
            set right_x [expr {$x2 + 200 + $cap_clearance}]
        }
        set cx [expr {($x1 + $x2) / 20 * 10}]
        set y1 [expr {$middle - $l / 10 * 5}]
        set y2 [expr {$y1 + $l}]
        lappend placed [list $device $cx $x1 $y1 $x2 $y2]
        set high [expr {max($high, $y2 + 200)}]
        set low [expr {min($low, $y1 - 2700)}]
    }

    set up [dict create]
    set down [dict create]
    foreach entry $placed {
        set device [lindex $entry 0]
        set c1 [dict get $device pins c1]
        set c2 [dict get $device pins c2]
        if {![dict exists $up $c1]} {
            dict set up $c1 [expr {$high + 3000 + [dict size $up] * $level_pitch}]
        }
        if {![dict exists $down $c2]} {
            dict set down $c2 [expr {$low - 3000 - [dict size $down] * $level_pitch}]
        }
    }

    foreach entry $placed {
        lassign $entry device cx x1 y1 x2 y2

        # plates as the kit's generator draws them, with a met3 tab below for the bottom plate
        rect mimcap $x1 $y1 $x2 $y2
        rect mimcc [expr {$x1 + 200}] [expr {$y1 + 200}] [expr {$x2 - 200}] [expr {$y2 - 200}]
        rect m4 [expr {$x1 + 195}] [expr {$y1 + 195}] [expr {$x2 - 195}] [expr {$y2 - 195}]
        rect m3 [expr {$x1 - 200}] [expr {$y1 - 200}] [expr {$x2 + 200}] [expr {$y2 + 200}]
        rect m3 [expr {$cx - 1000}] [expr {$y1 - 2700}] [expr {$cx + 1000}] [expr {$y1 - 200}]

        # top plate
        set net [dict get $device pins c1]
        set level [dict get $up $net]
        set tx [dict get $trunks $net]
        rect m4 [expr {$tx - 200}] [lindex [dict get $plan spans $net] 1] [expr {$tx + 200}] [expr {$level + 200}]
        via3 $tx $level
        rect m3 [expr {min($tx, $cx) - 200}] [expr {$level - 200}] [expr {max($tx, $cx) + 200}] [expr {$level + 200}]
        via3 $cx $level
        rect m4 [expr {$cx - 1000}] [expr {$y2 - 1000}] [expr {$cx + 1000}] [expr {$level + 200}]

        # bottom plate
        set net [dict get $device pins c2]
        set level [dict get $down $net]
        set tx [dict get $trunks $net]
        rect m4 [expr {$tx - 200}] [expr {$level - 200}] [expr {$tx + 200}] [lindex [dict get $plan spans $net] 0]
        via3 $tx $level
        rect m3 [expr {min($tx, $cx) - 200}] [expr {$level - 200}] [expr {max($tx, $cx) + 200}] [expr {$level + 200}]
        via3 $cx $level
        set tab [expr {$y1 - 1700}]
        rect m4 [expr {$cx - 200}] [expr {$level - 200}] [expr {$cx + 200}] [expr {$tab + 200}]
        via3 $cx $tab
    }

    # pin labels over the core's own
    foreach pin [dict get $cell pins] {
        set x [dict get $trunks $pin]
        set y [lindex [dict get $plan spans $pin] 1]
        square m4 $x $y 200
        label $pin m4 $x $y
    }

    set text [emit $cellname]
    set at [lsearch -exact $text "box values 0 0 0 0"]
    return [linsert $text [expr {$at + 1}] "getcell $core child 0 0 parent 0 0"]
}
