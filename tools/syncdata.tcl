# SYNC and SDATA of the logic against the sent bits

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here biterrors.tcl]

namespace eval syncdata {}

# Read each bit that SDATA hands over at a rising edge of DCLK after SYNC rose. The value at a
# rising edge was sampled one bit earlier, so it belongs to the sent bit whose centre, delayed
# by the chain's latency, lies one bit before the edge.
proc syncdata::claims {pattern dclk sdata sync_time latency threshold} {
    set period [expr {1.0 / [dict get $pattern rate]}]
    set lead [dict get $pattern lead]
    set result {}
    foreach {time direction} [biterrors::crossings $dclk $threshold $sync_time] {
        if {!$direction} {
            continue
        }
        set sampled [expr {$time - $period}]
        set index [expr {int(floor(($sampled - $latency - $lead) / $period))}]
        set value [expr {[biterrors::value_at $sdata $time] > $threshold}]
        lappend result $time $index $value
    }
    return $result
}

# Count the bits from first to last that SDATA did not hand over exactly once and right, and the
# earlier bits that it handed over wrong, twice or more
proc syncdata::check {pattern sync dclk sdata latency threshold first last} {
    set bits [dict get $pattern bits]
    set lead [dict get $pattern lead]
    if {$first < 0 || $first > $last || $last >= [string length $bits]} {
        error "bits $first to $last are not within the pattern of [string length $bits] bits"
    }
    set rises {}
    set falls 0
    foreach {time direction} [biterrors::crossings $sync $threshold $lead] {
        if {$direction} {
            lappend rises $time
        } elseif {[llength $rises]} {
            incr falls
        }
    }
    set end [lindex $dclk end-1]
    if {[llength $rises] == 0} {
        return [dict create synced 0 sync_time $end sync_us [expr {($end - $lead) * 1e6}] \
            drops 0 claims {} errors [expr {$last - $first + 1}] received ""]
    }
    set sync_time [lindex $rises 0]

    set counts [dict create]
    set errors 0
    set claims [claims $pattern $dclk $sdata $sync_time $latency $threshold]
    foreach {time index value} $claims {
        if {$index < 0 || $index > $last} {
            continue
        }
        dict incr counts $index
        if {[dict get $counts $index] > 1 || $value != [string index $bits $index]} {
            incr errors
        }
    }
    set received ""
    for {set index $first} {$index <= $last} {incr index} {
        if {![dict exists $counts $index]} {
            incr errors
            append received -
            continue
        }
        foreach {time claimed value} $claims {
            if {$claimed == $index} {
                append received $value
                break
            }
        }
    }
    return [dict create synced 1 sync_time $sync_time sync_us [expr {($sync_time - $lead) * 1e6}] \
        drops $falls claims $claims errors $errors received $received]
}

proc syncdata::main {arguments} {
    if {[catch {
        set options [biterrors::options [dict create -stimulus {} -sync {} -dclk {} -sdata {} \
            -latency {} -vdd {} -first {} -last {}] $arguments]
        foreach flag {-first -last} {
            set value [dict get $options $flag]
            if {![string is entier -strict $value] || $value < 0} {
                error "$flag must be a bit number"
            }
        }
        set waves {}
        foreach flag {-sync -dclk -sdata} {
            set path [dict get $options $flag]
            if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
                set path [file join $::env(SIGNOFF_DIR) $path]
            }
            lappend waves [biterrors::waveform $path]
        }
        set pattern [biterrors::pattern [dict get $options -stimulus]]
        set result [check $pattern {*}$waves [dict get $options -latency] \
            [expr {[dict get $options -vdd] / 2.0}] [dict get $options -first] [dict get $options -last]]
    } message]} {
        puts stderr "syncdata: error: $message"
        exit 1
    }
    set bits [dict get $pattern bits]
    puts "sent      [string range $bits [dict get $options -first] [dict get $options -last]]"
    puts "sdata     [dict get $result received]"
    if {[dict get $result synced]} {
        puts "SYNC rose [format %.3f [dict get $result sync_us]] us after the IF started,\
            and fell [dict get $result drops] times after"
    } else {
        puts "SYNC never rose: sync_us is the run's length after the IF started"
    }
    puts "sdata_errors = [dict get $result errors]"
    puts "sync_us = [format %.3f [dict get $result sync_us]]"
    puts "sync_drops = [dict get $result drops]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    syncdata::main $argv
}
