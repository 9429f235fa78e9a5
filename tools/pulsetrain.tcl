# One-shot pulse train writer

package require Tcl 8.6
package require math::special

namespace eval pulsetrain {
    variable defaults [dict create \
        segments {} start 0 end 30e-6 carrier 2e6 deviation 100e3 rate 120e3 bt 0.5 \
        width 100e-9 edge 1e-9 step 2e-9 out {}]
}

# Parse -name value pairs over the defaults
proc pulsetrain::options {arguments} {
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

    foreach name {end carrier deviation rate bt width edge step} {
        set value [dict get $config $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "-$name must be a positive number, not '$value'"
        }
    }
    if {![string is double -strict [dict get $config start]]} {
        error "-start must be a number, not '[dict get $config start]'"
    }
    set segments [dict get $config segments]
    if {[llength $segments] == 0 || [llength $segments] % 2} {
        error "-segments must be pairs of level and duration, not '$segments'"
    }
    foreach {level duration} $segments {
        if {![string is double -strict $level] || ![string is double -strict $duration] || $duration <= 0} {
            error "segment '$level $duration' must be a level and a positive duration"
        }
    }
    if {2 * [dict get $config edge] >= [dict get $config width]} {
        error "-width must exceed two edges"
    }
    return $config
}

# Start time of every segment, and the end of the last one
proc pulsetrain::boundaries {config} {
    set t [dict get $config start]
    set times [list $t]
    foreach {level duration} [dict get $config segments] {
        set t [expr {$t + $duration}]
        lappend times $t
    }
    return $times
}

# Gaussian-filtered segment of the given duration, 1 inside a long segment. The filter is
# the one of a GFSK bit at the given rate, whatever the segment's length.
proc pulsetrain::shape {t duration config} {
    set sigma [expr {sqrt(log(2.0)) / (2.0 * acos(-1) * [dict get $config bt] * [dict get $config rate])}]
    set scale [expr {sqrt(2.0) * $sigma}]
    set upper [::math::special::erf [expr {($t + $duration / 2.0) / $scale}]]
    set lower [::math::special::erf [expr {($t - $duration / 2.0) / $scale}]]
    return [expr {0.5 * ($upper - $lower)}]
}

# Frequency offset from the carrier at time t, in Hz. The first and last levels hold
# before and after the segments.
proc pulsetrain::offset {config t} {
    set times [boundaries $config]
    set segments [dict get $config segments]
    set sum 0.0
    set index 0
    foreach {level duration} $segments {
        set centre [expr {[lindex $times $index] + $duration / 2.0}]
        set sum [expr {$sum + $level * [shape [expr {$t - $centre}] $duration $config]}]
        incr index
    }
    set first [lindex $segments 0]
    set last [lindex $segments end-1]
    set before [expr {[lindex $times 0] - $t}]
    set after [expr {$t - [lindex $times end]}]
    set sum [expr {$sum + $first * [shape [expr {$before - 1.0}] 2.0 $config]}]
    set sum [expr {$sum + $last * [shape [expr {$after - 1.0}] 2.0 $config]}]
    return [expr {[dict get $config deviation] * $sum}]
}

# Times at which the IF phase crosses a multiple of pi, from time 0 to the end. The phase
# is integrated by the trapezoid rule and each crossing is placed by linear interpolation.
# Time 0 lies midway in the gap between two pulses, so that a filter started at its mean
# sees a balanced first period.
proc pulsetrain::crossings {config} {
    set step [dict get $config step]
    set carrier [dict get $config carrier]
    set count [expr {int(ceil([dict get $config end] / $step))}]
    set previous [offset $config 0.0]
    set spacing [expr {1.0 / (2.0 * ($carrier + $previous))}]
    set half_turns [expr {1.0 - 0.5 * ($spacing - [dict get $config width]) / $spacing}]
    set times {}
    for {set index 1} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        set value [offset $config $t]
        set advance [expr {2.0 * $step * ($carrier + ($previous + $value) / 2.0)}]
        set next [expr {$half_turns + $advance}]
        for {set k [expr {int(floor($half_turns)) + 1}]} {$k <= floor($next)} {incr k} {
            lappend times [expr {$t - $step + $step * ($k - $half_turns) / $advance}]
        }
        set half_turns $next
        set previous $value
    }
    return $times
}

# PWL points of a pulse of the given width after every crossing
proc pulsetrain::points {config} {
    set width [dict get $config width]
    set edge [dict get $config edge]
    set end [dict get $config end]
    set points [list 0.0 0]
    foreach t [crossings $config] {
        if {$t + $width + $edge > $end} {
            break
        }
        lappend points $t 0 [expr {$t + $edge}] 1 [expr {$t + $width}] 1 [expr {$t + $width + $edge}] 0
    }
    return $points
}

# Share of time in the pulse at time 0, for the filter's starting level
proc pulsetrain::duty0 {config} {
    return [expr {2.0 * ([dict get $config carrier] + [offset $config 0.0]) * [dict get $config width]}]
}

# Write the include file with the pulse source between node pulse and 0, in units of vdd
proc pulsetrain::write {config} {
    set path [dict get $config out]
    if {$path eq ""} {
        error "no output file given (-out FILE)"
    }
    set points [points $config]

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "* One-shot pulse train, generated by tools/pulsetrain.tcl; do not edit"
    puts $channel [format "* segments=%s start=%s carrier=%s deviation=%s width=%s" \
        [dict get $config segments] [dict get $config start] [dict get $config carrier] \
        [dict get $config deviation] [dict get $config width]]
    puts $channel [format ".param pulse_duty0 = %.9e" [duty0 $config]]
    set index 0
    foreach t [boundaries $config] {
        puts $channel [format ".csparam segment_%d = %.9e" $index $t]
        incr index
    }
    puts $channel "Vpulse pulse 0 PWL("
    set row {}
    foreach {t level} $points {
        lappend row [format "%.9e %s" $t [expr {$level ? {{vdd}} : 0}]]
        if {[llength $row] == 4} {
            puts $channel "+ [join $row { }]"
            set row {}
        }
    }
    if {[llength $row]} {
        puts $channel "+ [join $row { }]"
    }
    puts $channel "+ )"
    close $channel
    return [expr {([llength $points] / 2 - 1) / 4}]
}

proc pulsetrain::main {arguments} {
    if {[catch {
        set config [options $arguments]
        set count [write $config]
    } message]} {
        puts stderr "pulsetrain: error: $message"
        exit 1
    }
    puts "pulsetrain: wrote $count pulses to [dict get $config out]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    pulsetrain::main $argv
}
