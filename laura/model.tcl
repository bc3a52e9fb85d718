# Gm model of gm_core: square-law devices with body effect, degenerated pairs, the shifted sum
#
# A device is a dict of k (mu Cox W/L of the whole device, A/V^2), vth0, gamma,
# phif and body (the body voltage). A pair is a dict of one and two (the input
# devices on INP and INN), tail (the current of each tail, A), triode (the
# degeneration device, gate at vc) and vc.
namespace eval laura::model {
    variable tolerance 1e-15
}

proc laura::model::gm {current k} {
    expr {sqrt(2.0 * $current * $k)}
}

proc laura::model::vth {device vsb} {
    set twophi [expr {2.0 * [dict get $device phif]}]
    set root [expr {sqrt(max($twophi + $vsb, 0.0))}]
    expr {[dict get $device vth0] + [dict get $device gamma] * ($root - sqrt($twophi))}
}

# dVth/dVsb, which makes gmb = eta gm
proc laura::model::eta {device vsb} {
    set twophi [expr {2.0 * [dict get $device phif]}]
    expr {[dict get $device gamma] / (2.0 * sqrt(max($twophi + $vsb, 1e-6)))}
}

# Source voltage of a saturated device that carries CURRENT with its gate at
# GATE: Vgs - Vth(Vs - Vb) = sqrt(2 I / K), by Newton from the zero-bias threshold
proc laura::model::source {device gate current} {
    set body [dict get $device body]
    set overdrive [expr {sqrt(2.0 * max($current, 0.0) / [dict get $device k])}]
    set vs [expr {$gate - [dict get $device vth0] - $overdrive}]
    for {set step 0} {$step < 50} {incr step} {
        set residual [expr {$gate - $vs - [vth $device [expr {$vs - $body}]] - $overdrive}]
        set slope [expr {1.0 + [eta $device [expr {$vs - $body}]]}]
        set move [expr {$residual / $slope}]
        set vs [expr {$vs + $move}]
        if {abs($move) < 1e-12} {
            return $vs
        }
    }
    error "source voltage did not converge at [format %.4g $current] A"
}

# Triode current from node A to node B by the thesis's law (1-3),
# K ((Vgs - Vth) Vds - Vds^2 / 2), with the lower node as the source and the
# threshold at its Vsb. The Vds^2 term carries the bulk-charge factor 1 + eta:
# without it the source end's body effect makes a symmetric device look
# expansive by eta Vds^2 / 2, which the device does not show. Past
# Vds = (Vgs - Vth) / (1 + eta) the device is saturated.
proc laura::model::triode {device gate va vb} {
    set sign 1.0
    if {$va < $vb} {
        lassign [list $vb $va] va vb
        set sign -1.0
    }
    set vsb [expr {$vb - [dict get $device body]}]
    set overdrive [expr {max($gate - $vb - [vth $device $vsb], 0.0)}]
    set bulk [expr {1.0 + [eta $device $vsb]}]
    set vds [expr {min($va - $vb, $overdrive / $bulk)}]
    expr {$sign * [dict get $device k] * ($overdrive * $vds - $bulk * $vds * $vds / 2.0)}
}

# Small-signal conductances of the triode device: the current from A to B moves
# by ga dVa - gb dVb
proc laura::model::triode_conductances {device gate va vb} {
    set swapped [expr {$va < $vb}]
    if {$swapped} {
        lassign [list $vb $va] va vb
    }
    set vsb [expr {$vb - [dict get $device body]}]
    set overdrive [expr {max($gate - $vb - [vth $device $vsb], 0.0)}]
    set bulk [expr {1.0 + [eta $device $vsb]}]
    set k [dict get $device k]
    set vds [expr {min($va - $vb, $overdrive / $bulk)}]
    set drain [expr {$k * ($overdrive - $bulk * $vds)}]
    set source [expr {$k * $overdrive}]
    if {$swapped} {
        return [list $source $drain]
    }
    return [list $drain $source]
}

# One split-tail pair at gate voltages G1 and G2. With the triode carrying x from
# S1 to S2, device one carries I + x and device two I - x. The residual
# f(x) = Itriode(x) - x falls with x, so regula falsi (Illinois) on [-I, I]
# finds the one root; outside that bracket one device is off and the pair
# output is clipped at the whole tail current.
proc laura::model::pair_solve {pair g1 g2} {
    variable tolerance
    set one [dict get $pair one]
    set two [dict get $pair two]
    set triode [dict get $pair triode]
    set vc [dict get $pair vc]
    set tail [dict get $pair tail]

    set residual {{x} {
        upvar one one two two triode triode vc vc tail tail g1 g1 g2 g2
        set s1 [laura::model::source $one $g1 [expr {$tail + $x}]]
        set s2 [laura::model::source $two $g2 [expr {$tail - $x}]]
        list [expr {[laura::model::triode $triode $vc $s1 $s2] - $x}] $s1 $s2
    }}

    set low [expr {-$tail}]
    set high $tail
    lassign [apply $residual $low] flow s1 s2
    if {$flow <= 0} {
        return [dict create x $low i1 0.0 i2 [expr {2.0 * $tail}] s1 $s1 s2 $s2]
    }
    lassign [apply $residual $high] fhigh s1 s2
    if {$fhigh >= 0} {
        return [dict create x $high i1 [expr {2.0 * $tail}] i2 0.0 s1 $s1 s2 $s2]
    }

    set side 0
    for {set step 0} {$step < 200} {incr step} {
        set x [expr {($low * $fhigh - $high * $flow) / ($fhigh - $flow)}]
        lassign [apply $residual $x] fx s1 s2
        if {abs($fx) <= $tolerance * $tail || $high - $low <= $tolerance * $tail} {
            return [dict create x $x i1 [expr {$tail + $x}] i2 [expr {$tail - $x}] s1 $s1 s2 $s2]
        }
        if {$fx > 0} {
            set low $x
            set flow $fx
            if {$side == 1} {
                set fhigh [expr {$fhigh / 2.0}]
            }
            set side 1
        } else {
            set high $x
            set fhigh $fx
            if {$side == -1} {
                set flow [expr {$flow / 2.0}]
            }
            set side -1
        }
    }
    error "pair did not converge"
}

# Output current of one pair, I(OUTP) - I(OUTN) = I1 - I2, at input common mode
# VCM and differential input VID; SHIFT moves the pair's curve to the right
proc laura::model::pair_iout {pair vcm vid {shift 0.0}} {
    set v [expr {$vid - $shift}]
    set solution [pair_solve $pair [expr {$vcm + $v / 2.0}] [expr {$vcm - $v / 2.0}]]
    expr {[dict get $solution i1] - [dict get $solution i2]}
}

proc laura::model::cell_iout {pairs vcm vid} {
    set total 0.0
    foreach pair $pairs {
        set total [expr {$total + [pair_iout $pair $vcm $vid]}]
    }
    return $total
}

# Iout and Gm = dIout/dVid on a grid of Vid from -SPAN to SPAN, Gm by central
# differences of half a step
proc laura::model::curve {pairs vcm span step} {
    set count [expr {int(round($span / $step))}]
    set vid {}
    set iout {}
    set gm {}
    for {set index -$count} {$index <= $count} {incr index} {
        set v [expr {$index * $step}]
        lappend vid $v
        lappend iout [cell_iout $pairs $vcm $v]
        set above [cell_iout $pairs $vcm [expr {$v + $step / 4.0}]]
        set below [cell_iout $pairs $vcm [expr {$v - $step / 4.0}]]
        lappend gm [expr {($above - $below) / ($step / 2.0)}]
    }
    return [dict create vid $vid iout $iout gm $gm]
}

proc laura::model::gm_center {pairs vcm {step 1e-4}} {
    expr {([cell_iout $pairs $vcm $step] - [cell_iout $pairs $vcm -$step]) / (2.0 * $step)}
}

# Range at +-tol of Gm(0), twice the nearer band edge, on a model curve
proc laura::model::range {curve g0 {tol 0.05}} {
    set vid [dict get $curve vid]
    set gm [dict get $curve gm]
    lassign [laura::measure::band_edge $vid $gm $g0 $tol -1] below below_end
    lassign [laura::measure::band_edge $vid $gm $g0 $tol 1] above above_end
    dict create range_vpp [expr {2.0 * min($below, $above)}] range_at_end [expr {$below_end || $above_end}]
}

# Small-signal Gm of the cell at frequency F from the pairs' solution at Vid = 0
# and the charges of each source node. CAPS holds, for each pair, the capacitance
# matrix terms of the devices on S1 and S2 (F): c1 and c2 from each node to AC
# ground, c12 between the nodes, gate1 and gate2 from each gate to its source
# (the source's charge against the gate), and drain1, drain2, cross1, cross2 for
# the drain charge against the gate and the source of each input device.
proc laura::model::pair_admittance {pair vcm caps frequency} {
    set solution [pair_solve $pair $vcm $vcm]
    set one [dict get $pair one]
    set two [dict get $pair two]
    set s1 [dict get $solution s1]
    set s2 [dict get $solution s2]
    set gm1 [gm [dict get $solution i1] [dict get $one k]]
    set gm2 [gm [dict get $solution i2] [dict get $two k]]
    set gmb1 [expr {$gm1 * [eta $one [expr {$s1 - [dict get $one body]}]]}]
    set gmb2 [expr {$gm2 * [eta $two [expr {$s2 - [dict get $two body]}]]}]
    lassign [triode_conductances [dict get $pair triode] [dict get $pair vc] $s1 $s2] ga gb

    set w [expr {2.0 * acos(-1) * $frequency}]
    dict with caps {}

    # node equations A [vs1 vs2] = b for v1 = +1/2 and v2 = -1/2, complex as {re im}
    set a11 [list [expr {$gm1 + $gmb1 + $ga}] [expr {$w * ($c1 + $gate1 + $c12)}]]
    set a12 [list [expr {-$gb}] [expr {-$w * $c12}]]
    set a21 [list [expr {-$ga}] [expr {-$w * $c12}]]
    set a22 [list [expr {$gm2 + $gmb2 + $gb}] [expr {$w * ($c2 + $gate2 + $c12)}]]
    set b1 [list [expr {$gm1 / 2.0}] [expr {$w * $gate1 / 2.0}]]
    set b2 [list [expr {-$gm2 / 2.0}] [expr {-$w * $gate2 / 2.0}]]
    set det [csub [cmul $a11 $a22] [cmul $a12 $a21]]
    set vs1 [cdiv [csub [cmul $b1 $a22] [cmul $a12 $b2]] $det]
    set vs2 [cdiv [csub [cmul $a11 $b2] [cmul $a21 $b1]] $det]

    # drain currents drawn from the outputs, channel and charge
    set id1 [cadd [list [expr {$gm1 / 2.0}] [expr {$w * $drain1 / 2.0}]] \
        [cmul [list [expr {-($gm1 + $gmb1)}] [expr {$w * $cross1}]] $vs1]]
    set id2 [cadd [list [expr {-$gm2 / 2.0}] [expr {-$w * $drain2 / 2.0}]] \
        [cmul [list [expr {-($gm2 + $gmb2)}] [expr {$w * $cross2}]] $vs2]]
    csub $id1 $id2
}

proc laura::model::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc laura::model::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc laura::model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc laura::model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc laura::model::cell_admittance {pairs vcm caps frequency} {
    set total {0.0 0.0}
    foreach pair $pairs cap $caps {
        set total [cadd $total [pair_admittance $pair $vcm $cap $frequency]]
    }
    return $total
}
