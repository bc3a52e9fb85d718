# Device fits for the Gm model: K, Vth0, gamma and phiF of each device size at a corner
namespace eval laura::extract {
    # Size groups that the model uses, with the way each is biased in the cell
    variable groups {
        input   saturation
        centre  saturation
        degen_a triode
        degen_c triode
    }

    # Body-to-source voltages of the sweeps; the negative ones are forward bias
    variable vsb_values {-0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.45 0.6 0.9}

    # Fit levels. A saturated device is fitted at drain currents of one unit,
    # a triode device at channel conductances of one unit, each over a window
    # of a factor of two around the level.
    variable current_levels {0.25e-6 0.5e-6 1e-6 2e-6 4e-6 8e-6 16e-6}
    variable conductance_levels {2.5e-6 5e-6 10e-6 20e-6 40e-6}

    variable vds_saturation 0.6
    variable vds_triode 0.02
    variable vgs_step 0.002
    variable vgs_stop 1.8
}

# One unit of a size group: the instance that the netlist writes for it
proc laura::extract::unit {sizes group} {
    set size [dict get $sizes $group]
    set nf [dict get $size nf]
    set width [expr {[dict get $size w] * $nf}]
    return [dict create w [laura::bench::value $width] l [dict get $size l] nf $nf]
}

# Groups of the same geometry share one device in the deck
proc laura::extract::devices {sizes} {
    variable groups
    set devices [dict create]
    foreach {group kind} $groups {
        set unit [unit $sizes $group]
        set key "$kind [dict get $unit w] [dict get $unit l] [dict get $unit nf]"
        if {![dict exists $devices $key]} {
            dict set devices $key [dict create name $group kind $kind unit $unit groups {}]
        }
        dict set devices $key groups [concat [dict get $devices $key groups] [list $group]]
    }
    return [dict values $devices]
}

proc laura::extract::deck {sizes corner} {
    variable vsb_values
    variable vds_saturation
    variable vds_triode
    variable vgs_step
    variable vgs_stop
    set setting [dict get $::laura::ngspice::corners $corner]

    set lines [list "device fits ($corner)" \
        "* written by laura/extract.tcl" \
        ".lib [laura::ngspice::library] [dict get $setting process]" \
        ".option temp=[dict get $setting temp]" \
        ".option $::laura::ngspice::options" \
        "vgs gate 0 0" \
        "vbody body 0 0"]
    set names {}
    foreach device [devices $sizes] {
        set name [dict get $device name]
        set vds [expr {[dict get $device kind] eq "saturation" ? $vds_saturation : $vds_triode}]
        set unit [dict get $device unit]
        lappend lines "vd_$name drain_$name 0 $vds" \
            "x$name drain_$name gate 0 body sky130_fd_pr__nfet_01v8 w=[dict get $unit w] l=[dict get $unit l] nf=[dict get $unit nf]"
        lappend names $name
    }

    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    set index 0
    foreach vsb $vsb_values {
        lappend lines "alter vbody dc = [expr {-$vsb}]" "dc vgs 0 $vgs_stop $vgs_step"
        set vectors {}
        foreach name $names {
            lappend lines "let id_$name = -i(vd_$name)"
            lappend vectors id_$name
        }
        lappend lines "wrdata fit_$index.txt $vectors"
        incr index
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# The wrdata table reader of the dc bench, with the columns that a fit needs
proc laura::extract::read_table {path columns} {
    set table [laura::measure::read_table $path "fit table"]
    foreach column $columns {
        if {![dict exists $table $column]} {
            error "fit table $path has no column $column"
        }
    }
    if {[llength [dict get $table [lindex $columns 0]]] < 3} {
        error "fit table $path has fewer than three rows"
    }
    return [dict filter $table key {*}$columns]
}

# Least-squares line y = a + b x
proc laura::extract::line {xs ys} {
    set count [llength $xs]
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {!($sxx > 0)} {
        error "line fit has no spread in x"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$my - $slope * $mx}] $slope]
}

# Points whose value lies in [low, high]; at least three are needed
proc laura::extract::window {xs values low high what} {
    set inside {}
    set chosen {}
    foreach x $xs value $values {
        if {$value >= $low && $value <= $high} {
            lappend inside $x
            lappend chosen $value
        }
    }
    if {[llength $inside] < 3} {
        error "$what: [llength $inside] points between [format %.3g $low] and [format %.3g $high], three are needed"
    }
    return [list $inside $chosen]
}

# Square law in saturation, I = K/2 (Vgs - Vth)^2: a line through sqrt(I)
# against Vgs over currents within a factor of two around the level
proc laura::extract::fit_saturation {vgs id level} {
    lassign [window $vgs $id [expr {$level / sqrt(2)}] [expr {$level * sqrt(2)}] \
        "saturation fit at [format %.3g $level] A"] xs currents
    lassign [line $xs [lmap current $currents {expr {sqrt($current)}}]] intercept slope
    if {!($slope > 0)} {
        error "saturation fit at [format %.3g $level] A: sqrt(I) falls with Vgs"
    }
    return [dict create k [expr {2.0 * $slope ** 2}] vth [expr {-$intercept / $slope}] \
        points [llength $xs]]
}

# Triode law at a small Vds, I = K ((Vgs - Vth) Vds - Vds^2 / 2): a line through
# I / Vds against Vgs over conductances within a factor of two around the level
proc laura::extract::fit_triode {vgs id vds level} {
    set conductances [lmap current $id {expr {$current / $vds}}]
    lassign [window $vgs $conductances [expr {$level / sqrt(2)}] [expr {$level * sqrt(2)}] \
        "triode fit at [format %.3g $level] S"] xs values
    lassign [line $xs $values] intercept slope
    if {!($slope > 0)} {
        error "triode fit at [format %.3g $level] S: conductance falls with Vgs"
    }
    return [dict create k $slope vth [expr {-$intercept / $slope - $vds / 2.0}] \
        points [llength $xs]]
}

# Vth = Vth0 + gamma (sqrt(2 phiF + Vsb) - sqrt(2 phiF)): Vth0 and gamma by least
# squares for each 2 phiF on a 5 mV grid, keeping the best
proc laura::extract::fit_body {vsb vth} {
    if {[llength $vsb] < 3 || [llength $vsb] != [llength $vth]} {
        error "body fit needs three or more pairs of Vsb and Vth"
    }
    set lowest [tcl::mathfunc::min {*}$vsb]
    set best {}
    for {set step 0} {$step <= 240} {incr step} {
        set twophi [expr {0.4 + 0.005 * $step}]
        if {$twophi + $lowest < 0.05} {
            continue
        }
        set xs [lmap value $vsb {expr {sqrt($twophi + $value) - sqrt($twophi)}}]
        lassign [line $xs $vth] vth0 gamma
        set error 0.0
        foreach x $xs y $vth {
            set error [expr {$error + ($y - $vth0 - $gamma * $x) ** 2}]
        }
        if {$best eq {} || $error < [dict get $best error]} {
            set best [dict create vth0 $vth0 gamma $gamma phif [expr {$twophi / 2}] error $error]
        }
    }
    if {$best eq {}} {
        error "body fit: forward bias of [format %.3g [expr {-$lowest}]] V leaves no 2 phiF on the grid"
    }
    set rms [expr {sqrt([dict get $best error] / [llength $vsb])}]
    return [dict create vth0 [dict get $best vth0] gamma [dict get $best gamma] \
        phif [dict get $best phif] rms $rms]
}

# Fits of every group at every level from the tables of one run
proc laura::extract::fit {directory sizes} {
    variable vsb_values
    variable current_levels
    variable conductance_levels
    variable vds_triode

    set tables {}
    foreach index [lsearch -all $vsb_values *] {
        set path [file join $directory fit_$index.txt]
        lappend tables [read_table $path [concat v-sweep \
            [lmap device [devices $sizes] {string cat id_ [dict get $device name]}]]]
    }

    set fits [dict create]
    foreach device [devices $sizes] {
        set name [dict get $device name]
        set kind [dict get $device kind]
        set levels [expr {$kind eq "saturation" ? $current_levels : $conductance_levels}]
        set results {}
        foreach level $levels {
            set thresholds {}
            set gains {}
            foreach table $tables {
                set vgs [dict get $table v-sweep]
                set id [dict get $table id_$name]
                if {$kind eq "saturation"} {
                    set result [fit_saturation $vgs $id $level]
                } else {
                    set result [fit_triode $vgs $id $vds_triode $level]
                }
                lappend thresholds [dict get $result vth]
                lappend gains [dict get $result k]
            }
            set body [fit_body $vsb_values $thresholds]

            # The line through I / Vds leaves out the bulk-charge factor of the
            # model's triode law, which puts each threshold eta Vds / 2 (about
            # 2 mV) high, so the thresholds are moved down and fitted once more.
            if {$kind eq "triode"} {
                set thresholds [lmap vsb $vsb_values vth $thresholds {
                    expr {$vth - [laura::model::eta $body $vsb] * $vds_triode / 2.0}
                }]
                set body [fit_body $vsb_values $thresholds]
            }
            set k [lindex $gains [lsearch -exact -real $vsb_values 0]]
            lappend results [dict merge [dict create level $level k $k] $body]
        }
        foreach group [dict get $device groups] {
            dict set fits $group [dict create kind $kind unit [dict get $device unit] levels $results]
        }
    }
    return $fits
}

# One ngspice run a corner, kept in DIRECTORY and reused while its deck is unchanged
proc laura::extract::run {sizes corner directory} {
    laura::ngspice::batch [list [deck $sizes $corner] $directory] 1
    fit $directory $sizes
}

# Parameters of one group at a level, by interpolation in log(level) between
# the fitted levels; a level outside them is an error, not an extrapolation
proc laura::extract::at {fits group level} {
    if {![dict exists $fits $group]} {
        error "no fit of $group"
    }
    set levels [dict get $fits $group levels]
    set first [dict get [lindex $levels 0] level]
    set last [dict get [lindex $levels end] level]
    if {!($level >= $first * 0.999 && $level <= $last * 1.001)} {
        error "$group at [format %.3g $level] lies outside the fitted levels\
               [format %.3g $first] to [format %.3g $last]"
    }
    set level [expr {min(max($level, $first), $last)}]
    for {set index 0} {$index < [llength $levels] - 1} {incr index} {
        set below [lindex $levels $index]
        set above [lindex $levels $index+1]
        if {$level <= [dict get $above level]} {
            break
        }
    }
    set t [expr {log($level / [dict get $below level]) / log([dict get $above level] / [dict get $below level])}]
    set result [dict create]
    foreach key {k vth0 gamma phif} {
        dict set result $key [expr {[dict get $below $key] + $t * ([dict get $above $key] - [dict get $below $key])}]
    }
    return $result
}
