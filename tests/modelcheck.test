# Model check tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools modelcheck.tcl]

# A chain waveform in either layout: demod at a level plus a sine of an amplitude in volts
proc wave_text {layout level amplitude {step 7e-9} {stop 20e-6}} {
    set text [expr {$layout == 4 ? "# time demod threshold data\n" : ""}]
    for {set t 0.0} {$t <= $stop + 1e-12} {set t [expr {$t + $step}]} {
        set demod [expr {$level + $amplitude * sin(2.0 * acos(-1) * 250e3 * $t)}]
        if {$layout == 4} {
            append text [format "%.9e %.6f %.6f %.4f\n" $t $demod 1.08 1.8]
        } else {
            append text [format "%.9e %.9f %.9e %.6f %.9e %.4f\n" $t $demod $t 1.08 $t 1.8]
        }
    }
    return $text
}

# Waveform files
test read-wrdata {ngspice's layout of three vectors gives time, demod, threshold and DATA} -body {
    set rows [modelcheck::read_wave [makeFile [wave_text 6 1.0 0.0 1e-6 3e-6] wrdata.txt]]
    list [llength $rows] [lindex $rows 1]
} -result {4 {1.000000000e-06 1.000000000 1.080000 1.8000}}

test read-model {the model's layout with its comment line} -body {
    set rows [modelcheck::read_wave [makeFile [wave_text 4 1.0 0.0 1e-6 3e-6] model.txt]]
    list [llength $rows] [lindex $rows 2]
} -result {4 {2.000000000e-06 1.000000 1.080000 1.8000}}

test read-garbled {a value that is not a number fails} -body {
    modelcheck::read_wave [makeFile "0 1.0 1.08 0\n1e-9 nan 1.08 0\n" garbled.txt]
} -returnCodes error -match glob -result {*line 2 holds 'nan', not a number}

test read-columns {a row of another width fails} -body {
    modelcheck::read_wave [makeFile "0 1.0 1.08 0\n1e-9 1.0 1.08\n" short.txt]
} -returnCodes error -match glob -result {*line 2 has 3 columns, not 4 or 6}

test read-times {unequal time columns fail} -body {
    modelcheck::read_wave [makeFile "0 1 0 1.08 0 0\n1e-9 1 2e-9 1.08 1e-9 0\n" times.txt]
} -returnCodes error -match glob -result {*line 2 has unequal time columns}

test read-backwards {time that does not move on fails} -body {
    modelcheck::read_wave [makeFile "0 1.0 1.08 0\n0 1.0 1.08 0\n" still.txt]
} -returnCodes error -match glob -result {*line 2 does not move on in time}

test read-missing {a missing file fails} -body {
    modelcheck::read_wave [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {wave file * cannot be read}

# Resampling and the deviation
test resample {linear between rows} -body {
    set values {}
    foreach value [modelcheck::resample {{0 0 0 0} {1e-6 2 0 0} {2e-6 0 0 0}} 1 0 2e-6 0.5e-6] {
        lappend values [format %.3f $value]
    }
    return $values
} -result {0.000 1.000 2.000 1.000 0.000}

test resample-span {a window beyond the waveform fails} -body {
    modelcheck::resample {{0 0 0 0} {1e-6 2 0 0}} 1 0 2e-6 0.5e-6
} -returnCodes error -match glob -result {waveform spans 0 to 1e-06 s, not 0 to 2e-06 s}

test deviation {a 3 mV sine on the noisy run is 2.121 mV rms against the clean one, in either layout} -body {
    set noisy [modelcheck::read_wave [makeFile [wave_text 6 1.0 0.003] noisy.txt]]
    set clean [modelcheck::read_wave [makeFile [wave_text 4 1.0 0.0 1e-9] clean.txt]]
    set result [modelcheck::deviation $noisy $clean 2e-6 18e-6 {}]
    format %.3f [dict get $result window_mv]
} -result 2.121

test deviation-sign {the deviation does not depend on which run is which} -body {
    set noisy [modelcheck::read_wave [makeFile [wave_text 4 1.0 0.003] noisy4.txt]]
    set clean [modelcheck::read_wave [makeFile [wave_text 4 1.002 0.0] clean4.txt]]
    set one [modelcheck::deviation $noisy $clean 2e-6 18e-6 {3e-6 5e-6}]
    set two [modelcheck::deviation $clean $noisy 2e-6 18e-6 {3e-6 5e-6}]
    list [format %.3f [dict get $one window_mv]] [expr {[dict get $one window_mv] == [dict get $two window_mv]}] \
        [expr {[dict get $one centre_mv] == [dict get $two centre_mv]}]
} -result {2.915 1 1}

test deviation-centres {at the sine's peaks and zeros the centre rms is 3 / sqrt 2 mV} -body {
    set noisy [modelcheck::read_wave [makeFile [wave_text 4 1.0 0.003 1e-9] peaks.txt]]
    set clean [modelcheck::read_wave [makeFile [wave_text 4 1.0 0.0 1e-9] flat.txt]]
    set result [modelcheck::deviation $noisy $clean 2e-6 18e-6 {3e-6 4e-6 5e-6 6e-6}]
    format %.3f [dict get $result centre_mv]
} -result 2.121

# Patterns and runs
test centres {bit centres 0.8 us late, up to a time} -body {
    set pattern [dict create bits 101 period 8e-6 lead 5e-6]
    set values {}
    foreach value [modelcheck::centres $pattern 18e-6] {
        lappend values [format %.2f [expr {$value * 1e6}]]
    }
    return $values
} -result {9.80 17.80}

test run-bits {runs of n ones and n zeros between alternating bits} -body {
    modelcheck::run_bits 4
} -result 10101010111101010101000010101010

test run-bits-garbled {a run length that is not a whole number fails} -body {
    modelcheck::run_bits 4.5
} -returnCodes error -result {a run length must be a whole number of bits, not '4.5'}

test longest {the longest run before the first with errors, in any order} -body {
    list [modelcheck::longest_clean {4 0 5 0 6 0 7 2 8 0}] [modelcheck::longest_clean {8 0 7 2 6 0 5 0 4 0}] \
        [modelcheck::longest_clean {4 1 5 0}]
} -result {6 6 0}

test spread {mean, least and greatest of a figure} -body {
    modelcheck::spread {{window_mv 2.0} {window_mv 4.0} {window_mv 3.0}} window_mv
} -result {3.0 2.0 4.0}

test table {a Markdown table} -body {
    modelcheck::table {a b} {{1 2} {3 4}}
} -result "| a | b |\n|---|---|\n| 1 | 2 |\n| 3 | 4 |"

cleanupTests
