package require tcltest 2.5
namespace import tcltest::*

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
file mkdir [file join $root build tests model]
configure -tmpdir [file join $root build tests model]
set cases [file join $testdir cases]
lappend auto_path [file join $root laura]
package require laura

# The fit folders are kept between runs, so they are made before the first test,
# where tcltest lists the files that it will not report as left behind.
foreach corner {tt ss_cold ff_hot} {
    file mkdir [file join [temporaryDirectory] fits_$corner]
}

proc close_to {value reference tolerance} {
    expr {abs($value / $reference - 1) < $tolerance ? "ok" : "[format %.6g $value] against [format %.6g $reference]"}
}

# hand pair
set input {k 2.5e-3 vth0 0.5 gamma 0.45 phif 0.4 body 0.0}
set degeneration {k 7e-5 vth0 0.55 gamma 0.45 phif 0.45 body 0.0}
set pair [dict create one $input two $input triode $degeneration vc 1.2 tail 12e-6]

test model-gm-hand {gm of a saturated device} -body {
    # sqrt(2 * 10u * 1m) = sqrt(2e-8) = 141.42 uA/V
    close_to [laura::model::gm 10e-6 1e-3] 141.42e-6 1e-4
} -result ok

test model-vth-hand {threshold at Vsb = 0.3 V} -body {
    # 0.5 + 0.45 (sqrt(0.8 + 0.3) - sqrt(0.8)) = 0.5 + 0.45 (1.04881 - 0.89443) = 0.56947 V
    expr {abs([laura::model::vth $input 0.3] - 0.56947) < 1e-5}
} -result 1

test model-pair-hand {one degenerated pair at Vid = 0 against gm / (1 + n gm R / 2)} -body {
    # Overdrive sqrt(2 * 12u / 2.5m) = 98.0 mV, so 0.9 - Vs - Vth(Vs) = 98.0 mV
    # gives Vs = 0.2446 V with Vth = 0.5574 V. Then
    #   n = 1 + 0.45 / (2 sqrt(0.8 + 0.2446)) = 1.220
    #   triode Vth(0.2446) = 0.55 + 0.45 (sqrt(1.1446) - sqrt(0.9)) = 0.6045 V
    #   R = 1 / (70u (1.2 - 0.2446 - 0.6045)) = 1 / 24.56 uS = 40.7 kOhm
    #   gm = sqrt(2 * 12u * 2.5m) = 244.9 uS, n gm R / 2 = 6.08
    #   Gm = 244.9 uS / 7.08 = 34.58 uS
    set vs [laura::model::source $input 0.9 12e-6]
    set n [expr {1 + [laura::model::eta $input $vs]}]
    set gm [laura::model::gm 12e-6 2.5e-3]
    set resistance [expr {1.0 / (7e-5 * (1.2 - $vs - [laura::model::vth $degeneration $vs]))}]
    set hand [expr {$gm / (1 + $n * $gm * $resistance / 2)}]
    set model [laura::model::gm_center [list $pair] 0.9]
    list [expr {abs($vs - 0.2446) < 1e-3}] [close_to $model $hand 0.01] [close_to $model 34.58e-6 0.01]
} -result {1 ok ok}

test model-triode-law {triode current against (1-3) at Vgs - Vth = 0.284 V, Vds = 50 mV} -body {
    # Source at 0.3 V, so Vth = 0.55 + 0.45 (sqrt(1.2) - sqrt(0.9)) = 0.61604 V,
    # overdrive 1.2 - 0.3 - 0.61604 = 0.28396 V, eta = 0.45 / (2 sqrt(1.2)) = 0.2054
    #   I = 70u (0.28396 * 0.05 - 1.2054 * 0.05^2 / 2) = 70u * 0.012691 = 0.8884 uA
    set vth [expr {0.55 + 0.45 * (sqrt(1.2) - sqrt(0.9))}]
    set eta [expr {0.45 / (2 * sqrt(1.2))}]
    set hand [expr {7e-5 * ((1.2 - 0.3 - $vth) * 0.05 - (1 + $eta) * 0.05 ** 2 / 2)}]
    set forward [laura::model::triode $degeneration 1.2 0.35 0.3]
    set reverse [laura::model::triode $degeneration 1.2 0.3 0.35]
    list [close_to $forward $hand 1e-9] [close_to $forward 0.8884e-6 1e-3] [close_to $reverse [expr {-$hand}] 1e-9]
} -result {ok ok ok}

test model-triode-saturation {past Vds = (Vgs - Vth) / (1 + eta) the triode current stays flat} -body {
    # Vds,sat = 0.28396 / 1.2054 = 0.2356 V, I = 70u * 0.28396^2 / (2 * 1.2054) = 2.341 uA
    set at_edge [laura::model::triode $degeneration 1.2 0.5356 0.3]
    set beyond [laura::model::triode $degeneration 1.2 1.0 0.3]
    list [close_to $beyond 2.341e-6 1e-3] [close_to $at_edge $beyond 1e-6]
} -result {ok ok}

test model-clip {a large Vid gives the whole of both tails} -body {
    list [laura::model::pair_iout $pair 0.9 1.0] [laura::model::pair_iout $pair 0.9 -1.0]
} -result {2.4e-5 -2.4e-5}

# A sign swapped in pair_iout would move the curve the other way, which makes
# every point below differ from the reference by far more than 1e-12 A.
foreach shift {0.1 -0.1} name {right left} {
    test model-shift-$name "a shift of $shift V moves the pair's curve by $shift V" -body {
        set result {}
        foreach vid {-0.15 -0.05 0.0 0.05 0.15} {
            set shifted [laura::model::pair_iout $pair 0.9 $vid $shift]
            set reference [laura::model::pair_iout $pair 0.9 [expr {$vid - $shift}]]
            lappend result [expr {abs($shifted - $reference) < 1e-12}]
        }
        set crossing [laura::model::pair_iout $pair 0.9 $shift $shift]
        set centre [laura::model::pair_iout $pair 0.9 0.0 $shift]
        lappend result [expr {abs($crossing) < 1e-12}] [expr {$centre * $shift < 0}]
    } -result {1 1 1 1 1 1 1}
}

# hand-built curves, Gm(0) = 1
proc edge_curve {outer} {
    dict create vid {-0.3 -0.2 -0.1 0.0 0.1 0.2 0.3} iout {0 0 0 0 0 0 0} \
        gm [list $outer 0.96 0.99 1.0 0.99 0.96 $outer]
}

test model-range-past {Gm falls just past 5 % at 0.3 V} -body {
    # 0.04 off at 0.2 V and 0.0501 at 0.3 V, so the edge is 0.2 + 0.1 * 0.01 / 0.0101 = 0.29901 V
    set result [laura::model::range [edge_curve 0.9499] 1.0]
    list [expr {abs([dict get $result range_vpp] - 2 * 0.29901) < 1e-5}] [dict get $result range_at_end]
} -result {1 0}

test model-range-inside {Gm stays just inside 5 % to the end of the curve} -body {
    set result [laura::model::range [edge_curve 0.9501] 1.0]
    list [expr {abs([dict get $result range_vpp] - 0.6) < 1e-9}] [dict get $result range_at_end]
} -result {1 1}

# small-signal Gm
set small {c1 10e-15 c2 10e-15 c12 2e-15 gate1 5e-15 gate2 5e-15 drain1 1e-15 drain2 1e-15 cross1 1e-15 cross2 1e-15}
set zero {c1 0 c2 0 c12 0 gate1 0 gate2 0 drain1 0 drain2 0 cross1 0 cross2 0}

test model-admittance-low {at 1 kHz the admittance equals Gm(0) of the dc model} -body {
    lassign [laura::model::cell_admittance [list $pair] 0.9 [list $small] 1e3] real imaginary
    set centre [laura::model::gm_center [list $pair] 0.9]
    list [close_to $real $centre 0.005] [expr {abs($imaginary) < 1e-3 * $centre}]
} -result {ok 1}

test model-admittance-flat {without capacitance the admittance does not move with frequency} -body {
    set low [laura::model::cell_admittance [list $pair] 0.9 [list $zero] 1.0]
    set result {}
    foreach frequency {1e3 1e6 1e9 1e11} {
        lassign [laura::model::cell_admittance [list $pair] 0.9 [list $zero] $frequency] real imaginary
        lappend result [close_to $real [lindex $low 0] 1e-12] [expr {$imaginary == 0}]
    }
    return $result
} -result {ok 1 ok 1 ok 1 ok 1}

# model against ngspice
set sizes [laura::sizes::read [file join $root designs gm_cell.sizes]]
set channel [open [file join $cases model_pair.sp]]
set pair_deck [read $channel]
close $channel

# Inputs at a quarter of the 12 uA tail each with K of four units. The triode is
# fitted at its own channel conductance, so the level is found by iteration.
proc fitted_pair {fits body} {
    set unit [laura::extract::at $fits input 3e-6]
    set device [dict merge $unit [dict create k [expr {4 * [dict get $unit k]}] body $body]]
    set conductance 10e-6
    for {set step 0} {$step < 2} {incr step} {
        set triode [dict merge [laura::extract::at $fits degen_a $conductance] {body 0.0}]
        set pair [dict create one $device two $device triode $triode vc 1.2 tail 12e-6]
        set vs [dict get [laura::model::pair_solve $pair 0.9 0.9] s1]
        set conductance [expr {[dict get $triode k] * (1.2 - $vs - [laura::model::vth $triode $vs])}]
    }
    set triode [dict merge [laura::extract::at $fits degen_a $conductance] {body 0.0}]
    dict create one $device two $device triode $triode vc 1.2 tail 12e-6
}

foreach corner {tt ss_cold ff_hot} {
    set fits [laura::extract::run $sizes $corner [file join [temporaryDirectory] fits_$corner]]
    set log [laura::ngspice::run [laura::ngspice::compose $pair_deck $corner {}] \
        [makeDirectory model_pair_$corner]]
    set spice [laura::ngspice::figures $log]

    test model-bias-$corner "the bench's forward bias lies between 0.15 and 0.2 V at $corner" -body {
        set bias [expr {[dict get $spice body_forward] - [dict get $spice source_forward]}]
        expr {$bias > 0.15 && $bias < 0.2 ? "ok" : "bias $bias"}
    } -result ok

    foreach {case body} [list vss 0.0 forward [dict get $spice body_forward]] {
        test model-spice-$corner-$case "Gm(0) of one pair within 5 % of ngspice, body at $case, $corner" -body {
            set model [laura::model::gm_center [list [fitted_pair $fits $body]] 0.9]
            close_to $model [dict get $spice gm_$case] 0.05
        } -result ok
    }
}

cleanupTests
