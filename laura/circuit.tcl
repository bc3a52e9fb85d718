# Devices, nets and placement of gm_core and gm_cell, built from a size dict
namespace eval laura::circuit {
    variable nfet sky130_fd_pr__nfet_01v8
    variable nlvt sky130_fd_pr__nfet_01v8_lvt
    variable pfet sky130_fd_pr__pfet_01v8
    variable plvt sky130_fd_pr__pfet_01v8_lvt
    variable mim sky130_fd_pr__cap_mim_m3_1
    variable pins {INP INN OUTP OUTN VCM IREF EN CODE[0] CODE[1] CODE[2] CODE[3] VDD VSS}
    variable regions {
        shift {kind dnw body VB_SH}
        ref   {kind dnw body VB_REF}
        sub   {kind sub body VSS}
        nwell {kind nwell body VDD}
        buffer {kind nwell body VDD}
        loop  {kind sub body VSS}
        dac   {kind sub body VSS}
    }
}

proc laura::circuit::mos {sizes group name model d g s b region row col {dummy 0}} {
    set size [dict get $sizes $group]
    return [dict create name $name model $model group $group \
        w [dict get $size w] l [dict get $size l] nf [dict get $size nf] \
        pins [dict create d $d g $g s $s b $b] \
        region $region row $row col $col dummy $dummy]
}

# Common-centroid quad of devices A and B, four units each, with a dummy at
# every row end: row 1 reads D A B B A D and row 0 reads D B A A B D.
proc laura::circuit::quad {sizes group dummy_group region body first A B} {
    set devices {}
    set order {1 {D A B B A D} 0 {D B A A B D}}
    set units {A 0 B 0}
    set dummies 0
    foreach {row pattern} $order {
        set col $first
        foreach slot $pattern {
            if {$slot eq "D"} {
                incr dummies
                set name "MDUM_[dict get $A name]_$dummies"
                lappend devices [mos $sizes $dummy_group $name $::laura::circuit::nfet \
                    $body $body $body $body $region $row $col 1]
            } else {
                set device [set $slot]
                dict incr units $slot
                set name "[dict get $device name]_[dict get $units $slot]"
                lappend devices [mos $sizes $group $name $::laura::circuit::nfet \
                    [dict get $device d] [dict get $device g] [dict get $device s] $body \
                    $region $row $col]
            }
            incr col
        }
    }
    return $devices
}

# One size group as devices: units in parallel, or units in series with their
# gates tied and the inner nodes named NAME_S1, NAME_S2 and so on
proc laura::circuit::group {sizes group name model d g s b region row colvar} {
    upvar 1 $colvar col
    set size [dict get $sizes $group]
    set units [expr {[dict exists $size units] ? [dict get $size units] : 1}]
    set series [expr {[dict exists $size series] ? [dict get $size series] : 1}]
    set devices {}
    if {$series > 1} {
        set top $d
        for {set index 1} {$index <= $series} {incr index} {
            set bottom [expr {$index == $series ? $s : "${name}_S$index"}]
            lappend devices [mos $sizes $group ${name}_$index $model $top $g $bottom $b $region $row $col]
            set top $bottom
            incr col
        }
        return $devices
    }
    if {$units == 1} {
        lappend devices [mos $sizes $group $name $model $d $g $s $b $region $row $col]
        incr col
        return $devices
    }
    for {set index 1} {$index <= $units} {incr index} {
        lappend devices [mos $sizes $group ${name}_$index $model $d $g $s $b $region $row $col]
        incr col
    }
    return $devices
}

proc laura::circuit::core_devices {sizes} {
    variable nfet
    variable nlvt
    variable pfet
    variable plvt
    set devices {}

    # input quads in PW_SHIFT and PW_REF, replica of the centre pair
    lappend devices {*}[quad $sizes input input_dummy shift VB_SH 0 \
        {name M2A d OUTP g INN s SA2} {name M1B d OUTN g INP s SB1}]
    lappend devices {*}[quad $sizes input input_dummy ref VB_REF 0 \
        {name M1A d OUTN g INP s SA1} {name M2B d OUTP g INN s SB2}]
    lappend devices {*}[quad $sizes centre centre_dummy ref VB_REF 6 \
        {name M1C d OUTN g INP s SC1} {name M2C d OUTP g INN s SC2}]
    set col 0
    lappend devices {*}[group $sizes replica MIR $nfet MIR_D VCM VB_REF VB_REF ref 2 col]

    # tails and bias sinks on VBN
    set col 0
    foreach {name group node} {
        MTA1 tail_a SA1  MTA2 tail_a SA2  MTB1 tail_a SB1  MTB2 tail_a SB2
        MTC1 tail_c SC1  MTC2 tail_c SC2
    } {
        lappend devices {*}[group $sizes $group $name $nfet $node VBN VSS VSS sub 0 col]
    }
    set col 0
    foreach {name group node} {
        MTR replica_sink VB_REF  MTCM1 cmfb_tail CMT1  MTCM2 cmfb_tail CMT2  MBN vbn_diode VBN
    } {
        lappend devices {*}[group $sizes $group $name $nfet $node VBN VSS VSS sub 1 col]
    }

    # degeneration, shift generator, CMFB pairs
    set col 0
    foreach {name group d g s} {
        MRA degen_a SA1 VC SA2
        MRB degen_a SB1 VC SB2
        MRC degen_c SC1 VC SC2
        MBS shift_res VB_SH EN VB_REF
        MCM1 cmfb_input CMX OUTP CMT1
        MCM2 cmfb_input CMY VCM CMT1
        MCM3 cmfb_input CMX OUTN CMT2
        MCM4 cmfb_input CMY VCM CMT2
    } {
        lappend devices {*}[group $sizes $group $name $nfet $d $g $s VSS sub 2 col]
    }

    # VC replica: two triode devices in series from VR_TOP to VR_BOT with VB_REF at their
    # middle, so that the pair's mean channel potential is the sources' own. The
    # loop holds VR_TOP - VR_BOT at the reference V_R, the gate-voltage difference of MRS and
    # MRQ at a fixed current, so the triode conductance follows the DAC current.
    # The loop, its amplifier and the VC buffer have regions of their own at the top
    # of the cell. With them in the main rows, their nets crossed the whole trunk
    # bundle, and the coupling capacitors made every simulation of the extracted
    # cell about twice as slow.
    set col 0
    foreach {name group model d g s} [list \
        MRR1 degen_a $nfet VR_TOP VC VB_REF \
        MRR2 degen_a $nfet VB_REF VC VR_BOT \
        MRS vr_diode $nfet VR_GATE VR_GATE VR_BOT \
        MRQ vr_follower $nlvt VDD VR_GATE VR_REF \
        MRLS bias_sink $nfet VR_BOT NIREF VSS \
        MRLD replica_return $nfet VR_BOT VBN VSS \
        MQS bias_sink $nfet VR_REF NIREF VSS \
    ] {
        lappend devices {*}[group $sizes $group $name $model $d $g $s VSS loop 1 col]
    }
    set col 0
    foreach {name group d g s} {
        MXF bias_sink PFIX NIREF VSS
        MAN1 ota_load AMP_M AMP_M VSS
        MAN2 ota_load BUF_IN AMP_M VSS
        MCD loop_cap VSS BUF_IN VSS
        MFS buffer_sink BUF_FB NIREF VSS
        MCY buffer_cap VSS BUF_FB VSS
    } {
        lappend devices {*}[group $sizes $group $name $nfet $d $g $s VSS loop 0 col]
    }

    # DAC: the IREF diode, the fixed bank and bits of 1, 2, 4 and 8 units
    set col 0
    for {set unit 1} {$unit <= [dict get $sizes iref_diode]} {incr unit} {
        lappend devices [mos $sizes dac_unit MIREF_$unit $nfet IREF NIREF VSS VSS dac 0 $col]
        incr col
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        for {set unit 1} {$unit <= (1 << $bit)} {incr unit} {
            lappend devices [mos $sizes dac_unit MD${bit}_$unit $nfet NB$bit NIREF VSS VSS dac 0 $col]
            incr col
        }
    }
    set col 0
    for {set unit 1} {$unit <= [dict get $sizes dac_fixed]} {incr unit} {
        lappend devices [mos $sizes dac_unit MDF_$unit $nfet NFIX NIREF VSS VSS dac 1 $col]
        incr col
    }

    # DAC output switches, IREF steering, power-down and start-up devices
    set col 0
    lappend devices [mos $sizes dac_switch MSWF $nfet PBIAS EN NFIX VSS dac 2 $col]
    incr col
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend devices [mos $sizes dac_switch MSW$bit $nfet PBIAS CODE\[$bit\] NB$bit VSS dac 2 $col]
        incr col
    }
    foreach {name group d g s} {
        MSON steer IREF EN NIREF
        MSOFF steer IREF ENB NDUM
        MIDUM iref_dummy NDUM NDUM VSS
        MPDI pulldown NIREF ENB VSS
    } {
        lappend devices {*}[group $sizes $group $name $nfet $d $g $s VSS dac 2 col]
    }
    set col 0
    foreach {name group d g s} {
        MPDN pulldown VBN ENB VSS
        MPDC pulldown VC ENB VSS
        MPDS pulldown VB_SH ENB VSS
        MPDR pulldown VB_REF ENB VSS
        MINVN inverter_n ENB EN VSS
        MINVDN inverter_n DLYB DLY VSS
        MDLYR boost_charge_reset DLY ENB VSS
        MCDLY boost_cap VSS DLY VSS
    } {
        lappend devices {*}[group $sizes $group $name $nfet $d $g $s VSS sub 4 col]
    }

    # VBN boost: N copies of the VBN diode, switched on VBN while DLY is low
    set col 0
    foreach {name group d g s} {
        MBSW boost_switch_n VBN DLYB BD
        MBND boost_diode BD VBN VSS
    } {
        lappend devices {*}[group $sizes $group $name $nfet $d $g $s VSS sub 7 col]
    }

    # PMOS loads and CMFB diodes, the loads split on both sides of the diodes
    set col 0
    foreach {name group d g} {
        ML1 load OUTP CMY
        MPX cmfb_diode CMX CMX
        MPY cmfb_diode CMY CMY
        ML2 load OUTN CMY
    } {
        lappend devices {*}[group $sizes $group $name $pfet $d $g VDD VDD nwell 0 col]
    }

    # PMOS mirrors of the DAC, the fixed bias, enable logic and the VBN boost's
    # copies of MPN. MIRS opens the replica follower's drain in power-down, where MPDR
    # holds VB_REF at VSS and the follower would otherwise conduct from VCM.
    set col 0
    foreach {name group d g s} {
        MPD pmos_diode PBIAS PBIAS VDD
        MPN pmos_vbn VBN PBIAS VDD
        MPB pmos_shift VB_SH PBIAS VDD
        MINVP inverter_p ENB EN VDD
        MINVDP inverter_p DLYB DLY VDD
        MPU1 pullup PBIAS EN VDD
        MPU2 pullup CMY EN VDD
        MPU3 pullup CMX EN VDD
        MCHG boost_charge DLY ENB VDD
        MBST1 boost BST DLY VDD
        MBST2 boost BSTS ENB BST
        MBP boost_pmos VBN PBIAS BSTS
        MIRS replica_switch MIR_D ENB VDD
    } {
        lappend devices {*}[group $sizes $group $name $pfet $d $g $s VDD nwell 1 col]
    }

    # Replica loop amplifier and VC buffer, a PMOS-input flipped voltage follower,
    # in their own n-well with the loop's PMOS bias
    set col 0
    foreach {name group d g s} {
        MA1 ota_input AMP_M VR_TOP AMP_T
        MA2 ota_input BUF_IN VR_REF AMP_T
        MFP buffer_input BUF_FB BUF_IN VC
    } {
        lappend devices {*}[group $sizes $group $name $plvt $d $g $s VDD buffer 0 col]
    }
    set col 0
    foreach {name group d g s} {
        MPV pmos_vc VR_TOP PBIAS VDD
        MPFX bias_pmos PFIX PFIX VDD
        MPG bias_pmos VR_GATE PFIX VDD
        MAT bias_pmos AMP_T PFIX VDD
        MF2 buffer_shunt VC BUF_FB VDD
        MPUF pullup PFIX EN VDD
        MPUY pullup BUF_FB EN VDD
        MPUD pullup BUF_IN EN VDD
        MPUQ pullup VR_REF EN VDD
    } {
        lappend devices {*}[group $sizes $group $name $pfet $d $g $s VDD buffer 1 col]
    }
    return $devices
}

proc laura::circuit::build {sizes} {
    variable pins
    variable regions
    variable mim

    set core [dict create pins $pins regions $regions \
        devices [core_devices $sizes] subcells {}]

    set conns {}
    foreach pin $pins {
        lappend conns $pin $pin
    }
    set cap [dict get $sizes load_mim]
    set loads {}
    foreach {name top col} {XCL1 OUTP 0 XCL2 OUTN 1} {
        lappend loads [dict create name [string range $name 1 end] model $mim group load_mim \
            w [dict get $cap w] l [dict get $cap l] nf 1 \
            pins [dict create c1 $top c2 VSS] region cap row 0 col $col dummy 0]
    }
    set cell [dict create pins $pins \
        regions {cap {kind cap body VSS}} \
        devices $loads \
        subcells [list [dict create name XCORE cell gm_core conns $conns]]]

    return [dict create gm_core $core gm_cell $cell]
}

# Capacitance of one cap_mim_m3_1 in pF at the typical corner
proc laura::circuit::mim_pF {w l} {
    return [expr {2e-3 * ($w + 0.15) * ($l + 0.15)}]
}
