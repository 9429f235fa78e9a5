# PWL noise tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools pwlnoise.tcl]
set scratch [makeDirectory pwlnoise_scratch]

proc config {args} {
    pwlnoise::options [list -duration 40e-6 -step 20e-9 {*}$args]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Hann-windowed power of the samples at one frequency
proc power_at {points frequency} {
    set count [expr {[llength $points] / 2}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach {t value} $points {
        set window [expr {0.5 - 0.5 * cos(2.0 * acos(-1) * $index / ($count - 1))}]
        set angle [expr {2.0 * acos(-1) * $frequency * $t}]
        set real [expr {$real + $window * $value * cos($angle)}]
        set imaginary [expr {$imaginary - $window * $value * sin($angle)}]
        incr index
    }
    return [expr {$real * $real + $imaginary * $imaginary}]
}

# Share of the power from 0 to 5 MHz, in 25 kHz bins, that lies within a band
proc band_share {points low high} {
    set inside 0.0
    set total 0.0
    for {set frequency 0.0} {$frequency <= 5e6} {set frequency [expr {$frequency + 25e3}]} {
        set power [power_at $points $frequency]
        set total [expr {$total + $power}]
        if {$frequency >= $low && $frequency <= $high} {
            set inside [expr {$inside + $power}]
        }
    }
    return [expr {$inside / $total}]
}

# Known answers
test rms-snr {rms of 2 mV peak at 6 dB SNR is 1.414 mV / 10^0.3} -body {
    format %.4f [expr {1e3 * [pwlnoise::rms [pwlnoise::samples [config -snr_db 6]]]}]
} -result 0.7088

test rms-amplitude {the noise scales with the amplitude at one SNR} -body {
    set small [pwlnoise::rms [pwlnoise::samples [config -amp 0.001 -snr_db 0]]]
    set large [pwlnoise::rms [pwlnoise::samples [config -amp 0.004 -snr_db 0]]]
    list [format %.4f [expr {1e3 * $small}]] [format %.3f [expr {$large / $small}]]
} -result {0.7071 4.000}

test tones {one tone for every 25 kHz of a 300 kHz band over 40 us, spread evenly within it} -body {
    set frequencies [pwlnoise::frequencies [config]]
    list [llength $frequencies] [format %.1f [lindex $frequencies 0]] [format %.1f [lindex $frequencies end]]
} -result {12 1862500.0 2137500.0}

test band {nearly all the power lies in the band, and half of it in the middle half} -body {
    set points [pwlnoise::samples [config -seed 3]]
    list [expr {[band_share $points 1.8e6 2.2e6] > 0.99}] \
        [format %.1f [band_share $points 1.925e6 2.075e6]]
} -result {1 0.5}

test band-narrow {a band of 100 kHz keeps nearly all its power within 75 kHz of the centre} -body {
    set points [pwlnoise::samples [config -seed 3 -bandwidth 100e3]]
    expr {[band_share $points 1.925e6 2.075e6] > 0.95}
} -result 1

test band-offset {the band follows its centre} -body {
    set points [pwlnoise::samples [config -seed 3 -centre 1.5e6]]
    list [format %.2f [band_share $points 1.3e6 1.7e6]] [format %.2f [band_share $points 1.8e6 2.2e6]]
} -result {1.00 0.00}

test butterworth-tones {Butterworth tones reach four corners of 135 kHz either side} -body {
    set config [config -shape butterworth2]
    set frequencies [pwlnoise::frequencies $config]
    list [format %.0f [pwlnoise::corner $config]] [format %.0f [lindex $frequencies 0]] \
        [format %.0f [lindex $frequencies end]] [format %.3f [pwlnoise::weight $config 2.13505e6]]
} -result {135047 1472373 2527627 0.707}

test butterworth-weights {the weights put 78 % of the power within a corner of the centre} -body {
    set config [config -shape butterworth2 -duration 400e-6]
    set inside 0.0
    set total 0.0
    foreach frequency [pwlnoise::frequencies $config] {
        set power [expr {pow([pwlnoise::weight $config $frequency], 2)}]
        set total [expr {$total + $power}]
        if {abs($frequency - 2e6) <= [pwlnoise::corner $config]} {
            set inside [expr {$inside + $power}]
        }
    }
    format %.2f [expr {$inside / $total}]
} -result 0.78

test butterworth-band {Butterworth noise keeps its rms, and most of its power near the centre} -body {
    set points [pwlnoise::samples [config -seed 3 -shape butterworth2]]
    list [format %.4f [expr {1e3 * [pwlnoise::rms $points]}]] \
        [expr {[band_share $points 1.8e6 2.2e6] > 0.85}] [expr {[band_share $points 1.5e6 2.5e6] > 0.99}]
} -result {0.4472 1 1}

test bad-shape {an unknown shape fails} -body {
    config -shape gaussian
} -returnCodes error -result {-shape must be flat or butterworth2, not 'gaussian'}

# Seeds
test seed-repeat {one seed writes the same file twice} -body {
    set first [file join $scratch first.spice]
    set second [file join $scratch second.spice]
    pwlnoise::write [dict replace [config -seed 7] out $first]
    pwlnoise::write [dict replace [config -seed 7] out $second]
    expr {[read_text $first] eq [read_text $second]}
} -result 1

test seed-differs {another seed gives other noise of the same rms} -body {
    set one [pwlnoise::samples [config -seed 1]]
    set two [pwlnoise::samples [config -seed 2]]
    list [expr {[lindex $one 21] != [lindex $two 21]}] \
        [format %.4f [expr {[pwlnoise::rms $one] / [pwlnoise::rms $two]}]]
} -result {1 1.0000}

# Written file
test file-format {the include file holds its header and one PWL source} -body {
    set path [file join $scratch written.spice]
    pwlnoise::write [dict replace [config -snr_db 6 -name Vnoise -node nz] out $path]
    set lines [split [string trimright [read_text $path]] \n]
    list [lindex $lines 0] [string match {* snr_db=6 * shape=flat seed=1 rms=7.08*e-04} [lindex $lines 1]] \
        [lindex $lines 2] [lindex $lines end] [llength $lines]
} -result {{* IF noise, generated by tools/pwlnoise.tcl; do not edit} 1 {Vnoise nz 0 PWL(} {+ )} 505}

# Inputs that must fail
test bad-number {a garbled number fails} -body {
    config -snr_db ten
} -returnCodes error -result {-snr_db must be a number, not 'ten'}

test bad-bandwidth {a negative bandwidth fails} -body {
    config -bandwidth -3e5
} -returnCodes error -result {-bandwidth must be a positive number, not '-3e5'}

test bad-step {a step too coarse for the band fails} -body {
    config -step 100e-9
} -returnCodes error -match glob -result {-step must be at most 4.65e-08 s*}

test bad-option {an unknown option fails} -body {
    config -snr 6
} -returnCodes error -match glob -result {unknown option -snr *}

test bad-seed {a seed that is not a positive integer fails} -body {
    config -seed 1.5
} -returnCodes error -result {-seed must be a positive integer, not '1.5'}

test bad-name {a source that is not a voltage source fails} -body {
    config -name Inoise
} -returnCodes error -match glob -result {-name must name a voltage source*}

test no-output {writing without a file fails} -body {
    pwlnoise::write [config]
} -returnCodes error -result {no output file given (-out FILE)}

cleanupTests
