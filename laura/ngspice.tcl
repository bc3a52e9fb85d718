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

# Text of every file that DECK includes, so that a run is repeated when a netlist
# changes under an unchanged deck. A relative path counts from the run's folder,
# where ngspice reads the deck. A file that can't be read gives an empty result,
# which never matches a finished run.
proc laura::ngspice::inputs {deck directory} {
    set text {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\.include\s+"?([^"]+?)"?\s*$} $line -> path]} {
            set path [file join $directory $path]
            if {[catch {open $path} channel]} {
                return {}
            }
            append text "$path\n" [read $channel]
            close $channel
        }
    }
    return "inputs\n$text"
}

# Runs of {deck directory} pairs, JOBS at a time, each in its own tclsh. A run
# whose folder holds the same deck and a finished mark with the same included
# files is kept as it is. Returns the log of every run in order; any failed run
# is an error naming its folder.
proc laura::ngspice::batch {runs jobs} {
    variable batch_state
    set package [file join $::laura::root laura]
    set pending {}
    foreach {deck directory} $runs {
        set mark [file join $directory finished]
        set path [file join $directory deck.sp]
        if {[file isfile $mark] && [file isfile $path]} {
            set channel [open $path]
            set old [read $channel]
            close $channel
            set channel [open $mark]
            set included [read $channel]
            close $channel
            set now [inputs $deck $directory]
            if {$old eq $deck && $now ne {} && $included eq $now} {
                continue
            }
        }
        file delete -force $mark
        lappend pending $deck $directory
    }

    set batch_state [dict create running 0 failed {}]
    while {[llength $pending] > 0 || [dict get $batch_state running] > 0} {
        while {[llength $pending] > 0 && [dict get $batch_state running] < $jobs} {
            set pending [lassign $pending deck directory]
            set script [list apply {{path deck directory} {
                lappend ::auto_path $path
                package require laura
                set included [laura::ngspice::inputs $deck $directory]
                laura::ngspice::run $deck $directory
                set channel [open [file join $directory finished] w]
                puts -nonewline $channel $included
                close $channel
            }} $package $deck $directory]
            set channel [open |[list [info nameofexecutable] << $script 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list laura::ngspice::batch_done $channel $directory]
            dict incr batch_state running
        }
        vwait laura::ngspice::batch_state
    }
    if {[llength [dict get $batch_state failed]] > 0} {
        error "ngspice failed in [join [dict get $batch_state failed] {, }]"
    }

    set logs {}
    foreach {deck directory} $runs {
        set channel [open [file join $directory ngspice.txt]]
        lappend logs [read $channel]
        close $channel
    }
    return $logs
}

proc laura::ngspice::batch_done {channel directory} {
    variable batch_state
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}] || ![file isfile [file join $directory finished]]} {
        dict lappend batch_state failed $directory
    }
    dict incr batch_state running -1
}
