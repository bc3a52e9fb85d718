# Layout generator: device list checks

proc laura::layout::fail {cellname message} {
    return -code error -errorcode {LAURA LAYOUT} "layout of $cellname: $message"
}

proc laura::layout::is_dict {value} {
    return [expr {![catch {dict size $value}]}]
}

proc laura::layout::require {cellname value name keys} {
    if {![is_dict $value]} {
        fail $cellname "$name is not a dict"
    }
    foreach key $keys {
        if {![dict exists $value $key]} {
            fail $cellname "$name has no $key"
        }
    }
}

proc laura::layout::check {cells cellname} {
    variable models
    variable kinds
    if {![is_dict $cells]} {
        fail $cellname "the device list is not a dict"
    }
    if {![dict exists $cells $cellname]} {
        fail $cellname "the device list has no cell $cellname (it has [dict keys $cells])"
    }
    set cell [dict get $cells $cellname]
    require $cellname $cell "the cell" {pins regions devices}
    set pins [dict get $cell pins]
    if {[llength $pins] == 0 || [llength [lsort -unique $pins]] != [llength $pins]} {
        fail $cellname "pins must be a list of distinct names"
    }

    # regions
    if {![is_dict [dict get $cell regions]]} {
        fail $cellname "regions is not a dict"
    }
    dict for {region info} [dict get $cell regions] {
        if {![is_dict $info] || ![dict exists $info kind] || [dict get $info kind] ni $kinds} {
            fail $cellname "region $region needs a kind out of $kinds"
        }
        if {![dict exists $info body] || [dict get $info body] eq ""} {
            fail $cellname "region $region has no body net"
        }
        if {[dict get $info kind] eq "dnw" && "VDD" ni $pins} {
            fail $cellname "region $region needs a VDD pin for the guard ring of its deep n-well"
        }
    }

    # devices
    set names {}
    set places {}
    foreach device [dict get $cell devices] {
        if {![is_dict $device] || ![dict exists $device name]} {
            fail $cellname "a device entry is not a dict with a name: [string range $device 0 60]"
        }
        set name [dict get $device name]
        foreach key {model w l pins region row col} {
            if {![dict exists $device $key]} {
                fail $cellname "device $name has no $key"
            }
        }
        if {$name in $names} {
            fail $cellname "device $name appears twice"
        }
        lappend names $name
        set model [dict get $device model]
        if {![dict exists $models $model]} {
            fail $cellname "device $name has the unknown model $model"
        }
        set type [dict get $models $model]
        foreach key {w l} {
            set value [dict get $device $key]
            if {![string is double -strict $value] || $value <= 0} {
                fail $cellname "device $name: $key must be a positive number of um, not '$value'"
            }
            if {abs($value * 200 - round($value * 200)) > 1e-6} {
                fail $cellname "device $name: $key = $value is off the 5 nm grid"
            }
        }
        foreach key {row col} {
            set value [dict get $device $key]
            if {![string is integer -strict $value] || $value < 0} {
                fail $cellname "device $name: $key must be a whole number, not '$value'"
            }
        }
        set region [dict get $device region]
        if {![dict exists $cell regions $region]} {
            fail $cellname "device $name is in the undeclared region $region"
        }
        set kind [dict get $cell regions $region kind]
        set body [dict get $cell regions $region body]
        set place [list $region [dict get $device row] [dict get $device col]]
        if {$place in $places} {
            fail $cellname "device $name shares region $region row [dict get $device row] column [dict get $device col] with another device"
        }
        lappend places $place
        if {![is_dict [dict get $device pins]]} {
            fail $cellname "device $name: pins is not a dict"
        }

        if {$type eq "cap"} {
            if {$kind ne "cap"} {
                fail $cellname "capacitor $name must be in a cap region, not in $region ($kind)"
            }
            foreach pin {c1 c2} {
                if {![dict exists $device pins $pin]} {
                    fail $cellname "capacitor $name has no $pin"
                }
            }
            if {[dict get $device w] < 1 || [dict get $device l] < 1} {
                fail $cellname "capacitor $name must be at least 1 um on each side"
            }
            continue
        }

        if {![dict exists $device nf]} {
            fail $cellname "device $name has no nf"
        }
        set nf [dict get $device nf]
        if {![string is integer -strict $nf] || $nf < 1} {
            fail $cellname "device $name: nf must be a whole number of fingers, not '$nf'"
        }
        if {[dict get $device w] < 0.42 || [dict get $device l] < 0.15} {
            fail $cellname "device $name: w = [dict get $device w] and l = [dict get $device l] must be at least 0.42 and 0.15"
        }
        if {$model eq "sky130_fd_pr__pfet_01v8_lvt" && [dict get $device l] < 0.35} {
            fail $cellname "device $name: an lvt PMOS needs l = 0.35 or more (poly.1b), not [dict get $device l]"
        }
        # A wider finger would leave its middle more than 15 um from a tap (LU.2, LU.3).
        if {[dict get $device w] > 20} {
            fail $cellname "device $name: a finger of w = [dict get $device w] is over 20 um; use more fingers"
        }
        foreach pin {d g s b} {
            if {![dict exists $device pins $pin] || [dict get $device pins $pin] eq ""} {
                fail $cellname "device $name has no net on $pin"
            }
        }
        if {$type eq "p" && $kind ne "nwell"} {
            fail $cellname "PMOS $name must be in an nwell region, not in $region ($kind)"
        }
        if {$type eq "n" && $kind ni {dnw sub}} {
            fail $cellname "NMOS $name must be in a dnw or sub region, not in $region ($kind)"
        }
        if {[dict get $device pins b] ne $body} {
            fail $cellname "device $name has its body on [dict get $device pins b], but region $region ties it to $body"
        }
        if {[dict exists $device dummy] && [dict get $device dummy] ni {0 1}} {
            fail $cellname "device $name: dummy must be 0 or 1"
        }
        if {[dict exists $device dummy] && [dict get $device dummy]} {
            foreach pin {d g s} {
                if {[dict get $device pins $pin] ne $body} {
                    fail $cellname "dummy $name has $pin on [dict get $device pins $pin], not on the body net $body"
                }
            }
        }
    }

    # subcells
    set subcells {}
    if {[dict exists $cell subcells]} {
        set subcells [dict get $cell subcells]
    }
    if {[llength $subcells] == 0} {
        foreach device [dict get $cell devices] {
            if {[dict get $models [dict get $device model]] eq "cap"} {
                fail $cellname "capacitor [dict get $device name] needs a subcell to sit beside"
            }
        }
        return
    }
    if {[llength $subcells] > 1} {
        fail $cellname "only one subcell can be placed"
    }
    set sub [lindex $subcells 0]
    require $cellname $sub "the subcell" {name cell conns}
    set child [dict get $sub cell]
    if {$child eq $cellname} {
        fail $cellname "the cell places itself"
    }
    check $cells $child
    if {[dict exists $cells $child subcells] && [llength [dict get $cells $child subcells]] > 0} {
        fail $cellname "subcell $child must hold transistors only"
    }
    set ports [dict get $cells $child pins]
    foreach pin $ports {
        if {![dict exists $sub conns $pin] || [dict get $sub conns $pin] ne $pin} {
            fail $cellname "subcell [dict get $sub name] must connect its pin $pin to the net $pin"
        }
    }
    foreach pin $pins {
        if {$pin ni $ports} {
            fail $cellname "pin $pin is not a pin of $child"
        }
    }
    foreach device [dict get $cell devices] {
        if {[dict get $models [dict get $device model]] ne "cap"} {
            fail $cellname "device [dict get $device name]: beside a subcell only capacitors can be placed"
        }
        foreach pin {c1 c2} {
            if {[dict get $device pins $pin] ni $ports} {
                fail $cellname "capacitor [dict get $device name]: $pin is on [dict get $device pins $pin], which is no pin of $child"
            }
        }
    }
}
