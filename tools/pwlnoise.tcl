# Band-limited IF noise as a PWL source

package require Tcl 8.6

namespace eval pwlnoise {
    variable defaults [dict create \
        amp 0.002 snr_db 10 centre 2e6 bandwidth 300e3 shape flat duration 110e-6 step 20e-9 \
        seed 1 name Vifnoise node ifnoise out {}]

    # A second-order Butterworth low-pass has a noise bandwidth of pi / (2 sqrt 2) times its
    # corner. Its tones reach four corners either side, where 0.2 % of the power is left.
    variable butterworth_ratio [expr {acos(-1) / (2.0 * sqrt(2.0))}]
    variable butterworth_reach 4.0
}

proc pwlnoise::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

# Parse -name value pairs over the defaults
proc pwlnoise::options {arguments} {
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

    foreach name {amp centre bandwidth duration step} {
        set value [dict get $config $name]
        if {![finite $value] || $value <= 0} {
            error "-$name must be a positive number, not '$value'"
        }
    }
    if {![finite [dict get $config snr_db]]} {
        error "-snr_db must be a number, not '[dict get $config snr_db]'"
    }
    if {![string is integer -strict [dict get $config seed]] || [dict get $config seed] < 1} {
        error "-seed must be a positive integer, not '[dict get $config seed]'"
    }
    if {[dict get $config shape] ni {flat butterworth2}} {
        error "-shape must be flat or butterworth2, not '[dict get $config shape]'"
    }
    foreach name {name node} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $config $name]]} {
            error "-$name must be a SPICE name, not '[dict get $config $name]'"
        }
    }
    if {[string toupper [string index [dict get $config name] 0]] ne "V"} {
        error "-name must name a voltage source (V...), not '[dict get $config name]'"
    }

    # Keep at least ten points a period of the highest frequency, so that the PWL's straight
    # segments stay close to the sum of sines.
    set top [expr {[dict get $config centre] + [reach $config]}]
    if {[reach $config] >= [dict get $config centre]} {
        error "-bandwidth must leave the band's lowest tone above 0 Hz"
    }
    if {[dict get $config step] > 0.1 / $top} {
        error [format "-step must be at most %.3g s for noise up to %.4g Hz" [expr {0.1 / $top}] $top]
    }
    if {[dict get $config duration] < 10 * [dict get $config step]} {
        error "-duration must hold at least ten steps"
    }
    return $config
}

# Corner of the low-pass that shapes each side of the band, I and Q alike
proc pwlnoise::corner {config} {
    variable butterworth_ratio
    return [expr {[dict get $config bandwidth] / 2.0 / $butterworth_ratio}]
}

# Half the span of the tones about the centre
proc pwlnoise::reach {config} {
    variable butterworth_reach
    if {[dict get $config shape] eq "flat"} {
        return [expr {[dict get $config bandwidth] / 2.0}]
    }
    return [expr {$butterworth_reach * [corner $config]}]
}

# Frequencies evenly spread over the span, one for every 1/duration
proc pwlnoise::frequencies {config} {
    set centre [dict get $config centre]
    set span [expr {2.0 * [reach $config]}]
    set count [expr {max(1, int(round($span * [dict get $config duration])))}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$centre - $span / 2.0 + ($index + 0.5) * $span / $count}]
    }
    return $result
}

# Amplitude weight of a tone: flat, or the low-pass's response at its offset from the centre
proc pwlnoise::weight {config frequency} {
    if {[dict get $config shape] eq "flat"} {
        return 1.0
    }
    set ratio [expr {($frequency - [dict get $config centre]) / [corner $config]}]
    return [expr {1.0 / sqrt(1.0 + pow($ratio, 4))}]
}

# Gaussian pairs by Box-Muller from Tcl's seeded generator
proc pwlnoise::gaussian_pair {} {
    set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
    set angle [expr {2.0 * acos(-1) * rand()}]
    return [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
}

# Sum of sines with Gaussian quadrature weights, scaled to the noise power that the SNR asks
# for, (amp^2 / 2) / 10^(snr / 10). For the Butterworth shape that power is the density at the
# centre times the noise bandwidth.
proc pwlnoise::samples {config} {
    expr {srand([dict get $config seed])}
    set components {}
    foreach frequency [frequencies $config] {
        set weight [weight $config $frequency]
        lassign [gaussian_pair] in_phase quadrature
        lappend components [expr {2.0 * acos(-1) * $frequency}] \
            [expr {$weight * $in_phase}] [expr {$weight * $quadrature}]
    }

    set step [dict get $config step]
    set count [expr {int(ceil([dict get $config duration] / $step))}]
    set values {}
    set power 0.0
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        set value 0.0
        foreach {omega in_phase quadrature} $components {
            set value [expr {$value + $in_phase * cos($omega * $t) + $quadrature * sin($omega * $t)}]
        }
        lappend values $value
        set power [expr {$power + $value * $value}]
    }
    set power [expr {$power / [llength $values]}]

    set amp [dict get $config amp]
    set target [expr {$amp * $amp / 2.0 / pow(10.0, [dict get $config snr_db] / 10.0)}]
    set scale [expr {sqrt($target / $power)}]
    set result {}
    set index 0
    foreach value $values {
        lappend result [expr {$index * $step}] [expr {$value * $scale}]
        incr index
    }
    return $result
}

proc pwlnoise::rms {points} {
    set sum 0.0
    set count 0
    foreach {t value} $points {
        set sum [expr {$sum + $value * $value}]
        incr count
    }
    return [expr {sqrt($sum / $count)}]
}

# Write the include file with the noise source
proc pwlnoise::write {config} {
    set path [dict get $config out]
    if {$path eq ""} {
        error "no output file given (-out FILE)"
    }
    set points [samples $config]

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "* IF noise, generated by tools/pwlnoise.tcl; do not edit"
    puts $channel [format "* noise amp=%s snr_db=%s centre=%s bandwidth=%s shape=%s seed=%s rms=%.6e" \
        [dict get $config amp] [dict get $config snr_db] [dict get $config centre] \
        [dict get $config bandwidth] [dict get $config shape] [dict get $config seed] [rms $points]]
    puts $channel "[dict get $config name] [dict get $config node] 0 PWL("
    set row {}
    foreach {t value} $points {
        lappend row [format "%.6e %.6e" $t $value]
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
    return $points
}

proc pwlnoise::main {arguments} {
    if {[catch {
        set config [options $arguments]
        set points [write $config]
    } message]} {
        puts stderr "pwlnoise: error: $message"
        exit 1
    }
    puts [format "pwlnoise: wrote %d points, %d tones, %.4g V rms, to %s" [expr {[llength $points] / 2}] \
        [llength [frequencies $config]] [rms $points] [dict get $config out]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    pwlnoise::main $argv
}
