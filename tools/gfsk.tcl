# GFSK stimulus writer

package require Tcl 8.6
package require math::special

namespace eval gfsk {
    variable defaults [dict create \
        bits 101011100010 rate 120e3 deviation 100e3 bt 0.5 \
        lead 5e-6 tail 3e-6 step 25e-9 fade 0 fade_freq 36e3 fade_depth 0.5 prbs 0 out {}]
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

    set prbs [dict get $config prbs]
    if {![string is entier -strict $prbs] || $prbs < 0} {
        error "-prbs must be a whole number of bits, not '$prbs'"
    }
    if {$prbs > 0} {
        if {"-bits" in [dict keys $arguments]} {
            error "give either -bits or -prbs, not both"
        }
        dict set config bits [prbs9 $prbs]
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

# PRBS-9 (x^9 + x^5 + 1) from the all-ones state: every bit is the XOR of the bits nine and
# five places before it
proc gfsk::prbs9 {count} {
    set bits [lrepeat [expr {min($count, 9)}] 1]
    for {set index 9} {$index < $count} {incr index} {
        lappend bits [expr {[lindex $bits $index-9] ^ [lindex $bits $index-5]}]
    }
    return [join $bits ""]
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

# Time of half step n, as the phase integration reaches it
proc gfsk::grid_time {n step} {
    if {$n == 0} {
        return 0.0
    }
    set index [expr {($n + 1) / 2}]
    set slice [expr {$n - 2 * ($index - 1)}]
    return [expr {($index - 1) * $step + $slice * $step / 2}]
}

# Symbol interval that holds half step n, with the rounding of gfsk::deviation
proc gfsk::interval {config n} {
    set t [grid_time $n [dict get $config step]]
    set period [expr {1.0 / [dict get $config rate]}]
    return [expr {int(floor(($t - [dict get $config lead]) / $period))}]
}

# Repeat of the symbol grid on the half-step grid: q symbols span exactly p half steps.
# Where no q up to 64 fits, every symbol gets a table of its own, which is as slow as a
# direct sum.
proc gfsk::repeat {config count} {
    set ratio [expr {2.0 / ([dict get $config rate] * [dict get $config step])}]
    for {set q 1} {$q <= 64} {incr q} {
        set p [expr {round($q * $ratio)}]
        if {abs($q * $ratio - $p) < 1e-6} {
            return [list $q $p]
        }
    }
    return [list $count 0]
}

# Deviation at half steps first to last, all in one symbol interval. A class's table holds
# the pulse of its first symbol at every half step, which a later symbol of the class reads
# p half steps on for each repeat.
proc gfsk::interval_deviation {config symbols interval first last repeat} {
    upvar 1 tables tables
    lassign $repeat q p
    set period [expr {1.0 / [dict get $config rate]}]
    set lead [dict get $config lead]
    set step [dict get $config step]
    set bt [dict get $config bt]
    set lowest [expr {max(0, $interval - 3)}]
    set highest [expr {min([llength $symbols] - 1, $interval + 3)}]
    set values {}
    for {set n $first} {$n <= $last} {incr n} {
        set sum 0.0
        for {set index $lowest} {$index <= $highest} {incr index} {
            set class [expr {$index % $q}]
            set m [expr {$n - ($index / $q) * $p}]
            if {![info exists tables($class,$m)]} {
                set centre [expr {$lead + ($class + 0.5) * $period}]
                set tables($class,$m) [pulse [expr {[grid_time $m $step] - $centre}] $period $bt]
            }
            set sum [expr {$sum + [lindex $symbols $index] * $tables($class,$m)}]
        }
        lappend values [expr {[dict get $config deviation] * $sum}]
    }
    return $values
}

# Deviation at every half step. Intervals with the same class, symbols and grid offset
# repeat exactly, so each is summed once.
proc gfsk::deviations {config symbols count} {
    set repeat [repeat $config [llength $symbols]]
    lassign $repeat q p
    set period [expr {1.0 / [dict get $config rate]}]
    set half [expr {[dict get $config step] / 2.0}]
    set lead [dict get $config lead]
    array set tables {}
    set sums [dict create]
    set values {}
    set n 0
    while {$n <= $count} {
        # find the last half step of this interval
        set interval [interval $config $n]
        set guess [expr {int(($lead + ($interval + 1) * $period) / $half)}]
        set last [expr {min($count, max($n, $guess - 2))}]
        while {$last < $count && [interval $config [expr {$last + 1}]] == $interval} {
            incr last
        }

        set lowest [expr {max(0, $interval - 3)}]
        set highest [expr {min([llength $symbols] - 1, $interval + 3)}]
        set shift [expr {($interval / $q) * $p}]
        set key [list [expr {$interval - $lowest}] [expr {$highest - $interval}] [expr {$interval % $q}] \
            [expr {$n - $shift}] [expr {$last - $n}] [lrange $symbols $lowest $highest]]
        if {![dict exists $sums $key]} {
            dict set sums $key [interval_deviation $config $symbols $interval $n $last $repeat]
        }
        lappend values {*}[dict get $sums $key]
        set n [expr {$last + 1}]
    }
    return $values
}

# Integrate the deviation into phase, in radians, at every step
proc gfsk::phase_points {config} {
    set symbols [symbols $config]
    set step [dict get $config step]
    set end [duration $config]
    set count [expr {int(ceil($end / $step))}]
    set slices 2
    set deviation [deviations $config $symbols [expr {$slices * $count}]]
    set phase 0.0
    set points [list 0.0 0.0]
    set previous [lindex $deviation 0]
    set n 0
    for {set index 1} {$index <= $count} {incr index} {
        for {set slice 1} {$slice <= $slices} {incr slice} {
            set value [lindex $deviation [incr n]]
            set phase [expr {$phase + acos(-1) * ($previous + $value) * $step / $slices}]
            set previous $value
        }
        lappend points [expr {$index * $step}] $phase
    }
    return $points
}

proc gfsk::pwl_lines {name node points digits} {
    set lines [list "$name $node 0 PWL("]
    set row {}
    foreach {t value} $points {
        lappend row [format "%.${digits}e %.9e" $t $value]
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

# Digits of the time column. Seven significant digits resolve a hundredth of the step up to
# 1 ms, and a longer record gets more.
proc gfsk::time_digits {config} {
    set exponent [expr {floor(log10([duration $config]))}]
    set needed [expr {int(ceil($exponent - log10([dict get $config step] / 100.0)))}]
    return [expr {max(6, $needed)}]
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
    set digits [time_digits $config]
    puts $channel [join [pwl_lines Vphase phase $phase $digits] \n]
    puts $channel [join [pwl_lines Venvelope envelope $envelope $digits] \n]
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
    set bits [dict get $config bits]
    if {[string length $bits] > 64} {
        set bits "[string length $bits] bits"
    }
    puts "gfsk: wrote $count points of $bits to [dict get $config out]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    gfsk::main $argv
}
