# Bit-error count of a DATA waveform

package require Tcl 8.6

namespace eval biterrors {}

# Read the pattern line that tools/gfsk.tcl writes into its stimulus
proc biterrors::pattern {path} {
    if {![file readable $path]} {
        error "stimulus file $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel 4096]
    close $channel
    if {![regexp -line {^\* pattern bits=([01]+) rate=(\S+) lead=(\S+)} $text -> bits rate lead]} {
        error "stimulus file $path has no pattern line"
    }
    if {![string is double -strict $rate] || $rate <= 0 || ![string is double -strict $lead]} {
        error "stimulus file $path has a garbled pattern line"
    }
    return [dict create bits $bits rate $rate lead $lead]
}

# Read time and value columns, as ngspice wrdata writes them
proc biterrors::waveform {path} {
    if {![file readable $path]} {
        error "waveform file $path cannot be read"
    }
    set channel [open $path r]
    set points {}
    set number 0
    set last -Inf
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields t value
        if {[llength $fields] < 2 || ![string is double -strict $t] || ![string is double -strict $value]} {
            close $channel
            error "waveform file $path line $number is not a time and a value: '$line'"
        }
        if {$t < $last} {
            close $channel
            error "waveform file $path line $number goes back in time"
        }
        set last $t
        lappend points $t $value
    }
    close $channel
    if {[llength $points] < 4} {
        error "waveform file $path holds no waveform"
    }
    return $points
}

proc biterrors::value_at {points t} {
    set previous_t [lindex $points 0]
    set previous_v [lindex $points 1]
    foreach {time value} $points {
        if {$time >= $t} {
            if {$time == $previous_t} {
                return $value
            }
            return [expr {$previous_v + ($value - $previous_v) * ($t - $previous_t) / ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_v $value
    }
    error "waveform ends at $previous_t s, before the sample at $t s"
}

# Count threshold crossings between two times
proc biterrors::transitions {points threshold from to} {
    set count 0
    set state {}
    foreach {time value} $points {
        if {$time < $from} {
            set state [expr {$value > $threshold}]
            continue
        }
        if {$time > $to} {
            break
        }
        set now [expr {$value > $threshold}]
        if {$state ne "" && $now != $state} {
            incr count
        }
        set state $now
    }
    return $count
}

# Compare samples at bit centre plus latency, and count extra transitions
proc biterrors::count {pattern points latency threshold} {
    set bits [dict get $pattern bits]
    set period [expr {1.0 / [dict get $pattern rate]}]
    set lead [dict get $pattern lead]
    set received ""
    set wrong 0
    set times {}
    for {set index 0} {$index < [string length $bits]} {incr index} {
        set t [expr {$lead + ($index + 0.5) * $period + $latency}]
        lappend times $t
        set sample [expr {[value_at $points $t] > $threshold}]
        append received $sample
        if {$sample != [string index $bits $index]} {
            incr wrong
        }
    }

    set expected 0
    for {set index 1} {$index < [string length $bits]} {incr index} {
        if {[string index $bits $index] ne [string index $bits [expr {$index - 1}]]} {
            incr expected
        }
    }
    set seen [transitions $points $threshold [lindex $times 0] [lindex $times end]]
    set extra [expr {max(0, $seen - $expected)}]
    return [dict create sent $bits received $received wrong $wrong \
        transitions $seen expected $expected errors [expr {$wrong + $extra}]]
}

proc biterrors::main {arguments} {
    set options [dict create -stimulus {} -data {} -latency {} -vdd {}]
    if {[info exists ::env(SIGNOFF_VDD)]} {
        dict set options -vdd $::env(SIGNOFF_VDD)
    }
    if {[catch {
        if {[llength $arguments] % 2} {
            error "option [lindex $arguments end] has no value"
        }
        foreach {flag value} $arguments {
            if {![dict exists $options $flag]} {
                error "unknown option $flag"
            }
            dict set options $flag $value
        }
        dict for {flag value} $options {
            if {$value eq ""} {
                error "$flag is not given"
            }
        }
        foreach flag {-latency -vdd} {
            if {![string is double -strict [dict get $options $flag]]} {
                error "$flag must be a number"
            }
        }
        set data [dict get $options -data]
        if {[file pathtype $data] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
            set data [file join $::env(SIGNOFF_DIR) $data]
        }
        set result [count [pattern [dict get $options -stimulus]] [waveform $data] \
            [dict get $options -latency] [expr {[dict get $options -vdd] / 2.0}]]
    } message]} {
        puts stderr "biterrors: error: $message"
        exit 1
    }
    puts "sent     [dict get $result sent]"
    puts "received [dict get $result received]"
    puts "transitions [dict get $result transitions] (pattern [dict get $result expected])"
    puts "bit_errors = [dict get $result errors]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    biterrors::main $argv
}
