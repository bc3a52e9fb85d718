# Distortion of gm_cell and the bias nodes behind it at tt and CODE 8, and (--split) HD3 in parts at given corners and codes
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root laura]
package require laura

namespace eval study {
    variable root $::root
    variable workers 4
    variable folder [file join $root build study linearity]
    variable sizes [laura::sizes::read [file join $root designs gm_cell.sizes]]
    variable frequencies {1e6 3e6 10e6}
    variable amplitudes {0.1 0.2 0.25 0.3 0.4 0.5 0.6 0.7 0.8}
    variable probes {vc vbn vb_sh vb_ref sa1 sa2 sb1 sb2 sc1 sc2}
    variable suspects {
        vc_held        "VC held"                          {hold vc}
        vbn_held       "VBN held"                         {hold vbn}
        wells_held     "VB_SH and VB_REF held"            {hold {vb_sh vb_ref}}
        source_caps    "source-net wiring C removed"      {netlist nocap}
        vc_replayed    "VC held, its recorded ripple put back" {replay vc}
        vc_vbn_held    "VC and VBN held"                  {hold {vc vbn}}
        vc_wells_held  "VC, VB_SH and VB_REF held"        {hold {vc vb_sh vb_ref}}
        vc_source_caps "VC held, source-net C removed"    {hold vc netlist nocap}
        all_held       "all four held, source-net C removed" {hold {vc vbn vb_sh vb_ref} netlist nocap}
        vc_bypass      "VC bypassed to VSS by 2 pF"       {bypass vc}
    }
    # A copy of the schematic with the degeneration devices at half W and half L:
    # the same W/L, a quarter of the gate area
    variable variants {
        short_degen "degeneration at half W and half L" {degen_a {w 0.6 l 2 nf 1} degen_c {w 0.6 l 2 nf 1 series 2}}
    }
    variable bypass 2e-12

    # HD3 split at 0.5 Vpp and 10 MHz, as NETLIST CORNER CODE
    variable split_folder [file join $root build study split]
    variable split_points {
        schematic   ss_cold 0
        schematic   ss_cold 8
        schematic   ss_cold 15
        schematic   tt      8
        schematic   ff_cold 0
        large_tails ss_cold 0
    }
    # Every NMOS mirrored from VBN at twice W and twice L keeps the ratios and
    # puts four times the tail gate area on the six source nodes.
    variable split_variants {
        large_tails "tails at twice W and L" {tail_a tail_c vbn_diode replica_sink cmfb_tail boost_diode replica_return}
    }
    variable static_frequency 100e3
    variable netlists [dict create]
    variable pending {}
    variable running 0
    variable finished 0
    variable runs [dict create]
    variable commit ""
}

# netlists

proc study::netlists {extracted} {
    variable folder
    variable netlists
    schematic

    variable variants
    foreach {variant - groups} $variants {
        variant $variant $groups
    }

    file mkdir $folder
    set copy [file join $folder extracted.spice]
    file copy -force $extracted $copy
    dict set netlists extracted [dict create prefix xdut.xcore_ includes [list $copy]]

    # Copy without the wiring capacitance of the six source nets. Coupling caps
    # to the inputs and outputs go too, because they are wiring on those nets.
    set channel [open $copy]
    set lines [split [read $channel] \n]
    close $channel
    set pattern {^xcore_s[abc][12](__|$)}
    set kept {}
    set dropped 0.0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $fields 0]] && [llength $fields] >= 4
                && ([regexp -nocase $pattern [lindex $fields 1]] || [regexp -nocase $pattern [lindex $fields 2]])} {
            set dropped [expr {$dropped + [lindex $fields 3]}]
            continue
        }
        lappend kept $line
    }
    set nocap [file join $folder extracted_nocap.spice]
    set channel [open $nocap w]
    puts $channel [join $kept \n]
    close $channel
    dict set netlists nocap [dict create prefix xdut.xcore_ includes [list $nocap] dropped $dropped]
}

proc study::schematic {} {
    variable root
    variable netlists
    dict set netlists schematic [dict create prefix xdut.xcore. includes \
        [list [file join $root cells gm_cell.spice] [file join $root cells gm_core.spice]]]
}

# A copy of the schematic with some size groups replaced, in its own folder
proc study::variant {name groups} {
    variable sizes
    variable folder
    variable netlists
    set directory [file join $folder $name]
    laura::netlist::write [laura::circuit::build [dict merge $sizes $groups]] $directory \
        "designs/gm_cell.sizes with [join [dict keys $groups] { and }] changed by study/linearity.tcl"
    dict set netlists $name [dict create prefix xdut.xcore. includes \
        [list [file join $directory gm_cell.spice] [file join $directory gm_core.spice]]]
}

# size groups with w and l times factor
proc study::scaled {sizes groups factor} {
    set result [dict create]
    foreach group $groups {
        if {![dict exists $sizes $group w] || ![dict exists $sizes $group l]} {
            error "size group $group has no w and l to scale"
        }
        set size [dict get $sizes $group]
        dict set size w [expr {[dict get $size w] * $factor}]
        dict set size l [expr {[dict get $size l] * $factor}]
        dict set result $group $size
    }
    return $result
}

# run list

proc study::label {number} {
    string map {. p} [format %g $number]
}

proc study::jobs {} {
    variable netlists
    variable frequencies
    variable amplitudes
    variable suspects
    # the two-tone runs are the longest, so they go first
    set jobs [list [dict create name extracted_im3 netlist extracted bench im3] \
        [dict create name schematic_im3 netlist schematic bench im3]]
    foreach netlist {extracted schematic} {
        if {![dict exists $netlists $netlist]} {
            continue
        }
        set plain [dict create netlist $netlist bench mim frequency 10e6 amplitude 0.5 hold {} replay {}]
        set baseline ${netlist}_mim_0p5
        lappend jobs [dict merge $plain [list name $baseline]]

        # Replays wait for the baseline, so they are listed early to start as soon as it ends.
        foreach {suspect title change} $suspects {
            if {[dict exists $change netlist] && $netlist ne "extracted"} {
                continue
            }
            set job [dict merge $plain $change [list name ${netlist}_$suspect]]
            if {[dict get $job replay] ne ""} {
                dict set job after $baseline
            }
            lappend jobs $job
        }

        foreach frequency $frequencies {
            lappend jobs [dict merge $plain [list name ${netlist}_held_[expr {int($frequency / 1e6)}]MHz \
                bench held frequency $frequency]]
        }
        foreach amplitude $amplitudes {
            if {$amplitude != 0.5} {
                lappend jobs [dict merge $plain [list name ${netlist}_mim_[label $amplitude] amplitude $amplitude]]
            }
        }
        lappend jobs [dict merge $plain [list name ${netlist}_static bench dc]]
    }

    foreach netlist {extracted schematic} {
        lappend jobs [dict create name ${netlist}_vc_node netlist $netlist bench vcnode]
    }
    lappend jobs [dict create name gate_charge netlist schematic bench gate after schematic_mim_0p5]

    variable variants
    foreach {variant - -} $variants {
        set plain [dict create netlist $variant bench mim frequency 10e6 amplitude 0.5 hold {} replay {}]
        lappend jobs [dict merge $plain [list name ${variant}_mim_0p5]] \
            [dict merge $plain [list name ${variant}_static bench dc]]
    }
    return $jobs
}

# decks

proc study::deck {job} {
    variable sizes
    variable netlists
    variable probes
    variable folder
    set netlist [dict get $netlists [dict get $job netlist]]
    set source "designs/gm_cell.sizes, [dict get $job netlist] netlist"
    set corner [expr {[dict exists $job corner] ? [dict get $job corner] : "tt"}]
    set code [expr {[dict exists $job code] ? [dict get $job code] : 8}]

    if {[dict get $job bench] eq "gate"} {
        return [laura::ngspice::compose [gate_deck $job] tt {}]
    }
    if {[dict get $job bench] eq "vcnode"} {
        set deck [laura::ngspice::compose [vc_node_deck] tt [dict get $netlist includes] {code 8}]
        return [string map [list xdut.xcore. [dict get $netlist prefix]] $deck]
    }
    if {[dict get $job bench] eq "im3"} {
        set deck [laura::ngspice::compose [laura::bench::im3 $sizes $source] tt [dict get $netlist includes] {code 8}]
        return [string map [list xdut.xcore. [dict get $netlist prefix]] $deck]
    }
    if {[dict get $job bench] eq "dc"} {
        set bench [laura::bench::dc $sizes $source]
        set params [list code $code]
    } else {
        set bench [laura::bench::thd $sizes $source [dict get $job frequency] [dict get $job bench]]
        set params [list code $code hd3_0p8 0]
        set peak [expr {[dict get $job amplitude] / 2.0}]
        set bench [string map [list "vpeak peak 0 0.25" "vpeak peak 0 $peak"] $bench]

        # probe columns, cut where the bench cuts vc
        if {![regexp -line {^\s*let vc = v\(xdut\.xcore\.vc\)(\[\d+,\d+\])$} $bench - slice]} {
            error "[dict get $job name]: the thd bench has no window on vc to cut the probes by"
        }
        set nodes [lmap node $probes {string cat "v(xdut.xcore.$node)"}]
        set names [lsearch -all -inline -not $probes vc]
        set lets [lmap node $names {string cat "let $node = v(xdut.xcore.$node)$slice"}]
        regsub -all -line {^(\s*linearize [^\n]*) v\(xdut\.xcore\.vc\)$} $bench "\\1 $nodes" bench
        regsub -all -line {^(\s*let vc = [^\n]*)$} $bench "\\1\n[join $lets \n]" bench
        regsub -all -line {^(\s*wrdata thd_\S+ [^\n]*)$} $bench "\\1 $names" bench
    }
    set deck [laura::ngspice::compose $bench $corner [dict get $netlist includes] $params]
    if {![regexp -line {^\.option.* sparse} $deck]} {
        regsub -line {^(\.lib .*)$} $deck "\\1\n.option sparse rshunt=1e12" deck
    }

    # An ideal source holds each node at its own operating point. It is tied on
    # through 1 TOhm for the op, then the resistor is cut to 1 mOhm.
    set elements {}
    set controls {}
    foreach node [dict get $job hold] {
        lappend elements "rhold_$node xdut.xcore.$node hold_$node 1e12" "vhold_$node hold_$node 0 0"
        lappend controls "let op_$node = v(xdut.xcore.$node)" "echo \"op_$node = \$&op_$node\"" \
            "alter vhold_$node dc = op_$node" "alter rhold_$node = 1e-3"
    }
    if {[llength $controls]} {
        set controls [list op {*}$controls]
    }

    # The baseline's recorded node voltage, ten whole periods, is played back
    # from t = 0 and repeated, so it keeps its phase against the input sine.
    foreach node [dict get $job replay] {
        set table [laura::measure::read_table [file join $folder [dict get $job after] thd_0p5.txt] "thd table"]
        set times [lindex [dict values $table] 0]
        set start [lindex $times 0]
        set points {}
        foreach time $times value [dict get $table $node] {
            lappend points [format "%.6e %.9g" [expr {$time - $start}] $value]
        }
        set rows {}
        for {set i 0} {$i < [llength $points]} {incr i 8} {
            lappend rows "+ [join [lrange $points $i $i+7]]"
        }
        lappend elements "rhold_$node xdut.xcore.$node hold_$node 1e-3" \
            "vhold_$node hold_$node 0 pwl(" {*}$rows "+ ) r=0"
    }

    variable bypass
    foreach node [expr {[dict exists $job bypass] ? [dict get $job bypass] : {}}] {
        lappend elements "cbypass_$node xdut.xcore.$node 0 $bypass"
    }

    # Differential load impedance at f and 3f from a 1 A ac current, which
    # carries zero in the transients
    if {[dict exists $job zload]} {
        set frequency [dict get $job frequency]
        lappend elements "iload outn outp dc 0 ac 1"
        set load [list "* load impedance at f and 3f"]
        foreach order {1 3} {
            set at [laura::bench::value [expr {$order * $frequency}]]
            lappend load "ac lin 1 $at $at" \
                "let z = real(v(outp) - v(outn))" "echo \"load_z${order}_re = \$&z\"" \
                "let z = imag(v(outp) - v(outn))" "echo \"load_z${order}_im = \$&z\""
        }
        set deck [string map [list "\n.endc\n" "\n[join $load \n]\n.endc\n"] $deck]
    }

    if {[llength $elements]} {
        set deck [string map [list "\nxdut inp inn" "\n[join $elements \n]\nxdut inp inn"] $deck]
    }
    if {[llength $controls]} {
        set deck [string map [list "\n* 0.5 Vpp\ntran" "\n[join $controls \n]\n* 0.5 Vpp\ntran"] $deck]
    }
    return [string map [list xdut.xcore. [dict get $netlist prefix]] $deck]
}

# The VC node at tt and CODE 8 with the inputs at 0.9 V and the outputs held:
# its impedance at 2f from a 1 A ac current, then Gm at 1 kHz with VC forced to
# its operating point and 10 mV either side.
proc study::vc_node_deck {} {
    variable sizes
    return [string map [list @SUPPLIES@ [laura::bench::supplies] @REFERENCE@ [laura::bench::reference $sizes]] {gm_cell VC node bench
.param vdd=1.8 code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

@SUPPLIES@
vinp inp vcm 0 ac 0
vinn inn vcm 0 ac 0

@REFERENCE@

vholdp outp 0 0.9
vholdn outn 0 0.9
iprobe 0 xdut.xcore.vc dc 0 ac 1
rforce xdut.xcore.vc force 1e12
vforce force 0 0

xdut inp inn outp outn vcm iref en code0 code1 code2 code3 vdd 0 gm_cell

.control
op
let vc_op = v(xdut.xcore.vc)
set vc_op = "$&vc_op"
echo "vc_op_V = $vc_op"
ac lin 1 20e6 20e6
let z = mag(v(xdut.xcore.vc))
let z_k = z / 1000
echo "z_vc_kohm = $&z_k"
let z_phase = 180 / pi * ph(v(xdut.xcore.vc))
echo "z_vc_deg = $&z_phase"

alter iprobe ac = 0
alter vinp ac = 0.5
alter vinn ac = -0.5
alter rforce = 1e-3
foreach offset -0.01 0 0.01
  let level = $vc_op + $offset
  alter vforce dc = level
  ac lin 1 1e3 1e3
  let g = 1e6 * real(i(vholdp) - i(vholdn))
  echo "gm_uS $offset = $&g"
end
.endc
.end
}]
}

# The degeneration devices alone, their gates on a source at VC and their
# terminals driven as in the schematic's 0.5 Vpp run, with the means and the
# amplitudes at f of that run. Gate current and the C stack's midpoint are kept
# over five whole periods.
proc study::gate_deck {job} {
    variable sizes
    variable runs
    set baseline [figures [dict get $job after]]
    set values [dict create]
    foreach node {vc sa1 sa2 sc1 sc2} {
        dict set values $node [dict get $baseline mean $node]
        dict set values ${node}_f [expr {1e-3 * [lindex [dict get $baseline probe $node] 0]}]
    }
    set a [dict get $sizes degen_a]
    set c [dict get $sizes degen_c]
    if {[dict get $c series] != 2} {
        error "gate deck: degen_c has [dict get $c series] devices in series, the deck draws 2"
    }
    set device_a "sky130_fd_pr__nfet_01v8 w=[expr {[dict get $a w] * [dict get $a nf]}] l=[dict get $a l] nf=[dict get $a nf]"
    set device_c "sky130_fd_pr__nfet_01v8 w=[expr {[dict get $c w] * [dict get $c nf]}] l=[dict get $c l] nf=[dict get $c nf]"
    set probes {}
    foreach device {xmra xmrc1} {
        foreach quantity {cgg vth gm gmbs} {
            lappend probes "let value = @m.$device.msky130_fd_pr__nfet_01v8\[$quantity\]" \
                "echo \"$device $quantity = \$&value\""
        }
    }
    set probes [join $probes \n]
    dict with values {
        return [subst {degeneration gate charge at 2f
.param vdd=1.8
vga vga 0 $vc
vsa1 sa1 0 sin($sa1 $sa1_f 10e6)
vsa2 sa2 0 sin($sa2 -$sa2_f 10e6)
xmra sa1 vga sa2 0 $device_a
vgc vgc 0 $vc
vsc1 sc1 0 sin($sc1 $sc1_f 10e6)
vsc2 sc2 0 sin($sc2 -$sc2_f 10e6)
xmrc1 sc1 vgc mid 0 $device_c
xmrc2 mid vgc sc2 0 $device_c

.control
op
$probes
set wr_singlescale
set wr_vecnames
tran 1e-09 1e-06 4.99e-07 1e-09
linearize i(vga) i(vgc) v(mid)
let window = time\[1,501\]
let ia = i(vga)\[1,501\]
let ic = i(vgc)\[1,501\]
let mid = v(mid)\[1,501\]
setscale window
wrdata gate.txt ia ic mid
.endc
.end
}]
    }
}

# worker pool

proc study::launch {job} {
    variable root
    variable folder
    variable running
    variable runs
    set name [dict get $job name]
    set directory [file join $folder $name]
    file delete -force $directory
    set script [list apply {{path deck directory} {
        lappend ::auto_path $path
        package require laura
        laura::ngspice::run $deck $directory
    }} [file join $root laura] [deck $job] $directory]
    set channel [open |[list [info nameofexecutable] << $script 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list study::collect $channel $name]
    dict set runs $name [dict create job $job start [clock milliseconds] output ""]
    incr running
}

proc study::collect {channel name} {
    variable runs
    variable running
    dict with runs $name {
        append output [read $channel]
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    dict set runs $name seconds [expr {([clock milliseconds] - [dict get $runs $name start]) / 1000.0}]
    dict set runs $name status [expr {$failed ? "failed" : "done"}]
    puts [format "%-28s %-6s %7.1f s" $name [dict get $runs $name status] [dict get $runs $name seconds]]
    incr running -1
    fill
}

proc study::ready {job} {
    variable runs
    if {![dict exists $job after]} {
        return 1
    }
    set after [dict get $job after]
    expr {[dict exists $runs $after status] && [dict get $runs $after status] eq "done"}
}

proc study::fill {} {
    variable pending
    variable running
    variable workers
    variable runs
    variable finished
    while {$running < $workers} {
        set index [lsearch -exact [lmap job $pending {ready $job}] 1]
        if {$index < 0} {
            break
        }
        set job [lindex $pending $index]
        set pending [lreplace $pending $index $index]
        if {[catch {launch $job} message]} {
            dict set runs [dict get $job name] [dict create job $job status failed seconds 0 output $message]
        }
    }
    if {$running == 0} {
        foreach job $pending {
            dict set runs [dict get $job name] [dict create job $job status skipped seconds 0 output ""]
        }
        set pending {}
        set finished 1
    }
}

# figures

proc study::figures {name} {
    variable folder
    variable runs
    variable probes
    variable amplitudes
    set job [dict get $runs $name job]
    set directory [file join $folder $name]
    if {[dict get $job bench] eq "vcnode"} {
        set channel [open [file join $directory ngspice.txt]]
        set text [read $channel]
        close $channel
        set result [dict create]
        foreach key {vc_op_V z_vc_kohm z_vc_deg} {
            if {![regexp -line "^$key = (\\S+)\$" $text - value] || ![string is double -strict $value]} {
                error "$name: no $key in the ngspice output"
            }
            dict set result $key $value
        }
        set gm {}
        foreach offset {-0.01 0 0.01} {
            if {![regexp -line "^gm_uS $offset = (\\S+)\$" $text - value] || ![string is double -strict $value]} {
                error "$name: no Gm at a VC offset of $offset V in the ngspice output"
            }
            lappend gm $value
        }
        dict set result gm $gm
        dict set result sensitivity [expr {([lindex $gm 2] - [lindex $gm 0]) / 0.02 / [lindex $gm 1]}]
        return $result
    }
    if {[dict get $job bench] eq "im3"} {
        return [laura::spectrum::im3_figures $directory]
    }
    if {[dict get $job bench] eq "gate"} {
        set table [laura::measure::read_table [file join $directory gate.txt] "gate table"]
        set times [lindex [dict values $table] 0]
        set window [laura::spectrum::window $times {10e6} 30e6]
        set periods [lindex [dict get $window periods] 0]
        set result [dict create]
        foreach column {ia ic mid} scale {1e9 1e9 1e3} {
            dict set result $column [expr {$scale * [lindex [laura::spectrum::amplitudes \
                [dict get $table $column] [dict get $window count] [list [expr {2 * $periods}]]] 0]}]
        }
        set channel [open [file join $directory ngspice.txt]]
        set text [read $channel]
        close $channel
        foreach device {xmra xmrc1} {
            foreach quantity {cgg vth gm gmbs} {
                if {![regexp -line "^$device $quantity = (\\S+)\$" $text - value] || ![string is double -strict $value]} {
                    error "$name: no $quantity of $device in the ngspice output"
                }
                dict set result op $device $quantity $value
            }
        }
        return $result
    }
    if {[dict get $job bench] eq "dc"} {
        set table [laura::measure::read_table [file join $directory dc_sweep.txt]]
        set result [dict create gm0 [expr {1e6 * [laura::measure::gm_center [dict get $table vid] [dict get $table iout]]}] \
            range [laura::measure::range_vpp [dict get $table vid] [dict get $table iout]]]
        foreach amplitude $amplitudes {
            dict set result static $amplitude [laura::spectrum::static_harmonics \
                [dict get $table vid] [dict get $table iout] [expr {$amplitude / 2.0}]]
        }
        return $result
    }

    set table [laura::measure::read_table [file join $directory thd_0p5.txt] "thd table"]
    set times [lindex [dict values $table] 0]
    set frequency [dict get $job frequency]
    if {[dict get $job bench] eq "held"} {
        set result [laura::spectrum::thd $times [dict get $table iout] $frequency 1]
        dict set result hd3 [laura::spectrum::harmonic $times [dict get $table iout] $frequency 3 1]
    } else {
        set result [laura::spectrum::thd $times [dict get $table vod] $frequency]
        dict set result hd3 [laura::spectrum::harmonic $times [dict get $table vod] $frequency 3]
    }

    # node amplitudes at f and 2f, in mV
    set window [laura::spectrum::window $times [list $frequency] [expr {7 * $frequency}]]
    set periods [lindex [dict get $window periods] 0]
    foreach node $probes {
        lassign [laura::spectrum::amplitudes [dict get $table $node] [dict get $window count] \
            [list 0 $periods [expr {2 * $periods}]]] mean fundamental second
        dict set result mean $node $mean
        dict set result probe $node [list [expr {1e3 * $fundamental}] [expr {1e3 * $second}]]
    }

    # operating points the holds were set to
    set log [file join $directory ngspice.txt]
    if {[file isfile $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
        foreach {- node value} [regexp -all -inline -line {^op_(\w+) = (\S+)$} $text] {
            dict set result held $node $value
        }
    }

    # load impedance
    if {[dict exists $job zload]} {
        if {![info exists text]} {
            error "$name: no ngspice output"
        }
        foreach order {1 3} {
            set phasor {}
            foreach part {re im} {
                if {![regexp -line "^load_z${order}_$part = (\\S+)\$" $text - value] || ![string is double -strict $value]} {
                    error "$name: no load impedance at harmonic $order in the ngspice output"
                }
                lappend phasor $value
            }
            dict set result load $order $phasor
        }
    }
    return $result
}

# report

proc study::db {name key} {
    variable runs
    if {![dict exists $runs $name figures $key]} {
        return "-"
    }
    format %.1f [dict get $runs $name figures $key]
}

proc study::table {title header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set lines [list $title ""]
    foreach row [list $header {*}$rows] {
        set cells [lmap width $widths cell $row {format %-${width}s $cell}]
        lappend lines [string trimright [join $cells "  "]]
    }
    return [join $lines \n]\n
}

proc study::report {extracted} {
    variable root
    variable runs
    variable netlists
    variable frequencies
    variable amplitudes
    variable probes
    variable suspects
    set present [lmap netlist {extracted schematic} {
        expr {[dict exists $netlists $netlist] ? $netlist : [continue]}
    }]
    variable commit
    set text "gm_cell linearity study, tt, CODE 8, work tree at commit $commit\n"
    append text "extracted netlist: $extracted\n"
    if {[dict exists $netlists nocap]} {
        append text [format "source-net wiring capacitance removed in the nocap copy: %.1f fF\n" \
            [expr {1e15 * [dict get $netlists nocap dropped]}]]
    }
    append text \n

    # frequency
    set header {case}
    foreach netlist $present {
        lappend header "$netlist HD3" "$netlist THD"
    }
    set rows {}
    set row {"static curve"}
    foreach netlist $present {
        foreach key {hd3_db thd_db} {
            set name ${netlist}_static
            lappend row [expr {[dict exists $runs $name figures static 0.5 $key] ?
                [format %.1f [dict get $runs $name figures static 0.5 $key]] : "-"}]
        }
    }
    lappend rows $row
    foreach frequency $frequencies {
        set mhz [expr {int($frequency / 1e6)}]
        set row [list "held outputs, $mhz MHz"]
        foreach netlist $present {
            lappend row [db ${netlist}_held_${mhz}MHz hd3_db] [db ${netlist}_held_${mhz}MHz thd_db]
        }
        lappend rows $row
    }
    set row {"MIM load, 10 MHz"}
    foreach netlist $present {
        lappend row [db ${netlist}_mim_0p5 hd3_db] [db ${netlist}_mim_0p5 thd_db]
    }
    lappend rows $row
    append text [table "Against frequency, 0.5 Vpp, dB of the output current" $header $rows] \n

    # amplitude
    set header {Vpp}
    foreach netlist $present {
        lappend header "$netlist HD3" "$netlist THD" "static HD3" "VC 2f mV"
    }
    set rows {}
    foreach amplitude $amplitudes {
        set row [list $amplitude]
        foreach netlist $present {
            set name ${netlist}_static
            lappend row [db ${netlist}_mim_[label $amplitude] hd3_db] [db ${netlist}_mim_[label $amplitude] thd_db] \
                [expr {[dict exists $runs $name figures static $amplitude hd3_db] ?
                    [format %.1f [dict get $runs $name figures static $amplitude hd3_db]] : "-"}]
            set name ${netlist}_mim_[label $amplitude]
            lappend row [expr {[dict exists $runs $name figures probe vc] ?
                [format %.3f [lindex [dict get $runs $name figures probe vc] 1]] : "-"}]
        }
        lappend rows $row
    }
    append text [table "Against amplitude, MIM load, 10 MHz, dB of the output current" $header $rows] \n

    # two tones of 0.25 Vpp against one tone of the same amplitude
    set rows {}
    foreach netlist $present {
        set name ${netlist}_im3
        if {![dict exists $runs $name figures im3_db]} {
            continue
        }
        set single [db ${netlist}_mim_0p25 hd3_db]
        lappend rows [list $netlist [format %.1f [dict get $runs $name figures im3_db]] \
            [format %.1f [dict get $runs $name figures im3_low_db]] \
            [format %.1f [dict get $runs $name figures im3_high_db]] $single \
            [expr {$single eq "-" ? "-" : [format %.1f [expr {$single + 20 * log10(3)}]]}]]
    }
    append text [table "IM3, tones at 10 and 10.1 MHz of 0.25 Vpp each, MIM load, dB of the output current" \
        {netlist IM3 "at 9.9 MHz" "at 10.2 MHz" "HD3 at 0.25 Vpp" "HD3 + 9.5 dB"} $rows] \n

    # probes
    set header {node}
    foreach netlist $present {
        lappend header "$netlist f" "$netlist 2f"
    }
    set rows {}
    foreach node $probes {
        set row [list $node]
        foreach netlist $present {
            set name ${netlist}_mim_0p5
            if {[dict exists $runs $name figures probe $node]} {
                lappend row {*}[lmap value [dict get $runs $name figures probe $node] {format %.3f $value}]
            } else {
                lappend row - -
            }
        }
        lappend rows $row
    }
    append text [table "Node amplitudes at 10 MHz and 20 MHz, MIM load, 0.5 Vpp, mV" $header $rows] \n

    # suspects
    set header {case}
    foreach netlist $present {
        lappend header "$netlist HD3" "$netlist THD" "$netlist VC 2f mV"
    }
    set rows {}
    set held {}
    foreach {suspect title -} [list mim_0p5 baseline {} {*}$suspects] {
        set row [list $title]
        foreach netlist $present {
            set name ${netlist}_$suspect
            set ripple [expr {[dict exists $runs $name figures probe vc] ?
                [format %.3f [lindex [dict get $runs $name figures probe vc] 1]] : "-"}]
            lappend row [db $name hd3_db] [db $name thd_db] $ripple
            if {[dict exists $runs $name figures held]} {
                dict for {node value} [dict get $runs $name figures held] {
                    lappend held [format "%s %s at %.4f V" $name $node $value]
                }
            }
        }
        lappend rows $row
    }
    append text [table "Suspects, MIM load, 10 MHz, 0.5 Vpp, dB of the output current" $header $rows]
    append text "\nheld at: [join $held {, }]\n\n"

    # VC ripple from the degeneration devices' gate charge. Pair B's device sees
    # the swing of pair A's, so it is counted as a second A.
    if {[dict exists $runs gate_charge figures]} {
        set gate [dict get $runs gate_charge figures]
        set injected [expr {2 * [dict get $gate ia] + [dict get $gate ic]}]
        append text [format "Gate current at 2f: %.1f nA from a pair A device, %.1f nA from the C stack,\
            whose midpoint moves by %.2f mV at 2f, %.1f nA in all with pair B\n\n" \
            [dict get $gate ia] [dict get $gate ic] [dict get $gate mid] $injected]

        # square-law channel charge against the device model
        set baseline [dict get $runs schematic_mim_0p5 figures]
        set vc [dict get $baseline mean vc]
        set omega [expr {2 * acos(-1.0) * 10e6}]
        dict with gate op xmra {
            set n [expr {1 + $gmbs / $gm}]
            set swing [expr {1e-3 * ([lindex [dict get $baseline probe sa1] 0] + [lindex [dict get $baseline probe sa2] 0])}]
            set overdrive [expr {$vc - ([dict get $baseline mean sa1] + [dict get $baseline mean sa2]) / 2 - $vth}]
            set hand [expr {2 * $omega * $cgg * $n ** 2 * $swing ** 2 / (24 * $overdrive) * 1e9}]
            append text [format "Pair A device: Cgg %.1f fF, Vth %.3f V, n %.2f, V0 %.3f V, Vd %.1f mV,\
                hand gate current at 2f %.1f nA against %.1f nA\n" [expr {1e15 * $cgg}] $vth $n $overdrive \
                [expr {1e3 * $swing}] $hand [dict get $gate ia]]
        }
        dict with gate op xmrc1 {
            set n [expr {1 + $gmbs / $gm}]
            set swing [expr {1e-3 * ([lindex [dict get $baseline probe sc1] 0] + [lindex [dict get $baseline probe sc2] 0]) / 2}]
            set overdrive [expr {$vc - [dict get $baseline mean sc1] - $vth}]
            set hand [expr {$n * $swing ** 2 / (4 * $overdrive) * 1e3}]
            append text [format "C stack device: Vth %.3f V, n %.2f, V0 %.3f V, D %.1f mV,\
                hand midpoint swing at 2f %.2f mV against %.2f mV\n\n" $vth $n $overdrive \
                [expr {1e3 * $swing}] $hand [dict get $gate mid]]
        }
        set rows {}
        foreach netlist $present {
            set node ${netlist}_vc_node
            set sine ${netlist}_mim_0p5
            if {![dict exists $runs $node figures] || ![dict exists $runs $sine figures probe vc]} {
                continue
            }
            set z [dict get $runs $node figures z_vc_kohm]
            set sensitivity [dict get $runs $node figures sensitivity]
            set ripple [lindex [dict get $runs $sine figures probe vc] 1]
            lappend rows [list $netlist [format "%.1f at %.0f deg" $z [dict get $runs $node figures z_vc_deg]] [format %.2f [expr {$injected * $z * 1e-3}]] \
                [format %.2f $ripple] [format %.2f $sensitivity] \
                [format %.1f [laura::spectrum::db [expr {$sensitivity * $ripple * 1e-3 / 2}]]] \
                [db $sine hd3_db] [db ${netlist}_vc_held hd3_db]]
        }
        append text [table "VC ripple budget, tt, CODE 8, 0.5 Vpp, 10 MHz" \
            {netlist "|Z_VC(2f)| kOhm" "ripple from I x Z mV" "ripple run mV" "dlnGm/dVC 1/V"
             "HD3 from ripple dB" "HD3 run dB" "HD3 VC held dB"} $rows] \n
    }

    # variants of the schematic, beside the schematic itself
    variable variants
    set rows {}
    foreach {variant title -} [list schematic "schematic as sized" {} {*}$variants] {
        set static ${variant}_static
        set sine ${variant}_mim_0p5
        set row [list $title]
        foreach key {gm0 range} form {%.1f %.3f} {
            lappend row [expr {[dict exists $runs $static figures $key] ?
                [format $form [dict get $runs $static figures $key]] : "-"}]
        }
        lappend row [expr {[dict exists $runs $static figures static 0.5 hd3_db] ?
            [format %.1f [dict get $runs $static figures static 0.5 hd3_db]] : "-"}]
        lappend row [db $sine hd3_db] [db $sine thd_db] [expr {[dict exists $runs $sine figures probe vc] ?
            [format %.3f [lindex [dict get $runs $sine figures probe vc] 1]] : "-"}]
        lappend rows $row
    }
    append text [table "Variants of the schematic, tt, CODE 8, 0.5 Vpp" \
        {case "Gm(0) uA/V" "range Vpp" "static HD3" "10 MHz HD3" "10 MHz THD" "VC 2f mV"} $rows] \n

    # runs
    set rows {}
    foreach name [dict keys $runs] {
        set run [dict get $runs $name]
        set note [expr {[dict exists $run problem] ? [dict get $run problem] : ""}]
        lappend rows [list $name [dict get $run status] [format %.1f [dict get $run seconds]] $note]
    }
    append text [table "Runs, ngspice wall time with $study::workers at once, one thread each" \
        {run status seconds note} $rows]
    return $text
}

# HD3 split

# A phasor is {real imaginary}, both finite
proc study::phasor {name value} {
    if {[llength $value] != 2} {
        error "$name phasor \"$value\" is not {real imaginary}"
    }
    foreach part $value {
        if {![string is double -strict $part] || $part != $part || abs($part) == Inf} {
            error "$name phasor \"$value\" is not finite"
        }
    }
    return $value
}

proc study::magnitude {value} {
    expr {hypot([lindex $value 0], [lindex $value 1])}
}

# angle of value against reference, -180 to 180 degrees
proc study::angle {value reference} {
    set turn [expr {atan2([lindex $value 1], [lindex $value 0]) - atan2([lindex $reference 1], [lindex $reference 0])}]
    set degrees [expr {180.0 / acos(-1.0) * atan2(sin($turn), cos($turn))}]
    expr {$degrees <= -180.0 ? $degrees + 360.0 : $degrees}
}

# A current harmonic as the weighted voltage harmonic that a linear load of
# impedance z1 at f and z3 at order times f would give. An ideal capacitor
# turns HD3 by 180 degrees and leaves its size.
proc study::through_load {value z1 z3 order} {
    phasor current $value
    phasor "load at f" $z1
    phasor "load at harmonic $order" $z3
    if {!([magnitude $z1] > 0.0)} {
        error "load impedance at f is zero"
    }
    set gain [expr {$order * [magnitude $z3] / [magnitude $z1]}]
    set turn [expr {atan2([lindex $z3 1], [lindex $z3 0]) - $order * atan2([lindex $z1 1], [lindex $z1 0])}]
    set real [expr {$gain * ([lindex $value 0] * cos($turn) - [lindex $value 1] * sin($turn))}]
    set imaginary [expr {$gain * ([lindex $value 0] * sin($turn) + [lindex $value 1] * cos($turn))}]
    list $real $imaginary
}

# Parts of the as-is HD3 phasor: VC ripple, VBN, other dynamic and static.
# Their phasor sum is the as-is phasor, and in_phase is the sum of their sizes.
proc study::parts {as_is vc_held vc_vbn_held static} {
    foreach name {as_is vc_held vc_vbn_held static} {
        phasor [string map {_ " "} $name] [set $name]
    }
    set result [dict create]
    foreach {part from less} [list vc_ripple $as_is $vc_held vbn $vc_held $vc_vbn_held other $vc_vbn_held $static] {
        dict set result $part [list [expr {[lindex $from 0] - [lindex $less 0]}] \
            [expr {[lindex $from 1] - [lindex $less 1]}]]
    }
    dict set result static $static

    set real 0.0
    set imaginary 0.0
    set in_phase 0.0
    foreach part {vc_ripple vbn other static} {
        lassign [dict get $result $part] x y
        set real [expr {$real + $x}]
        set imaginary [expr {$imaginary + $y}]
        set in_phase [expr {$in_phase + hypot($x, $y)}]
    }
    dict set result sum [list $real $imaginary]
    dict set result in_phase $in_phase
    return $result
}

# Points from words of [NETLIST:]CORNER:CODE, as NETLIST CORNER CODE
proc study::points {words} {
    variable split_variants
    set netlists [list schematic {*}[lmap {name - -} $split_variants {set name}]]
    set result {}
    foreach word $words {
        set fields [split $word :]
        if {[llength $fields] == 2} {
            set fields [list schematic {*}$fields]
        }
        if {[llength $fields] != 3} {
            error "point \"$word\" is not \[NETLIST:\]CORNER:CODE"
        }
        lassign $fields netlist corner code
        if {$netlist ni $netlists} {
            error "point \"$word\": no netlist $netlist, use one of [join $netlists {, }]"
        }
        if {![dict exists $laura::ngspice::corners $corner]} {
            error "point \"$word\": no corner $corner, use one of [join [dict keys $laura::ngspice::corners] {, }]"
        }
        if {![regexp {^[0-9]+$} $code] || [scan $code %d] > 15} {
            error "point \"$word\": code $code is not 0 to 15"
        }
        lappend result $netlist $corner [scan $code %d]
    }
    if {[llength $result] == 0} {
        error "no points given"
    }
    return $result
}

proc study::split_jobs {points} {
    variable static_frequency
    set jobs {}
    foreach {netlist corner code} $points {
        set point ${netlist}_${corner}_c$code
        set plain [dict create netlist $netlist corner $corner code $code bench mim \
            frequency 10e6 amplitude 0.5 hold {} replay {}]
        lappend jobs [dict merge $plain [list name ${point}_as_is zload 1]] \
            [dict merge $plain [list name ${point}_vc_held hold vc]] \
            [dict merge $plain [list name ${point}_vc_vbn_held hold {vc vbn}]] \
            [dict merge $plain [list name ${point}_static bench held frequency $static_frequency]] \
            [dict merge $plain [list name ${point}_dc bench dc]]
    }
    return $jobs
}

proc study::split_report {points seconds} {
    variable runs
    variable folder
    variable root
    variable commit
    variable workers
    variable split_variants
    variable static_frequency
    set text "gm_cell HD3 split, 0.5 Vpp, 10 MHz, MIM load, work tree at commit $commit\n"
    foreach {variant title groups} $split_variants {
        append text "$variant: $title ([join $groups {, }])\n"
    }
    append text [format "%d runs, %d at once, %.0f s in all\n" [dict size $runs] $workers $seconds]
    append text "The static part is the HD3 of the output current with the outputs held, at\
        [format %g [expr {$static_frequency / 1e3}]] kHz,\n" \
        "taken through the load impedance that the as-is run measures at f and 3f\
        (an ideal capacitor turns it by 180 degrees).\n" \
        "The phasor sum of the four parts is the as-is HD3, and the in-phase sum adds their sizes.\n\n"

    set levels {}
    set phases {}
    set missing {}
    foreach {netlist corner code} $points {
        set point ${netlist}_${corner}_c$code
        set label [expr {$netlist eq "schematic" ? "$corner, $code" : "$netlist, $corner, $code"}]
        if {[catch {
            foreach case {as_is vc_held vc_vbn_held static} {
                if {![dict exists $runs ${point}_$case figures hd3]} {
                    error "no HD3 from ${point}_$case"
                }
                set $case [dict get $runs ${point}_$case figures hd3]
            }
            if {![dict exists $runs ${point}_as_is figures load]} {
                error "no load impedance from ${point}_as_is"
            }
            set load [dict get $runs ${point}_as_is figures load]
            set moved [through_load $static [dict get $load 1] [dict get $load 3] 3]
            set parts [parts $as_is $vc_held $vc_vbn_held $moved]
            set gap [magnitude [lmap x [dict get $parts sum] y $as_is {expr {$x - $y}}]]
            if {$gap > 1e-9 * [magnitude $as_is]} {
                error [format "the parts add up to %.3g away from the as-is phasor" $gap]
            }
            set ripples [lmap node {vc vbn} {
                if {![dict exists $runs ${point}_as_is figures probe $node]} {
                    error "no $node ripple from ${point}_as_is"
                }
                format %.3f [lindex [dict get $runs ${point}_as_is figures probe $node] 1]
            }]
        } message]} {
            lappend missing "$label: $message"
            lappend levels [list $label - - - - - - -]
            lappend phases [list $label - - - - - - - - -]
            continue
        }

        set row [list $label]
        foreach value [list $as_is {*}[lmap part {vc_ripple vbn other static sum} {dict get $parts $part}]] {
            lappend row [format %.1f [laura::spectrum::db [magnitude $value]]]
        }
        lappend row [format %.1f [laura::spectrum::db [dict get $parts in_phase]]]
        lappend levels $row

        # phases and the static checks
        set row [list $label]
        foreach part {vc_ripple vbn other static} {
            lappend row [format %.0f [angle [dict get $parts $part] $as_is]]
        }
        set turn [angle [through_load {1 0} [dict get $load 1] [dict get $load 3] 3] {1 0}]
        lappend row [format %.1f $turn] [format %.1f [laura::spectrum::db [magnitude $static]]]
        if {[dict exists $runs ${point}_dc figures static 0.5 hd3_db]} {
            lappend row [format %.1f [dict get $runs ${point}_dc figures static 0.5 hd3_db]]
        } else {
            lappend row -
            lappend missing "$label: no dc curve HD3 from ${point}_dc"
        }
        lappend phases [list {*}$row {*}$ripples]
    }

    append text [table "HD3 and its parts, dB of the fundamental" \
        {"corner, code" "as is" "VC ripple part" "VBN part" "other dynamic part" "static part"
         "phasor sum" "in-phase sum"} $levels] \n
    append text [table "Phases of the parts against the as-is HD3, degrees, and the static checks" \
        [list "corner, code" "VC ripple" VBN "other dynamic" static "load turn at 3f" \
             "static HD3 [format %g [expr {$static_frequency / 1e3}]] kHz dB" "dc curve HD3 dB" \
             "VC 2f mV" "VBN 2f mV"] $phases] \n

    # runs
    set rows {}
    foreach name [dict keys $runs] {
        set run [dict get $runs $name]
        set note [expr {[dict exists $run problem] ? [dict get $run problem] : ""}]
        set path [string range [file join $folder $name] [string length $root/] end]
        lappend rows [list $path [dict get $run status] [format %.1f [dict get $run seconds]] $note]
    }
    append text [table "Runs, ngspice wall time with $workers at once, one thread each" \
        {folder status seconds note} $rows]
    if {[llength $missing]} {
        append text "\nproblems:\n[join $missing \n]\n"
    }
    return [list $text [llength $missing]]
}

proc study::hd3_split {arguments} {
    variable folder
    variable split_folder
    variable split_points
    variable split_variants
    variable sizes
    set folder $split_folder
    set points [expr {[llength $arguments] ? [points $arguments] : $split_points}]
    file mkdir $folder
    schematic
    foreach {variant - groups} $split_variants {
        if {$variant in [lmap {netlist - -} $points {set netlist}]} {
            variant $variant [scaled $sizes $groups 2]
        }
    }

    set start [clock milliseconds]
    simulate [split_jobs $points]
    lassign [split_report $points [expr {([clock milliseconds] - $start) / 1000.0}]] text missing
    puts $text
    set channel [open [file join $folder report.txt] w]
    puts -nonewline $channel $text
    close $channel
    if {$missing} {
        error "$missing problems in the split, see [file join $folder report.txt]"
    }
}

# Runs the jobs and works out the figures of every run that ended well
proc study::simulate {jobs} {
    variable pending
    variable runs
    set pending $jobs
    fill
    vwait study::finished

    foreach name [dict keys $runs] {
        if {[dict get $runs $name status] ne "done"} {
            dict set runs $name problem [lindex [split [string trim [dict get $runs $name output]] \n] end]
            continue
        }
        if {[catch {dict set runs $name figures [figures $name]} message]} {
            dict set runs $name problem $message
        }
    }
}

# Without an argument the latest extraction at nominal tt is used, never a mismatch sample's
proc study::extraction {} {
    variable root
    foreach pattern {build/characterise/*/spec/*/tt/cells.spice build/signoff/*/spec/*/tt/cells.spice} {
        set found [glob -nocomplain -directory $root $pattern]
        if {[llength $found]} {
            return [lindex [lsort -command {apply {{a b} {expr {[file mtime $b] - [file mtime $a]}}}} $found] 0]
        }
    }
    return ""
}

proc study::main {arguments} {
    variable root
    variable folder
    variable commit
    set commit [exec git -C $root log --oneline -1]
    set changed [exec git -C $root status --porcelain -- cells designs laura benches]
    if {$changed ne ""} {
        append commit " (with local changes in [join [lsort -unique [lmap line [split $changed \n] {
            lindex [file split [string range $line 3 end]] 0}]] {, }])"
    }
    variable workers
    set usage "usage: tclsh study/linearity.tcl ?-j N? ?extracted.spice?\n\
        or:    tclsh study/linearity.tcl ?-j N? --split ?\[NETLIST:\]CORNER:CODE ...?"
    set splitting 0
    while {[llength $arguments]} {
        if {[lindex $arguments 0] eq "-j"} {
            set workers [lindex $arguments 1]
            set arguments [lrange $arguments 2 end]
            if {![string is integer -strict $workers] || $workers < 1} {
                error $usage
            }
        } elseif {[lindex $arguments 0] eq "--split"} {
            set splitting 1
            set arguments [lrange $arguments 1 end]
        } else {
            break
        }
    }
    if {$splitting} {
        cd $root
        hd3_split $arguments
        return
    }
    set extracted [expr {[llength $arguments] ? [file normalize [lindex $arguments 0]] : [extraction]}]
    if {$extracted eq "" || ![file isfile $extracted]} {
        error "no extracted gm_cell at tt: run make characterise or make signoff first, or name the netlist"
    }
    cd $root
    file mkdir $folder
    netlists $extracted
    simulate [jobs]

    set text [report $extracted]
    puts $text
    set channel [open [file join $folder report.txt] w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    study::main $argv
}
