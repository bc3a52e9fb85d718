# ngspice in batch, one thread, one run folder per run
namespace eval laura::ngspice {
    variable corners {
        tt      {process tt vdd 1.8  temp 27}
        ss_cold {process ss vdd 1.62 temp -40}
        ss_hot  {process ss vdd 1.62 temp 85}
        ff_cold {process ff vdd 1.98 temp -40}
        ff_hot  {process ff vdd 1.98 temp 85}
    }

    # the solver and shunts of signoff/gm_cell.toml
    variable options "sparse rshunt=1e12"
}

proc laura::ngspice::library {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "no model library at $path"
    }
    return $path
}

# A deck of the cells and a bench: title, models, temperature and includes, then
# the bench without its title line, its .param values replaced by PARAMS
proc laura::ngspice::compose {bench corner includes {params {}}} {
    variable corners
    variable options
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner"
    }
    set setting [dict get $corners $corner]
    set lines [list "[lindex [split $bench \n] 0] ($corner)" \
        ".lib [library] [dict get $setting process]" \
        ".option temp=[dict get $setting temp]" \
        ".option $options"]
    foreach path $includes {
        lappend lines ".include [file normalize $path]"
    }

    set params [dict merge [list vdd [dict get $setting vdd]] $params]
    set found {}
    foreach line [lrange [split $bench \n] 1 end] {
        if {[string match -nocase ".param*" $line]} {
            foreach {name value} $params {
                if {[regsub "(\\s)$name=\\S+" $line "\\1$name=$value" line]} {
                    lappend found $name
                }
            }
        }
        lappend lines $line
    }
    foreach {name value} $params {
        if {$name ni $found} {
            error "the bench has no parameter $name"
        }
    }
    return [join $lines \n]\n
}

proc laura::ngspice::run {deck directory} {
    file mkdir $directory
    set path [file join $directory deck.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set spiceinit [open [file join $directory .spiceinit] w]
    puts $spiceinit "set num_threads=1"
    close $spiceinit

    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b deck.sp 2>@1} log]
    cd $here
    set channel [open [file join $directory ngspice.txt] w]
    puts -nonewline $channel $log
    close $channel
    if {[regexp -line {^(Error|Fatal|.*[Ff]atal error).*$} $log line]} {
        error "ngspice in $directory: $line"
    }
    if {$status} {
        error "ngspice in $directory failed: [lindex [split [string trim $log] \n] end]"
    }
    return $log
}

# name = number lines of a log, as a dict
proc laura::ngspice::figures {log} {
    set result [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_@][A-Za-z0-9_@.\[\]()#]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name has no number: \"$value\""
            }
            dict set result $name $value
        }
    }
    return $result
}
