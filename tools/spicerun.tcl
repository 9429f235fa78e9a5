# ngspice runs for the command benches

package require Tcl 8.6

namespace eval spicerun {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Log lines that void a run. Each is an ngspice message, matched without case.
    variable failures {
        {\merror\M}
        {transient op started}
        {timestep too small}
        {simulation interrupted}
        {no such vector}
    }
}

proc spicerun::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

# Return the figures of a log as a dict, each printed exactly once as "name = number"
proc spicerun::figures {text names} {
    set result [dict create]
    foreach name $names {
        set values {}
        foreach line [split $text \n] {
            if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
                lappend values $value
            }
        }
        if {[llength $values] == 0} {
            error "no figure $name in the log"
        }
        if {[llength $values] > 1} {
            error "figure $name is printed [llength $values] times"
        }
        set value [lindex $values 0]
        if {![finite $value]} {
            error "figure $name is not a number: '$value'"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# Raise the first line of a log that reports a failed analysis
proc spicerun::check_log {text} {
    variable failures
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach pattern $failures {
            if {[regexp -nocase -- $pattern $line]} {
                error "log line $number: [string trim $line]"
            }
        }
    }
}

# Deck text: the title, the includes in order, then the control lines
proc spicerun::deck {title includes {control {}}} {
    set lines [list $title]
    foreach path $includes {
        lappend lines ".include [file normalize $path]"
    }
    if {[llength $control]} {
        lappend lines .control {*}$control .endc
    }
    lappend lines .end
    return "[join $lines \n]\n"
}

# Write and run one deck in a folder, and return its log once it has passed the checks
proc spicerun::run {folder name text} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    if {![file readable $log]} {
        error "$name: ngspice wrote no log ($message)"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$status && [string match {CHILDSTATUS*} [lindex $::errorCode 0]]} {
        error "$name: ngspice exited with status [lindex $::errorCode 2], see $log"
    }
    if {$status} {
        error "$name: ngspice did not run: $message"
    }
    if {[catch {check_log $output} reason]} {
        error "$name: $reason"
    }
    return $output
}

# Signoff's run folder, header and netlist from the environment
proc spicerun::environment {} {
    set result [dict create]
    foreach {key variable} {folder SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "$variable is not set: run this through signoff"
        }
        dict set result $key $::env($variable)
    }
    foreach key {header netlist} {
        if {![file readable [dict get $result $key]]} {
            error "the $key [dict get $result $key] cannot be read"
        }
    }
    if {![file isdirectory [dict get $result folder]]} {
        error "the run folder [dict get $result folder] does not exist"
    }
    foreach {key variable} {vdd SIGNOFF_VDD corner SIGNOFF_CORNER} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "$variable is not set"
        }
        dict set result $key $::env($variable)
    }
    if {![finite [dict get $result vdd]] || [dict get $result vdd] <= 0} {
        error "SIGNOFF_VDD is not a supply voltage: '[dict get $result vdd]'"
    }
    return $result
}
