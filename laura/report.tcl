# Predicted against simulated Gm: schematic runs, the model fed from their bias, the table
namespace eval laura::report {
    # The three pairs: input devices on INP (one) and INN (two), their tails and
    # the degeneration device
    variable pairs {
        A {one M1A two M2A tail1 MTA1 tail2 MTA2 triode MRA}
        B {one M1B two M2B tail1 MTB1 tail2 MTB2 triode MRB}
        C {one M1C two M2C tail1 MTC1 tail2 MTC2 triode MRC}
    }
    variable codes {0 8 15}
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable nodes {vc vb_ref vb_sh sa1 sa2 sb1 sb2 sc1 sc2}
    variable input_terms {id gm css csg cdg cgdo cds capbs}
    variable tail_terms {id cdd capbd}
    variable triode_terms {id cdd cds css csd capbd capbs}

    # model curve: Vid from -span to span in steps
    variable span 0.8
    variable step 0.01

    # Gm against frequency, at tt and CODE 8
    variable frequencies {1e5 1e6 3.16e6 10e6 20e6 31.6e6 100e6}
}

# Unit instances of a device of the core, by its name in the circuit
proc laura::report::units {devices prefix} {
    set names {}
    foreach device $devices {
        if {[regexp "^${prefix}(_\[0-9\]+)?$" [dict get $device name]]} {
            lappend names [dict get $device name]
        }
    }
    if {[llength $names] == 0} {
        error "the core has no device $prefix"
    }
    return $names
}

proc laura::report::device_of {devices name} {
    foreach device $devices {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "the core has no device $name"
}

proc laura::report::path {unit term} {
    return "@m.xdut.xcore.x[string tolower $unit].msky130_fd_pr__nfet_01v8\[$term\]"
}

# Every quantity that the op run prints
proc laura::report::prints {sizes} {
    variable pairs
    variable nodes
    variable input_terms
    variable tail_terms
    variable triode_terms
    set devices [laura::circuit::core_devices $sizes]
    set result [lmap node $nodes {string cat "v(xdut.xcore." $node ")"}]
    foreach {pair roles} $pairs {
        foreach {role terms} [list one $input_terms two $input_terms \
                tail1 $tail_terms tail2 $tail_terms triode $triode_terms] {
            foreach unit [units $devices [dict get $roles $role]] {
                foreach term $terms {
                    lappend result [path $unit $term]
                }
            }
        }
    }
    return $result
}

# The dc bench with its control section replaced: an operating point at Vid = 0
# with prints, then the bench's own Gm sweep. NOSHIFT moves the bodies of the
# shifted-well inputs to VB_REF in a copy of the core netlist.
proc laura::report::deck {sizes bench corner code} {
    set cut [string first ".control" $bench]
    if {$cut < 0} {
        error "the dc bench has no control section"
    }
    set sweep_start [string first "option interp" $bench]
    set sweep_end [string first "wrdata dc_sweep.txt" $bench]
    if {$sweep_start < 0 || $sweep_end < $sweep_start} {
        error "the dc bench has no Gm sweep"
    }
    set sweep [string range $bench $sweep_start [expr {[string first \n $bench $sweep_end] - 1}]]
    set control [list ".control" "alter vramp_on dc = 0" "op"]
    foreach quantity [prints $sizes] {
        lappend control "print $quantity"
    }
    lappend control "alter vramp_on dc = 1" $sweep ".endc" ".end"
    return "[string range $bench 0 $cut-1][join $control \n]\n"
}

# Gm against frequency: Vid from an AC source, outputs held as in the sweep
proc laura::report::ac_deck {bench} {
    variable frequencies
    set cut [string first ".control" $bench]
    set count [regsub -line {^bvid vid 0 .*$} [string range $bench 0 $cut-1] "vvid vid 0 dc 0 ac 1" head]
    if {$count != 1} {
        error "the dc bench has no bvid source"
    }
    set control [list ".control" "alter vramp_on dc = 0" "ac dec 20 1e5 1e8" \
        "let gm_re = real(i(vop) - i(von))" "let gm_im = imag(i(vop) - i(von))" \
        "set wr_singlescale" "set wr_vecnames" "wrdata ac_gm.txt gm_re gm_im" ".endc" ".end"]
    return "$head[join $control \n]\n"
}

proc laura::report::noshift_netlist {core path} {
    set channel [open $core]
    set text [read $channel]
    close $channel
    set lines {}
    set moved 0
    foreach line [split $text \n] {
        if {[regexp {^X(M2A|M1B)_[0-9]+ } $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[lindex $fields 4] ne "VB_SH"} {
                error "$core: [lindex $fields 0] has its body on [lindex $fields 4], not VB_SH"
            }
            set line [join [lreplace $fields 4 4 VB_REF]]
            incr moved
        }
        lappend lines $line
    }
    if {$moved == 0} {
        error "$core has no shifted-well input device"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# Schematic runs of every corner and code, with and without the shift, the fit
# runs and the AC run, in folders under DIRECTORY (relative to ROOT). The decks
# name the netlists relative to their folders, so that a copy of the project
# with its build finds its runs finished and does not simulate them again.
proc laura::report::simulate {sizes root directory jobs} {
    variable codes
    variable corners
    set root [file normalize $root]
    set channel [open [file join $root benches dc.sp]]
    set bench [read $channel]
    close $channel
    set core [file join $root cells gm_core.spice]
    set cell [file join $root cells gm_cell.spice]
    set noshift [noshift_netlist $core [file join $root $directory netlists gm_core_noshift.spice]]
    set up [string repeat ../ [expr {[llength [file split $directory]] + 1}]]
    set relative [list "$root/" $up]

    set runs {}
    set names {}
    foreach corner $corners {
        foreach code $codes {
            foreach {variant includes} [list shift [list $core $cell] noshift [list $noshift $cell]] {
                set name ${corner}_code${code}_$variant
                lappend runs [string map $relative [laura::ngspice::compose \
                    [deck $sizes $bench $corner $code] $corner $includes [list code $code]]]
                lappend runs [file join $root $directory $name]
                lappend names $name
            }
        }
        lappend runs [laura::extract::deck $sizes $corner] [file join $root $directory fits_$corner]
        lappend names fits_$corner
    }
    lappend runs [string map $relative [laura::ngspice::compose [ac_deck $bench] tt \
        [list $core $cell] {code 8}]] [file join $root $directory tt_code8_ac]
    lappend names tt_code8_ac

    set logs [laura::ngspice::batch $runs $jobs]
    set result [dict create]
    foreach name $names log $logs {
        dict set result $name $log
    }
    return $result
}

# Model pairs from the fits and the bias of one op run: tail currents, VC and
# the well voltages. Each device's K and threshold are taken at its own current
# (a triode device at its own conductance) at Vid = 0, found in three passes.
proc laura::report::model_pairs {sizes fits op {shift 1}} {
    variable pairs
    set devices [laura::circuit::core_devices $sizes]
    set voltage {}
    foreach node {vc vb_ref vb_sh} {
        dict set voltage [string toupper $node] [dict get $op "v(xdut.xcore.$node)"]
    }
    dict set voltage VSS 0.0
    set vc [dict get $voltage VC]

    set result {}
    foreach {pair roles} $pairs {
        set tail 0.0
        foreach role {tail1 tail2} {
            foreach unit [units $devices [dict get $roles $role]] {
                set tail [expr {$tail + [dict get $op [path $unit id]] / 2.0}]
            }
        }
        set parts [dict create]
        foreach role {one two triode} {
            set names [units $devices [dict get $roles $role]]
            set first [device_of $devices [lindex $names 0]]
            set body [dict get $first pins b]
            if {!$shift && $body eq "VB_SH"} {
                set body VB_REF
            }
            set group [dict get $first group]
            set size [dict get $sizes $group]
            set series [expr {[dict exists $size series] ? [dict get $size series] : 1}]
            set count [expr {$series > 1 ? 1 : [llength $names]}]
            dict set parts $role [dict create group $group count $count series $series \
                body [dict get $voltage $body]]
        }

        # first pass at the tail current and a middle conductance
        set levels [dict create one [expr {$tail / [dict get $parts one count]}] \
            two [expr {$tail / [dict get $parts two count]}] triode 10e-6]
        for {set pass 0} {$pass < 3} {incr pass} {
            set model [dict create tail $tail vc $vc]
            foreach role {one two triode} {
                set part [dict get $parts $role]
                set fit [laura::extract::at $fits [dict get $part group] [dict get $levels $role]]
                set k [expr {[dict get $fit k] * [dict get $part count] / [dict get $part series]}]
                dict set model $role [dict merge $fit [dict create k $k body [dict get $part body]]]
            }
            set solution [laura::model::pair_solve $model 0.9 0.9]
            dict set levels one [expr {[dict get $solution i1] / [dict get $parts one count]}]
            dict set levels two [expr {[dict get $solution i2] / [dict get $parts two count]}]
            set unit [laura::extract::at $fits [dict get $parts triode group] [dict get $levels triode]]
            set overdrive [expr {$vc - [dict get $solution s2] - [laura::model::vth \
                [dict merge $unit {body 0.0}] [dict get $solution s2]]}]
            dict set levels triode [expr {max($overdrive, 0.05) * [dict get $unit k]}]
        }
        dict set model name $pair
        lappend result $model
    }
    return $result
}

# Capacitance terms of each pair's source nodes from the op run (see
# laura::model::pair_admittance for their meaning)
proc laura::report::pair_caps {sizes op} {
    variable pairs
    set devices [laura::circuit::core_devices $sizes]
    set result {}
    foreach {pair roles} $pairs {
        set sum {{role term} {
            upvar devices devices roles roles op op
            set total 0.0
            foreach unit [laura::report::units $devices [dict get $roles $role]] {
                set total [expr {$total + [dict get $op [laura::report::path $unit $term]]}]
            }
            return $total
        }}
        set caps [dict create]
        foreach {side role tail} {1 one tail1 2 two tail2} {
            dict set caps gate$side [expr {-[apply $sum $role csg]}]
            # ngspice's cdg leaves out the gate-drain overlap, which BSIM4 gives
            # on its own as cgdo; the source terms already hold their overlap.
            dict set caps drain$side [expr {[apply $sum $role cdg] - [apply $sum $role cgdo]}]
            dict set caps cross$side [apply $sum $role cds]
            dict set caps input$side [expr {[apply $sum $role css] + [apply $sum $role csg] \
                + [apply $sum $role capbs]}]
            dict set caps tail$side [expr {[apply $sum $tail cdd] + [apply $sum $tail capbd]}]
        }

        # The triode's first unit has its drain on S1 and its last its source on S2.
        # The middle node of a series string is still for a differential signal.
        set triodes [units $devices [dict get $roles triode]]
        set first [lindex $triodes 0]
        set last [lindex $triodes end]
        set self1 [expr {[dict get $op [path $first cdd]] + [dict get $op [path $first capbd]]}]
        set self2 [expr {[dict get $op [path $last css]] + [dict get $op [path $last capbs]]}]
        set c12 0.0
        if {[llength $triodes] == 1} {
            set c12 [expr {-([dict get $op [path $first cds]] + [dict get $op [path $first csd]]) / 2.0}]
        }
        dict set caps c12 $c12
        dict set caps c1 [expr {[dict get $caps input1] + [dict get $caps tail1] + $self1 - $c12}]
        dict set caps c2 [expr {[dict get $caps input2] + [dict get $caps tail2] + $self2 - $c12}]
        lappend result [dict filter $caps key c1 c2 c12 gate1 gate2 drain1 drain2 cross1 cross2]
    }
    return $result
}

# Device level: sqrt(2 I K) of each input device at its op current against ngspice's gm
proc laura::report::devices {sizes fits op} {
    variable pairs
    set devices [laura::circuit::core_devices $sizes]
    set rows {}
    foreach {pair roles} $pairs {
        foreach role {one two} {
            set names [units $devices [dict get $roles $role]]
            set group [dict get [device_of $devices [lindex $names 0]] group]
            set current 0.0
            set simulated 0.0
            foreach unit $names {
                set current [expr {$current + [dict get $op [path $unit id]]}]
                set simulated [expr {$simulated + [dict get $op [path $unit gm]]}]
            }
            set fit [laura::extract::at $fits $group [expr {$current / [llength $names]}]]
            set k [expr {[dict get $fit k] * [llength $names]}]
            set predicted [laura::model::gm $current $k]
            lappend rows [dict create device [dict get $roles $role] current $current k $k \
                predicted $predicted simulated $simulated]
        }
    }
    return $rows
}

proc laura::report::error_pct {predicted simulated} {
    expr {100.0 * ($predicted / $simulated - 1.0)}
}

# Largest difference, in % of the simulated Gm(0), of the model's Gm from the
# bench's over |Vid| <= span, keeping its sign
proc laura::report::curve_gap {curve vid iout g0 {span 0.25}} {
    set worst 0.0
    foreach v [dict get $curve vid] g [dict get $curve gm] {
        if {abs($v) > $span + 1e-9} {
            continue
        }
        set gap [expr {100.0 * ($g - [laura::measure::slope_at $vid $iout $v]) / $g0}]
        if {abs($gap) > abs($worst)} {
            set worst $gap
        }
    }
    return $worst
}

# Figures of one corner and code from its two runs
proc laura::report::compare {sizes fits directory corner code} {
    variable span
    variable step
    set figures [dict create corner $corner code $code]
    foreach variant {shift noshift} {
        set run [file join $directory ${corner}_code${code}_$variant]
        set channel [open [file join $run ngspice.txt]]
        set op [laura::ngspice::figures [read $channel]]
        close $channel
        set table [laura::measure::read_table [file join $run dc_sweep.txt]]
        set vid [dict get $table vid]
        set iout [dict get $table iout]
        set simulated [laura::measure::gm_center $vid $iout]
        set range [laura::measure::linear_range $vid $iout]

        set model [model_pairs $sizes $fits $op [expr {$variant eq "shift"}]]
        set center [laura::model::gm_center $model 0.9]
        set curve [laura::model::curve $model 0.9 $span $step]
        set predicted_range [laura::model::range $curve $center]
        dict set figures $variant [dict create gm_sim $simulated gm_model $center \
            range_sim [dict get $range range_vpp] range_model [dict get $predicted_range range_vpp]]

        if {$variant eq "shift"} {
            dict set figures devices [devices $sizes $fits $op]
            dict set figures op $op
            dict set figures model $model

            set worst [curve_gap $curve $vid $iout $simulated]
            dict set figures curve_gap_pct $worst
        }
    }
    return $figures
}

# Gm against frequency at tt and CODE 8: the .ac run against the model of ROW
# (tt, CODE 8) with the source-node charges of its op run
proc laura::report::frequency_rows {sizes row directory} {
    variable frequencies
    set model [dict get $row model]
    set caps [pair_caps $sizes [dict get $row op]]

    set path [file join $directory tt_code8_ac ac_gm.txt]
    set table [laura::extract::read_table $path {frequency gm_re gm_im}]
    set rows {}
    foreach frequency $frequencies {
        # nearest point of the run's 20 points a decade, within 3 %
        set index -1
        set best 0.03
        foreach value [dict get $table frequency] position [lsearch -all [dict get $table frequency] *] {
            if {abs($value / $frequency - 1) <= $best} {
                set best [expr {abs($value / $frequency - 1)}]
                set index $position
            }
        }
        if {$index < 0} {
            error "$path has no point within 3 % of [format %g $frequency] Hz"
        }
        set frequency [lindex [dict get $table frequency] $index]
        set real [lindex [dict get $table gm_re] $index]
        set imaginary [lindex [dict get $table gm_im] $index]
        lassign [laura::model::cell_admittance $model 0.9 $caps $frequency] model_real model_imaginary
        lappend rows [dict create frequency $frequency \
            sim [expr {hypot($real, $imaginary)}] sim_phase [expr {atan2($imaginary, $real) * 180 / acos(-1)}] \
            model [expr {hypot($model_real, $model_imaginary)}] \
            model_phase [expr {atan2($model_imaginary, $model_real) * 180 / acos(-1)}]]
    }
    return $rows
}

# Every figure of the report, from the runs in DIRECTORY (simulated where missing)
proc laura::report::collect {sizes root directory jobs} {
    variable corners
    variable codes
    set logs [simulate $sizes $root $directory $jobs]
    set directory [file join [file normalize $root] $directory]
    set result [dict create runs [dict size $logs] rows {} fits {}]
    foreach corner $corners {
        set fits [laura::extract::fit [file join $directory fits_$corner] $sizes]
        dict set result fits $corner $fits
        foreach code $codes {
            dict lappend result rows [compare $sizes $fits $directory $corner $code]
        }
    }
    foreach row [dict get $result rows] {
        if {[dict get $row corner] eq "tt" && [dict get $row code] == 8} {
            dict set result frequency [frequency_rows $sizes $row $directory]
        }
    }
    return $result
}

# Input devices of ROW whose predicted gm lies more than LIMIT % from ngspice's
proc laura::report::devices_outside {row limit} {
    set outside {}
    foreach device [dict get $row devices] {
        set error [error_pct [dict get $device predicted] [dict get $device simulated]]
        if {!(abs($error) <= $limit)} {
            lappend outside "[dict get $device device] [format %+.1f $error] %"
        }
    }
    return $outside
}

proc laura::report::worst_device {row} {
    set worst {}
    foreach device [dict get $row devices] {
        set error [error_pct [dict get $device predicted] [dict get $device simulated]]
        if {$worst eq {} || abs($error) > abs([lindex $worst 1])} {
            set worst [list [dict get $device device] $error]
        }
    }
    return $worst
}

proc laura::report::table_rows {result} {
    set rows {}
    foreach row [dict get $result rows] {
        lassign [worst_device $row] device error
        set shift [dict get $row shift]
        set noshift [dict get $row noshift]
        lappend rows [list [dict get $row corner] [dict get $row code] \
            [format "%+.1f (%s)" $error $device] \
            [format %.2f [expr {1e6 * [dict get $shift gm_sim]}]] \
            [format %.2f [expr {1e6 * [dict get $shift gm_model]}]] \
            [format %+.1f [error_pct [dict get $shift gm_model] [dict get $shift gm_sim]]] \
            [format %+.1f [dict get $row curve_gap_pct]] \
            [format %.3f [dict get $shift range_sim]] [format %.3f [dict get $shift range_model]] \
            [format %.3f [dict get $noshift range_sim]] [format %.3f [dict get $noshift range_model]]]
    }
    return $rows
}

namespace eval laura::report {
    variable header {corner code {device gm error %} {Gm(0) ngspice uA/V} {Gm(0) model uA/V}
        {Gm(0) error %} {curve gap %} {range ngspice Vpp} {range model Vpp}
        {range no shift, ngspice} {range no shift, model}}
}

# A table as aligned text, or as an RST simple table
proc laura::report::widths {header rows} {
    set widths [lmap title $header {string length $title}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    return $widths
}

proc laura::report::aligned {widths row} {
    join [lmap width $widths cell $row {format "%-*s" $width $cell}] "  "
}

proc laura::report::text_table {header rows} {
    set widths [widths $header $rows]
    join [lmap row [concat [list $header] $rows] {aligned $widths $row}] \n
}

proc laura::report::rst_table {header rows} {
    set widths [widths $header $rows]
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    join [concat [list $rule [aligned $widths $header] $rule] \
        [lmap row $rows {aligned $widths $row}] [list $rule]] \n
}

proc laura::report::frequency_table {result} {
    set first [lindex [dict get $result frequency] 0]
    set rows {}
    foreach row [dict get $result frequency] {
        lappend rows [list [format %.3g [dict get $row frequency]] \
            [format %.2f [expr {1e6 * [dict get $row sim]}]] [format %+.1f [dict get $row sim_phase]] \
            [format %+.2f [expr {100 * ([dict get $row sim] / [dict get $first sim] - 1)}]] \
            [format %.2f [expr {1e6 * [dict get $row model]}]] [format %+.1f [dict get $row model_phase]] \
            [format %+.2f [expr {100 * ([dict get $row model] / [dict get $first model] - 1)}]]]
    }
    list {{frequency Hz} {|Gm| ngspice uA/V} {phase ngspice deg} {rise ngspice %}
        {|Gm| model uA/V} {phase model deg} {rise model %}} $rows
}

proc laura::report::fit_table {result} {
    set rows {}
    dict for {corner fits} [dict get $result fits] {
        foreach group {input centre degen_a} {
            foreach level [dict get $fits $group levels] {
                set unit [expr {[dict get $fits $group kind] eq "saturation" ? "uA" : "uS"}]
                lappend rows [list $corner $group "[format %.3g [expr {1e6 * [dict get $level level]}]] $unit" \
                    [format %.4g [expr {1e6 * [dict get $level k]}]] [format %.4f [dict get $level vth0]] \
                    [format %.3f [dict get $level gamma]] [format %.3f [dict get $level phif]] \
                    [format %.2f [expr {1e3 * [dict get $level rms]}]]]
            }
        }
    }
    list {corner group level {K uA/V^2} {Vth0 V} {gamma V^0.5} {phiF V} {body fit rms mV}} $rows
}

# The report as RST, with the runs that made it
proc laura::report::rst {result commit directory} {
    variable header
    set lines {}
    lappend lines "Predicted against simulated Gm" "==============================" "" \
        ".. Written by laura report (laura/report.tcl) from the runs named below. Run it again rather than editing this file." "" \
        "LAURA's model puts each input device on the square law, g_m = sqrt(2 I K), with its threshold at its own\
body-to-source voltage, and each degeneration device on the triode law with the bulk-charge factor on its Vds^2 term.\
It solves every pair at each Vid and sums pairs A, B and C. K, Vth0, gamma and phiF come from fits of drain current\
at a ladder of levels (current for an input device, conductance for a triode device), and each device takes the fit\
at its own level at Vid = 0. The model is fed the bias that the schematic's operating point gives: the tail currents,\
VC and the two well voltages. It is compared with the dc bench on the schematic of gm_cell." ""

    lappend lines "Runs" "----" "" \
        "Commit $commit, schematic netlists cells/gm_core.spice and cells/gm_cell.spice, [dict get $result runs]\
ngspice runs in $directory: one dc run with and one without the shift (the shifted-well inputs moved to VB_REF) at\
each corner and at codes 0, 8 and 15, one fit run a corner, and one .ac run at tt and CODE 8." ""

    lappend lines "Gm and range" "------------" "" \
        "The device gm error is the worst of the six input devices. The curve gap is the largest difference of the model's\
Gm(Vid) from the bench's over Vid within +-0.25 V, against the bench's Gm(0). Ranges are at +-5 % of each curve's own Gm(0)." "" \
        [rst_table $header [table_rows $result]] ""

    set rows {}
    foreach row [dict get $result rows] {
        foreach device [dict get $row devices] {
            lappend rows [list [dict get $row corner] [dict get $row code] [dict get $device device] \
                [format %.3f [expr {1e6 * [dict get $device current]}]] \
                [format %.2f [expr {1e6 * [dict get $device predicted]}]] \
                [format %.2f [expr {1e6 * [dict get $device simulated]}]] \
                [format %+.1f [error_pct [dict get $device predicted] [dict get $device simulated]]]]
        }
    }
    lappend lines "Device gm" "---------" "" \
        "sqrt(2 I K) of each input device at its operating-point current, against ngspice's gm (all units of the device summed)." "" \
        [rst_table {corner code device {I uA} {sqrt(2 I K) uA/V} {ngspice gm uA/V} {error %}} $rows] ""

    lassign [frequency_table $result] frequency_header frequency_rows
    lappend lines "Gm against frequency" "--------------------" "" \
        "Small-signal Gm at tt and CODE 8, from the .ac run with the outputs held and from the model with the charges of\
each pair's source nodes and of the input devices' drains taken from the operating point." "" \
        [rst_table $frequency_header $frequency_rows] ""

    lassign [fit_table $result] fit_header fit_rows
    lappend lines "Fits" "----" "" \
        "One unit of each size group, fitted at each level over a factor of two around it, at Vsb from -0.3 to 0.9 V." "" \
        [rst_table $fit_header $fit_rows] ""
    return [join $lines \n]
}
