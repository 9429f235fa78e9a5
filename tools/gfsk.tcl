# GFSK stimulus writer

package require Tcl 8.6
package require math::special

namespace eval gfsk {
    variable defaults [dict create \
        bits 101011100010 rate 120e3 deviation 100e3 bt 0.5 \
        lead 5e-6 tail 3e-6 step 25e-9 fade 0 fade_freq 36e3 fade_depth 0.5 out {}]
}

# Parse -name value pairs over the defaults
proc gfsk::options {arguments} {
    variable defaults
    set config $defaults
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    foreach {flag value} $arguments {
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $defaults $name]} {
            error "unknown option $flag (known: -[join [dict keys $defaults] { -}])"
        }
        dict set config $name $value
    }

    if {![regexp {^[01]+$} [dict get $config bits]]} {
        error "pattern '[dict get $config bits]' must be a string of 0 and 1"
    }
    foreach name {rate deviation bt step fade_freq} {
        set value [dict get $config $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "-$name must be a positive number, not '$value'"
        }
    }
    foreach name {lead tail fade_depth} {
        set value [dict get $config $name]
        if {![string is double -strict $value] || $value < 0} {
            error "-$name must be a number of zero or more, not '$value'"
        }
    }
    if {[dict get $config fade] ni {0 1}} {
        error "-fade must be 0 or 1, not '[dict get $config fade]'"
    }
    if {[dict get $config fade_depth] > 1} {
        error "-fade_depth must not exceed 1"
    }
    return $config
}

# Gaussian-filtered rectangular frequency pulse, peak near 1 at its centre
proc gfsk::pulse {t period bt} {
    set sigma [expr {sqrt(log(2.0)) / (2.0 * acos(-1) * $bt / $period)}]
    set scale [expr {sqrt(2.0) * $sigma}]
    set upper [::math::special::erf [expr {($t + $period / 2.0) / $scale}]]
    set lower [::math::special::erf [expr {($t - $period / 2.0) / $scale}]]
    return [expr {0.5 * ($upper - $lower)}]
}

# Symbol values, the last one held through the tail
proc gfsk::symbols {config} {
    set period [expr {1.0 / [dict get $config rate]}]
    set values {}
    foreach bit [split [dict get $config bits] ""] {
        lappend values [expr {$bit ? 1 : -1}]
    }
    set extra [expr {int(ceil([dict get $config tail] / $period)) + 3}]
    for {set index 0} {$index < $extra} {incr index} {
        lappend values [lindex $values end]
    }
    return $values
}

proc gfsk::duration {config} {
    set period [expr {1.0 / [dict get $config rate]}]
    set count [string length [dict get $config bits]]
    return [expr {[dict get $config lead] + $count * $period + [dict get $config tail]}]
}

# Instantaneous frequency offset from the carrier, in Hz
proc gfsk::deviation {config symbols t} {
    set period [expr {1.0 / [dict get $config rate]}]
    set lead [dict get $config lead]
    set bt [dict get $config bt]
    set first [expr {max(0, int(floor(($t - $lead) / $period)) - 3)}]
    set last [expr {min([llength $symbols] - 1, int(floor(($t - $lead) / $period)) + 3)}]
    set sum 0.0
    for {set index $first} {$index <= $last} {incr index} {
        set centre [expr {$lead + ($index + 0.5) * $period}]
        set sum [expr {$sum + [lindex $symbols $index] * [pulse [expr {$t - $centre}] $period $bt]}]
    }
    return [expr {[dict get $config deviation] * $sum}]
}

# Relative amplitude: 1 at its peak, 1 - depth at the bottom of a fade
proc gfsk::envelope {config t} {
    if {![dict get $config fade]} {
        return 1.0
    }
    set angle [expr {2.0 * acos(-1) * [dict get $config fade_freq] * $t}]
    return [expr {1.0 - [dict get $config fade_depth] * (1.0 - cos($angle)) / 2.0}]
}

# Integrate the deviation into phase, in radians, at every step
proc gfsk::phase_points {config} {
    set symbols [symbols $config]
    set step [dict get $config step]
    set end [duration $config]
    set count [expr {int(ceil($end / $step))}]
    set slices 2
    set phase 0.0
    set points [list 0.0 0.0]
    set previous [deviation $config $symbols 0.0]
    for {set index 1} {$index <= $count} {incr index} {
        set start [expr {($index - 1) * $step}]
        for {set slice 1} {$slice <= $slices} {incr slice} {
            set t [expr {$start + $slice * $step / $slices}]
            set value [deviation $config $symbols $t]
            set phase [expr {$phase + acos(-1) * ($previous + $value) * $step / $slices}]
            set previous $value
        }
        lappend points [expr {$index * $step}] $phase
    }
    return $points
}

proc gfsk::pwl_lines {name node points} {
    set lines [list "$name $node 0 PWL("]
    set row {}
    foreach {t value} $points {
        lappend row [format "%.6e %.9e" $t $value]
        if {[llength $row] == 4} {
            lappend lines "+ [join $row { }]"
            set row {}
        }
    }
    if {[llength $row]} {
        lappend lines "+ [join $row { }]"
    }
    lappend lines "+ )"
    return $lines
}

# Write the include file with the phase and envelope sources
proc gfsk::write {config} {
    set path [dict get $config out]
    if {$path eq ""} {
        error "no output file given (-out FILE)"
    }
    set phase [phase_points $config]
    set envelope {}
    foreach {t value} $phase {
        lappend envelope $t [envelope $config $t]
    }

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "* GFSK stimulus, generated by tools/gfsk.tcl; do not edit"
    puts $channel [format "* pattern bits=%s rate=%s lead=%s deviation=%s fade=%s end=%.9e" \
        [dict get $config bits] [dict get $config rate] [dict get $config lead] \
        [dict get $config deviation] [dict get $config fade] [duration $config]]
    puts $channel [format ".csparam pattern_lead = %.9e" [dict get $config lead]]
    puts $channel [format ".csparam pattern_bit = %.9e" [expr {1.0 / [dict get $config rate]}]]
    puts $channel ".csparam pattern_count = [string length [dict get $config bits]]"
    puts $channel [join [pwl_lines Vphase phase $phase] \n]
    puts $channel [join [pwl_lines Venvelope envelope $envelope] \n]
    close $channel
    return [expr {[llength $phase] / 2}]
}

proc gfsk::main {arguments} {
    if {[catch {
        set config [options $arguments]
        set count [write $config]
    } message]} {
        puts stderr "gfsk: error: $message"
        exit 1
    }
    puts "gfsk: wrote $count points of [dict get $config bits] to [dict get $config out]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    gfsk::main $argv
}
