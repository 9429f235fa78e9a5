# Bit-error count of a DATA waveform

package require Tcl 8.6

namespace eval biterrors {}

proc biterrors::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

# Read the pattern line that tools/gfsk.tcl writes into its stimulus
proc biterrors::pattern {path} {
    if {![file readable $path]} {
        error "stimulus file $path cannot be read"
    }
    # Search the comment lines at the top, which hold the pattern line however long it is
    set channel [open $path r]
    set found 0
    while {[gets $channel line] >= 0 && [string index $line 0] eq "*"} {
        if {[regexp {^\* pattern bits=([01]+) rate=(\S+) lead=(\S+)} $line -> bits rate lead]} {
            set found 1
            break
        }
    }
    close $channel
    if {!$found} {
        error "stimulus file $path has no pattern line"
    }
    if {![finite $rate] || $rate <= 0 || ![finite $lead] || $lead < 0} {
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
        if {[llength $fields] < 2 || ![finite $t] || ![finite $value]} {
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
    if {$t < $previous_t} {
        error "waveform starts at $previous_t s, after the time $t s"
    }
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
    error "waveform ends at $previous_t s, before the time $t s"
}

# List every threshold crossing after a time as its time and direction (1 up, 0 down)
proc biterrors::crossings {points threshold from} {
    set result {}
    set previous_t {}
    set previous_v {}
    foreach {time value} $points {
        if {$previous_t ne "" && $time > $from} {
            set before [expr {$previous_v > $threshold}]
            set now [expr {$value > $threshold}]
            if {$now != $before} {
                set crossing [expr {$previous_t + ($threshold - $previous_v) * ($time - $previous_t) / ($value - $previous_v)}]
                if {$crossing >= $from} {
                    lappend result $crossing $now
                }
            }
        }
        set previous_t $time
        set previous_v $value
    }
    return $result
}

proc biterrors::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Time each pattern transition from bit first to bit last by the first DATA edge of its
# direction from half a bit before it to a bit after it, so that a shift of half a bit either
# way is still timed
proc biterrors::latencies {pattern edges {first 0} {last -1}} {
    set bits [dict get $pattern bits]
    set period [expr {1.0 / [dict get $pattern rate]}]
    set lead [dict get $pattern lead]
    if {$last < 0} {
        set last [expr {[string length $bits] - 1}]
    }
    set result {}
    for {set index [expr {max(1, $first)}]} {$index <= $last} {incr index} {
        set level [string index $bits $index]
        if {$level eq [string index $bits $index-1]} {
            continue
        }
        set boundary [expr {$lead + $index * $period}]
        foreach {time direction} $edges {
            if {$direction == $level && $time >= $boundary - $period / 2.0 && $time < $boundary + $period} {
                lappend result [expr {$time - $boundary}]
                break
            }
        }
    }
    return $result
}

# Compare samples at bit centre plus latency over bits first to last, count DATA transitions
# from the start of bit first against the pattern's, and time the edges. The transitions are
# counted to the end of the waveform, or with a last bit given, to the end of that bit plus
# the latency.
proc biterrors::count {pattern points latency threshold {first 0} {last -1}} {
    set bits [dict get $pattern bits]
    set period [expr {1.0 / [dict get $pattern rate]}]
    set lead [dict get $pattern lead]
    set end Inf
    if {$last >= 0} {
        set end [expr {$lead + ($last + 1) * $period + $latency}]
    } else {
        set last [expr {[string length $bits] - 1}]
    }
    if {$first < 0 || $first > $last || $last >= [string length $bits]} {
        error "bits $first to $last are not within the pattern of [string length $bits] bits"
    }
    set judged [string range $bits $first $last]
    set received ""
    set wrong 0
    for {set index $first} {$index <= $last} {incr index} {
        set t [expr {$lead + ($index + 0.5) * $period + $latency}]
        set sample [expr {[value_at $points $t] > $threshold}]
        append received $sample
        if {$sample != [string index $bits $index]} {
            incr wrong
        }
    }

    # The level at the start of the window counts as the bit before the first
    set from [expr {$lead + $first * $period}]
    set start [expr {[value_at $points $from] > $threshold}]
    set expected 0
    set previous $start
    foreach bit [split $judged ""] {
        if {$bit != $previous} {
            incr expected
        }
        set previous $bit
    }
    set edges {}
    foreach {time direction} [crossings $points $threshold $from] {
        if {$time < $end} {
            lappend edges $time $direction
        }
    }
    set seen [expr {[llength $edges] / 2}]
    set extra [expr {max(0, $seen - $expected)}]

    set timed [latencies $pattern $edges $first $last]
    if {[llength $timed] == 0} {
        set median {}
    } else {
        set median [median $timed]
    }
    return [dict create sent $judged received $received wrong $wrong start $start \
        transitions $seen expected $expected errors [expr {$wrong + $extra}] \
        latencies $timed latency $median]
}

# Flag and value pairs over the defaults, -vdd from signoff's SIGNOFF_VDD where it is set.
# Every option must end with a value, and -latency and -vdd must be numbers. The checkers of
# SYNC and SDATA take their options the same way.
proc biterrors::options {defaults arguments} {
    set options $defaults
    if {[info exists ::env(SIGNOFF_VDD)]} {
        dict set options -vdd $::env(SIGNOFF_VDD)
    }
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
        if {![finite [dict get $options $flag]]} {
            error "$flag must be a number"
        }
    }
    return $options
}

proc biterrors::main {arguments} {
    if {[catch {
        set options [options [dict create -stimulus {} -data {} -latency {} -vdd {} -first 0 \
            -last end] $arguments]
        set first [dict get $options -first]
        set last [dict get $options -last]
        foreach flag {-first -last} value [list $first $last] {
            if {!($flag eq "-last" && $value eq "end") && (![string is entier -strict $value] || $value < 0)} {
                error "$flag must be a bit number"
            }
        }
        if {$last eq "end"} {
            set last -1
        }
        set data [dict get $options -data]
        if {[file pathtype $data] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
            set data [file join $::env(SIGNOFF_DIR) $data]
        }
        set pattern [pattern [dict get $options -stimulus]]
        if {![regexp {01|10} [dict get $pattern bits]]} {
            error "pattern [dict get $pattern bits] has no transition to time"
        }
        set result [count $pattern [waveform $data] \
            [dict get $options -latency] [expr {[dict get $options -vdd] / 2.0}] $first $last]
    } message]} {
        puts stderr "biterrors: error: $message"
        exit 1
    }
    puts "sent     [dict get $result sent]"
    puts "received [dict get $result received]"
    puts "transitions [dict get $result transitions] from the start of bit $first\
        (pattern [dict get $result expected], DATA at [dict get $result start] there)"
    puts "bit_errors = [dict get $result errors]"
    if {[dict get $result latency] eq ""} {
        puts stderr "biterrors: error: no DATA edge within a bit of any pattern transition"
        exit 1
    }
    set edges {}
    foreach value [dict get $result latencies] {
        lappend edges [format %.3f [expr {$value * 1e6}]]
    }
    puts "edge latencies (us) $edges"
    puts "latency_us = [format %.4f [expr {[dict get $result latency] * 1e6}]]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    biterrors::main $argv
}
