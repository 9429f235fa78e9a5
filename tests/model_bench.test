# Model bench tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model_bench.tcl]

set params [dict create vdd 1.8 pulse_ns 100.022 trigger_ns 24.3166 lim_delay_ns 17.84 \
    fc_khz 400.606 hyst_mv 14.909 thr_tau_us 75.1881]

# DATA rows of a pattern, edges 2 us after the bit boundaries
proc data_file {bits name} {
    set period [expr {1 / 120e3}]
    set level [string index $bits 0]
    set text "0.0 [expr {$level * 1.8}]\n"
    for {set index 1} {$index < [string length $bits]} {incr index} {
        set next [string index $bits $index]
        if {$next ne $level} {
            set t [expr {5e-6 + $index * $period + 2e-6}]
            append text "$t [expr {$level * 1.8}]\n[expr {$t + 2e-9}] [expr {$next * 1.8}]\n"
            set level $next
        }
    }
    append text "[expr {5e-6 + [string length $bits] * $period + 3e-6}] [expr {$level * 1.8}]\n"
    return [makeFile $text $name]
}

# Gain
test gain-known {36 mV per 100 kHz from demod at 1.9 and 2.1 MHz} -body {
    format %.3f [model_bench::gain_mv 1.116 1.044]
} -result 36.000

test gain-swapped {swapped tones give the gain's other sign} -body {
    format %.3f [model_bench::gain_mv 1.044 1.116]
} -result -36.000

test gain-halved {one pulse per IF period halves the gain} -body {
    format %.3f [model_bench::gain_mv [expr {1.8 * (1 - 1.9e6 * 100e-9)}] [expr {1.8 * (1 - 2.1e6 * 100e-9)}]]
} -result 18.000

test gain-garbled {a demod level that is not a number fails} -body {
    model_bench::gain_mv 1.116 {}
} -returnCodes error -result {demod level '' is not a number}

test error-over {a model gain twice the transistors' is +100 %} -body {
    format %.2f [model_bench::error_pct 36.0 18.0]
} -result 100.00

test error-under {the other order is -50 %} -body {
    format %.2f [model_bench::error_pct 18.0 36.0]
} -result -50.00

test error-small {a small error keeps its sign} -body {
    list [format %.3f [model_bench::error_pct 36.36 36.0]] [format %.3f [model_bench::error_pct 35.64 36.0]]
} -result {1.000 -1.000}

test error-zero {a transistor gain of zero fails} -body {
    model_bench::error_pct 36.0 0.0
} -returnCodes error -result {the transistor gain is zero}

test error-garbled {a gain that is not a number fails} -body {
    model_bench::error_pct nan 36.0
} -returnCodes error -result {gain 'nan' is not a number}

# Parameter file
test params-known {the file reads back as written, in the interface's order} -body {
    set path [file join [temporaryDirectory] model_params.txt]
    model_bench::write_params $path $params
    set back [modelrun::read_params $path]
    file delete $path
    list [dict keys $back] [dict get $back pulse_ns] [dict get $back thr_tau_us]
} -result {{vdd pulse_ns trigger_ns lim_delay_ns fc_khz hyst_mv thr_tau_us} 100.022 75.1881}

test params-missing {a missing parameter fails and writes nothing} -body {
    set path [file join [temporaryDirectory] model_params_missing.txt]
    set code [catch {model_bench::write_params $path [dict remove $params fc_khz]} message]
    list $code $message [file exists $path]
} -result {1 {parameter fc_khz is missing} 0}

test params-unknown {a parameter the model does not take fails} -body {
    model_bench::write_params [file join [temporaryDirectory] extra.txt] [dict merge $params {gain_mv 36}]
} -returnCodes error -result {parameter gain_mv is not one of the model's}

test params-negative {a parameter of zero or less fails} -body {
    model_bench::write_params [file join [temporaryDirectory] negative.txt] [dict merge $params {hyst_mv -1}]
} -returnCodes error -result {parameter hyst_mv is '-1', not a positive number}

test params-garbled {a parameter that is not a number fails} -body {
    model_bench::write_params [file join [temporaryDirectory] garbled.txt] [dict merge $params {pulse_ns 1e-7ns}]
} -returnCodes error -result {parameter pulse_ns is '1e-7ns', not a positive number}

# Bits received wrong
test failing-known {positions of the bits received wrong} -body {
    model_bench::failing_bits 1010111000 1000111010
} -result {2 8}

test failing-none {no bit received wrong} -body {
    model_bench::failing_bits 101 101
} -result {}

test failing-length {strings of different lengths fail} -body {
    model_bench::failing_bits 1010 101
} -returnCodes error -result {4 bits sent against 3 received}

test failing-garbled {bits other than 0 and 1 fail} -body {
    model_bench::failing_bits 1012 1010
} -returnCodes error -result {bits must be strings of 0 and 1}

test counter-known {the counter's output gives the bits and the errors} -body {
    set output "sent     101011100010\nreceived 101001100010\ntransitions 9 from the end of the lead\nbit_errors = 2\nlatency_us = 2.0\n"
    set result [model_bench::counter_result $output]
    list [dict get $result errors] [dict get $result wrong]
} -result {2 4}

test counter-no-received {output without the received bits fails} -body {
    model_bench::counter_result "sent     1010\nbit_errors = 0\n"
} -returnCodes error -result {the bit counter printed no received bits}

test counter-too-few {fewer errors than bits received wrong fails} -body {
    model_bench::counter_result "sent     1010\nreceived 0101\nbit_errors = 1\n"
} -returnCodes error -result {the bit counter gives 1 errors for 4 bits received wrong}

test counter-garbled {a garbled error count fails} -body {
    model_bench::counter_result "sent     1010\nreceived 1010\nbit_errors = two\n"
} -returnCodes error -match glob -result {*bit_errors*}

# The project's counter on DATA records
set stimulus [makeFile "* GFSK stimulus\n* pattern bits=101011100010 rate=120e3 lead=5e-6 deviation=100e3 fade=0 end=1.08e-04\n" stimulus.spice]

test count-clean {DATA that follows the pattern has no error} -body {
    set result [model_bench::count_bits $stimulus [data_file 101011100010 clean.txt] 1.8]
    list [dict get $result errors] [dict get $result wrong]
} -result {0 {}}

test count-wrong {DATA with bit 5 inverted counts it and its two extra transitions} -body {
    set result [model_bench::count_bits $stimulus [data_file 101010100010 wrong.txt] 1.8]
    list [dict get $result errors] [dict get $result wrong]
} -result {3 5}

test count-missing {a missing DATA file fails} -body {
    model_bench::count_bits $stimulus /nonexistent/data.txt 1.8
} -returnCodes error -match glob -result {the bit counter failed on /nonexistent/data.txt: *cannot be read}

# Trigger widths
test widths-known {two pulses of 20 and 30 ns after 0.4 us, one before} -body {
    set points {0 0 0.1e-6 0 0.101e-6 1.8 0.121e-6 1.8 0.122e-6 0 0.5e-6 0 0.501e-6 1.8 0.521e-6 1.8
        0.522e-6 0 0.7e-6 0 0.701e-6 1.8 0.731e-6 1.8 0.732e-6 0 1.0e-6 0}
    set widths {}
    foreach width [model_bench::high_widths $points 0.9 0.4e-6] {
        lappend widths [format %.1f [expr {$width * 1e9}]]
    }
    set widths
} -result {21.0 31.0}

test widths-straddle {a pulse that rises before the start is not counted} -body {
    set points {0 0 0.39e-6 0 0.391e-6 1.8 0.42e-6 1.8 0.421e-6 0 1e-6 0}
    model_bench::high_widths $points 0.9 0.4e-6
} -result {}

test widths-inverted {low pulses are not taken for triggers} -body {
    set points {0 1.8 0.5e-6 1.8 0.501e-6 0 0.521e-6 0 0.522e-6 1.8 1e-6 1.8}
    model_bench::high_widths $points 0.9 0.4e-6
} -result {}

test trigger-file {the mean width and count from a written waveform} -body {
    set path [makeFile "0 0\n0.5e-6 0\n0.501e-6 1.8\n0.521e-6 1.8\n0.522e-6 0\n0.7e-6 0\n0.701e-6 1.8\n0.731e-6 1.8\n0.732e-6 0\n1e-6 0\n" trig.txt]
    lassign [model_bench::trigger_ns $path 1.8] width count
    list [format %.2f $width] $count
} -result {26.00 2}

test trigger-none {a waveform without a trigger fails} -body {
    model_bench::trigger_ns [makeFile "0 0\n1e-6 0\n" flat.txt] 1.8
} -returnCodes error -match glob -result {no whole trigger from 0.4 us on in *flat.txt}

test trigger-missing {a missing waveform fails} -body {
    model_bench::trigger_ns /nonexistent/trigger.txt 1.8
} -returnCodes error -match glob -result {*cannot be read}

# Tone deck
test tone-window {demod is averaged over 15 whole periods at 1.9 MHz from 4 us} -body {
    set control [model_bench::tone_control 1.9e6 100e-9 1.8]
    regexp {demod_all avg v\(xdut.demod\) from=(\S+) to=(\S+)} [join $control \n] -> from to
    list [format %.4e $from] [format %.4e $to] [format %.4f [expr {($to - $from) * 1.9e6}]]
} -result {4.0000e-06 1.1895e-05 15.0000}

test tone-halves {at 2.1 MHz each half is eight whole periods} -body {
    set control [join [model_bench::tone_control 2.1e6 100e-9 1.8] \n]
    regexp {demod_first avg \S+ from=(\S+) to=(\S+)} $control -> first_from first_to
    regexp {demod_second avg \S+ from=(\S+) to=(\S+)} $control -> second_from second_to
    list [format %.4f [expr {($first_to - $first_from) * 2.1e6}]] \
        [format %.4f [expr {($second_to - $second_from) * 2.1e6}]] [expr {$first_to == $second_from}]
} -result {8.0000 8.0000 1}

test tone-params {the run sets the tone, the amplitude, the pulse estimate and half the supply} -body {
    set control [model_bench::tone_control 1.9e6 1.12e-07 1.62]
    list [lsearch -inline $control {alterparam fif*}] [lsearch -inline $control {alterparam amp*}] \
        [lsearch -inline $control {alterparam pulse_est*}] [regexp {lim_out\)=0.81 } [join $control \n]]
} -result {{alterparam fif = 1.9e6} {alterparam amp = 0.01} {alterparam pulse_est = 1.12e-07} 1}

cleanupTests
