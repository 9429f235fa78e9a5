# Discriminator transfer point on the transistors

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] model_bench.tcl]

namespace eval transfer {
    # The filter and the threshold start at the mean of a 100 ns pulse, the width at tt.
    # Elsewhere the settling check below catches a start too far off.
    variable pulse_estimate 100e-9
}

proc transfer::frequency {} {
    if {![info exists ::env(SIGNOFF_FIF)]} {
        error "SIGNOFF_FIF is not set: give the IF with --at fif=HZ"
    }
    set value $::env(SIGNOFF_FIF)
    if {![spicerun::finite $value] || $value < 1.5e6 || $value > 2.5e6} {
        error "the IF must be a frequency from 1.5 to 2.5 MHz, not '$value'"
    }
    return $value
}

proc transfer::main {} {
    variable pulse_estimate
    if {[catch {
        set setup [spicerun::environment]
        set frequency [frequency]
        set control [model_bench::tone_control $frequency $pulse_estimate [dict get $setup vdd]]
        set tone [model_bench::simulate $setup tone "transistor chain at [expr {$frequency / 1e6}] MHz" \
            model_tone.spice {demod_v demod_first_v demod_second_v} $control]
        set drift [expr {1000.0 * ([dict get $tone demod_second_v] - [dict get $tone demod_first_v])}]
        if {abs($drift) > $model_bench::settle_limit_mv} {
            error "demod moved by $drift mV between the halves of its window, so it has not settled"
        }
    } message]} {
        puts stderr "transfer: error: $message"
        exit 1
    }
    puts [format "demod_v = %.6f" [dict get $tone demod_v]]
    puts [format "demod_drift_mv = %.4f" $drift]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    transfer::main
}
