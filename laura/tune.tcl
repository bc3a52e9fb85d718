# Unity-gain frequency of the integrator against the tuning code
namespace eval laura::tune {
    variable codes 16
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Nominal fu in MHz, the spec's Gm centre on its load capacitance
proc laura::tune::nominal_MHz {spec} {
    set gm [dict get $spec gm_center centre]
    set load [dict get $spec conditions load_cap value]
    expr {$gm * 1e-6 / (2.0 * acos(-1.0) * $load * 1e-12) / 1e6}
}

# fu of codes 0 to 15 in MHz from the lines "fu_MHz_cNN = value" that the
# deck writes, in any order
proc laura::tune::read_fu {path} {
    variable codes
    variable number_pattern
    set lines [laura::measure::read_lines $path "fu list"]

    set found [dict create]
    set lineno 0
    foreach line $lines {
        incr lineno
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*fu_MHz_c([0-9]{2})\s*=\s*(\S+)\s*$} $line -> code value]} {
            error "fu list $path: line $lineno is not \"fu_MHz_cNN = value\": \"[string trim $line]\""
        }
        set code [scan $code %d]
        if {$code >= $codes} {
            error "fu list $path: line $lineno, code $code is not 0 to [expr {$codes - 1}]"
        }
        if {[dict exists $found $code]} {
            error "fu list $path: line $lineno, code $code is given twice"
        }
        if {![regexp $number_pattern $value] || abs(double($value)) == Inf} {
            error "fu list $path: line $lineno, code $code: \"$value\" is not a number"
        }
        dict set found $code [expr {double($value)}]
    }

    set missing {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $found $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        error "fu list $path: no fu for code [join $missing {, }]"
    }
    set fu {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend fu [dict get $found $code]
    }
    check $fu
    return $fu
}

proc laura::tune::check {fu} {
    variable codes
    if {[llength $fu] != $codes} {
        error "[llength $fu] values of fu, one for each of the $codes codes are needed"
    }
    set code 0
    foreach value $fu {
        if {![string is double -strict $value] || !($value > 0.0) || $value == Inf} {
            error "fu at code $code is \"$value\", not a positive number"
        }
        incr code
    }
}

# Largest step between neighbouring codes in %, taken relative to the lower code.
# A fall counts by its size, so a large one fails this row as well as the
# monotonic one.
proc laura::tune::step_pct {fu} {
    check $fu
    set largest 0.0
    foreach lower [lrange $fu 0 end-1] upper [lrange $fu 1 end] {
        set largest [expr {max($largest, abs($upper / $lower - 1.0) * 100.0)}]
    }
    return $largest
}

# 1 when fu rises at every step, 0 when any step is flat or falls
proc laura::tune::monotonic {fu} {
    check $fu
    foreach lower [lrange $fu 0 end-1] upper [lrange $fu 1 end] {
        if {!($upper > $lower)} {
            return 0
        }
    }
    return 1
}

# Distance of the nearest code from the nominal fu in %, and that code
proc laura::tune::reach {fu nominal} {
    check $fu
    if {!($nominal > 0.0)} {
        error "nominal fu \"$nominal\" is not a positive number"
    }
    set best {}
    set code 0
    foreach value $fu {
        set distance [expr {abs($value / $nominal - 1.0) * 100.0}]
        if {$best eq {} || $distance < [lindex $best 0]} {
            set best [list $distance $code]
        }
        incr code
    }
    return $best
}

proc laura::tune::reach_pct {fu nominal} {
    lindex [reach $fu $nominal] 0
}

proc laura::tune::figures {directory spec} {
    set fu [read_fu [file join $directory tune_fu.txt]]
    lassign [reach $fu [nominal_MHz $spec]] distance code
    dict create \
        fu_reach_pct $distance \
        fu_reach_code $code \
        fu_step_pct [step_pct $fu] \
        fu_monotonic [monotonic $fu]
}

# Every figure is worked out before anything is printed, so that a failed
# list leaves no figure behind
proc laura::tune::post {spec_path {channel stdout}} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set figures [figures $::env(SIGNOFF_DIR) [laura::spec::read $spec_path]]
    dict for {name value} $figures {
        puts $channel [format "%s = %.6g" $name $value]
    }
}
