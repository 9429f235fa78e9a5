# Bit-error counter tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools biterrors.tcl]

set pattern [dict create bits 101011100010 rate 120e3 lead 5e-6]
set period [expr {1 / 120e3}]

# Build a DATA waveform from bits, delayed by a latency, with 2 ns edges, ending 3 us after the last bit
proc data_wave {bits latency {start 0.0}} {
    global period
    set points [list 0.0 $start]
    set level $start
    for {set index 0} {$index < [string length $bits]} {incr index} {
        set target [expr {[string index $bits $index] ? 1.8 : 0.0}]
        if {$target != $level} {
            set t [expr {5e-6 + $index * $period + $latency}]
            lappend points $t $level [expr {$t + 2e-9}] $target
            set level $target
        }
    }
    lappend points [expr {5e-6 + [string length $bits] * $period + 3e-6}] $level
    return $points
}

# Insert a pulse of the other level at a time where the waveform is flat
proc add_glitch {points start width} {
    set base [biterrors::value_at $points $start]
    set other [expr {1.8 - $base}]
    set result {}
    set done 0
    foreach {t value} $points {
        if {!$done && $t > $start} {
            lappend result $start $base [expr {$start + 1e-9}] $other \
                [expr {$start + $width}] $other [expr {$start + $width + 1e-9}] $base
            set done 1
        }
        lappend result $t $value
    }
    return $result
}

proc write_points {points name} {
    set text ""
    foreach {t value} $points {
        append text " $t $value\n"
    }
    return [makeFile $text $name]
}

proc microseconds {value} {
    format %.4f [expr {$value * 1e6}]
}

# Counting and sampling
test clean {a clean waveform at the right latency has no error, and DATA's rise into bit 0 is expected} -body {
    set result [biterrors::count $pattern [data_wave 101011100010 1.2e-6] 1.2e-6 0.9]
    list [dict get $result errors] [dict get $result received] [dict get $result transitions] \
        [dict get $result expected]
} -result {0 101011100010 8 8}

test clean-start-high {DATA already high when the lead ends expects only the pattern's seven} -body {
    set result [biterrors::count $pattern [data_wave 101011100010 1.2e-6 1.8] 1.2e-6 0.9]
    list [dict get $result errors] [dict get $result transitions] [dict get $result expected]
} -result {0 7 7}

test one-wrong {one flipped bit is one error, and its two edges are no extra transitions} -body {
    dict get [biterrors::count $pattern [data_wave 101011110010 1.2e-6] 1.2e-6 0.9] errors
} -result 1

test inverted {inverted data is wrong on every bit} -body {
    dict get [biterrors::count $pattern [data_wave 010100011101 1.2e-6] 1.2e-6 0.9] wrong
} -result 12

test chatter {a glitch between samples counts its two extra transitions} -body {
    set wave [add_glitch [data_wave 101011100010 1.2e-6] [expr {5e-6 + 5.2 * $period}] 50e-9]
    set result [biterrors::count $pattern $wave 1.2e-6 0.9]
    list [dict get $result wrong] [dict get $result transitions] [dict get $result errors]
} -result {0 10 2}

test chatter-after-lead {a glitch just after the lead, before the first sample, is counted} -body {
    set wave [add_glitch [data_wave 101011100010 1.2e-6 1.8] 5.5e-6 100e-9]
    dict get [biterrors::count $pattern $wave 1.2e-6 0.9] errors
} -result 2

test chatter-bit-zero {a glitch in the first half of bit 0 is counted} -body {
    set wave [add_glitch [data_wave 101011100010 1.2e-6] [expr {5e-6 + 0.3 * $period}] 100e-9]
    dict get [biterrors::count $pattern $wave 1.2e-6 0.9] errors
} -result 2

test chatter-after-last-sample {a glitch after the last sample is counted} -body {
    set wave [add_glitch [data_wave 101011100010 1.2e-6] [expr {5e-6 + 11.8 * $period}] 100e-9]
    dict get [biterrors::count $pattern $wave 1.2e-6 0.9] errors
} -result 2

test lead-settling {DATA settling inside the lead is not counted} -body {
    set wave [add_glitch [data_wave 101011100010 1.2e-6] 2e-6 100e-9]
    dict get [biterrors::count $pattern $wave 1.2e-6 0.9] errors
} -result 0

test late-edge {data a whole bit late is caught} -body {
    expr {[dict get [biterrors::count $pattern [data_wave 101011100010 [expr {1.2e-6 + $period}]] 1.2e-6 0.9] errors] > 0}
} -result 1

test threshold {the threshold decides the level} -body {
    dict get [biterrors::count $pattern [data_wave 101011100010 1.2e-6] 1.2e-6 2.0] received
} -result 000000000000

# Latency
test latency-known {the median latency is the delay plus half the 2 ns edge} -body {
    microseconds [dict get [biterrors::count $pattern [data_wave 101011100010 1.2e-6] 1.2e-6 0.9] latency]
} -result 1.2010

test latency-edges {every one of the pattern's seven transitions is timed} -body {
    llength [dict get [biterrors::count $pattern [data_wave 101011100010 0.9e-6] 1.2e-6 0.9] latencies]
} -result 7

test latency-half-bit-late {a half-bit late shift reads as 5.37 us} -body {
    microseconds [dict get [biterrors::count $pattern [data_wave 101011100010 [expr {1.2e-6 + $period / 2}]] 1.2e-6 0.9] latency]
} -result 5.3677

test latency-sampled-right {a 4.7 us latency passes the samples but is read as it is} -body {
    set result [biterrors::count $pattern [data_wave 101011100010 4.7e-6] 1.2e-6 0.9]
    list [dict get $result errors] [microseconds [dict get $result latency]]
} -result {0 4.7010}

test latency-half-bit-early {a half-bit early shift reads as -2.97 us} -body {
    microseconds [dict get [biterrors::count $pattern [data_wave 101011100010 [expr {1.2e-6 - $period / 2}]] 1.2e-6 0.9] latency]
} -result -2.9657

test latency-glitch {a glitch does not move the median latency} -body {
    set wave [add_glitch [data_wave 101011100010 1.2e-6] [expr {5e-6 + 2.5 * $period}] 50e-9]
    microseconds [dict get [biterrors::count $pattern $wave 1.2e-6 0.9] latency]
} -result 1.2010

test latency-stuck {DATA without an edge gives no latency} -body {
    dict get [biterrors::count $pattern {0.0 0.0 110e-6 0.0} 1.2e-6 0.9] latency
} -result {}

test median-odd {the median of unequal values in either order} -body {
    list [biterrors::median {3 1 2}] [biterrors::median {1 2 3}] [biterrors::median {2 3 1}]
} -result {2 2 2}

test median-even {the median of an even count is the mean of the middle two} -body {
    list [biterrors::median {4 1 3 2}] [biterrors::median {1 2 3 4}]
} -result {2.5 2.5}

# Inputs
test pattern-line {the pattern line of a stimulus file is read} -setup {
    set path [makeFile "* GFSK stimulus\n* pattern bits=1100 rate=120e3 lead=5e-6 deviation=100e3 fade=0 end=1e-4\n" stim.spice]
} -body {
    biterrors::pattern $path
} -result {bits 1100 rate 120e3 lead 5e-6}

test pattern-line-long {a pattern line of 5000 bits is read whole} -setup {
    set bits [string repeat 10 2500]
    set path [makeFile "* GFSK stimulus\n* pattern bits=$bits rate=120e3 lead=5e-6 deviation=100e3 fade=0 end=1e-4\n.csparam pattern_lead = 5e-6\n" long.spice]
} -body {
    set long [biterrors::pattern $path]
    list [string length [dict get $long bits]] [string range [dict get $long bits] end-3 end] [dict get $long rate]
} -result {5000 1010 120e3}

test no-pattern-line {a stimulus without its pattern line fails} -setup {
    set path [makeFile "* nothing here\n" empty.spice]
} -body {
    biterrors::pattern $path
} -returnCodes error -match glob -result {*has no pattern line}

test garbled-rate {a rate that is no number fails} -setup {
    set path [makeFile "* pattern bits=1100 rate=12x0e3 lead=5e-6\n" rate.spice]
} -body {
    biterrors::pattern $path
} -returnCodes error -match glob -result {*garbled pattern line}

test negative-rate {a negative rate fails} -setup {
    set path [makeFile "* pattern bits=1100 rate=-120e3 lead=5e-6\n" negative.spice]
} -body {
    biterrors::pattern $path
} -returnCodes error -match glob -result {*garbled pattern line}

test nan-lead {a lead of NaN fails} -setup {
    set path [makeFile "* pattern bits=1100 rate=120e3 lead=NaN\n" nan.spice]
} -body {
    biterrors::pattern $path
} -returnCodes error -match glob -result {*garbled pattern line}

test negative-lead {a negative lead fails} -setup {
    set path [makeFile "* pattern bits=1100 rate=120e3 lead=-5e-6\n" lead.spice]
} -body {
    biterrors::pattern $path
} -returnCodes error -match glob -result {*garbled pattern line}

test missing-stimulus {a missing stimulus file fails} -body {
    biterrors::pattern /nonexistent/stim.spice
} -returnCodes error -match glob -result {*cannot be read}

test missing-file {a missing waveform file fails} -body {
    biterrors::waveform /nonexistent/data.txt
} -returnCodes error -match glob -result {*cannot be read}

test garbled-line {a garbled waveform line fails} -setup {
    set path [makeFile " 0.0 0.0\n 1e-9 abc\n" garbled.txt]
} -body {
    biterrors::waveform $path
} -returnCodes error -match glob -result {*line 2 is not a time and a value*}

test nan-value {NaN in the waveform fails} -setup {
    set path [makeFile " 0.0 0.0\n 1e-9 nan\n 2e-9 1.8\n" nan.txt]
} -body {
    biterrors::waveform $path
} -returnCodes error -match glob -result {*line 2 is not a time and a value*}

test infinite-time {an infinite time fails} -setup {
    set path [makeFile " 0.0 0.0\n inf 1.8\n" inf.txt]
} -body {
    biterrors::waveform $path
} -returnCodes error -match glob -result {*line 2 is not a time and a value*}

test empty-waveform {a waveform file with one point fails} -setup {
    set path [makeFile " 0.0 0.0\n" one.txt]
} -body {
    biterrors::waveform $path
} -returnCodes error -match glob -result {*holds no waveform}

test short-waveform {a waveform that ends before the last sample fails} -body {
    biterrors::count $pattern {0.0 0.0 10e-6 1.8} 1.2e-6 0.9
} -returnCodes error -match glob -result {waveform ends at*}

test late-waveform {a waveform that starts after the lead fails} -body {
    biterrors::count $pattern [lrange [data_wave 101011100010 1.2e-6] 2 end] 1.2e-6 0.9
} -returnCodes error -match glob -result {waveform starts at*}

# Command
test command-known {the command prints the count and the latency of a clean waveform} -setup {
    set stimulus [makeFile "* pattern bits=101011100010 rate=120e3 lead=5e-6 deviation=100e3 fade=0 end=1.08e-4\n" cmd.spice]
    set data [write_points [data_wave 101011100010 1.2e-6] cmd.txt]
} -body {
    set output [exec [info nameofexecutable] [file join $root tools biterrors.tcl] \
        -stimulus $stimulus -data $data -latency 1.2e-6 -vdd 1.8]
    list [regexp -line {^bit_errors = 0$} $output] [regexp -line {^latency_us = 1.2010$} $output]
} -result {1 1}

test command-stuck {the command fails when DATA has no edge to time} -setup {
    set stimulus [makeFile "* pattern bits=101011100010 rate=120e3 lead=5e-6\n" stuck.spice]
    set data [write_points {0.0 0.0 110e-6 0.0} stuck.txt]
} -body {
    set code [catch {exec [info nameofexecutable] [file join $root tools biterrors.tcl] \
        -stimulus $stimulus -data $data -latency 1.2e-6 -vdd 1.8} message]
    list $code [string match {*no DATA edge*} $message]
} -result {1 1}

test command-no-transition {the command fails on a pattern without a transition} -setup {
    set stimulus [makeFile "* pattern bits=1111 rate=120e3 lead=5e-6\n" flat.spice]
    set data [write_points [data_wave 1111 1.2e-6] flat.txt]
} -body {
    set code [catch {exec [info nameofexecutable] [file join $root tools biterrors.tcl] \
        -stimulus $stimulus -data $data -latency 1.2e-6 -vdd 1.8} message]
    list $code [string match {*no transition to time*} $message]
} -result {1 1}

test command-missing-option {the command fails without -latency} -body {
    set code [catch {exec [info nameofexecutable] [file join $root tools biterrors.tcl] -stimulus x -data y -vdd 1.8} message]
    list $code [string match {*-latency is not given*} $message]
} -result {1 1}

test command-nan-vdd {the command fails on a supply of NaN} -body {
    set code [catch {exec [info nameofexecutable] [file join $root tools biterrors.tcl] -stimulus x -data y -latency 1.2e-6 -vdd nan} message]
    list $code [string match {*-vdd must be a number*} $message]
} -result {1 1}

# A window of bits, as for a packet after its preamble
set packet [dict create bits 101010101110001000 rate 120e3 lead 6e-6]

proc packet_wave {bits latency} {
    global period
    set points [list 0.0 0.0]
    set level 0.0
    for {set index 0} {$index < [string length $bits]} {incr index} {
        set target [expr {[string index $bits $index] ? 1.8 : 0.0}]
        if {$target != $level} {
            set t [expr {6e-6 + $index * $period + $latency}]
            lappend points $t $level [expr {$t + 2e-9}] $target
            set level $target
        }
    }
    lappend points [expr {6e-6 + [string length $bits] * $period + 3e-6}] $level
    return $points
}

test window-clean {bits 8 to 15 of a clean packet have no error and eight samples} -body {
    set result [biterrors::count $packet [packet_wave 101010101110001000 2.0e-6] 1.2e-6 0.9 8 15]
    list [dict get $result errors] [dict get $result received] [dict get $result expected] \
        [llength [dict get $result latencies]]
} -result {0 11100010 4 4}

test window-preamble-ignored {a wrong preamble bit before the window is not counted} -body {
    dict get [biterrors::count $packet [packet_wave 101000101110001000 2.0e-6] 1.2e-6 0.9 8 15] errors
} -result 0

test window-wrong-data {a wrong data bit inside the window is counted} -body {
    dict get [biterrors::count $packet [packet_wave 101010101110101000 2.0e-6] 1.2e-6 0.9 8 15] wrong
} -result 1

test window-chatter-inside {a glitch in the last judged bit is counted} -body {
    set wave [add_glitch [packet_wave 101010101110001000 2.0e-6] [expr {6e-6 + 15.2 * $period}] 50e-9]
    dict get [biterrors::count $packet $wave 1.2e-6 0.9 8 15] errors
} -result 2

test window-chatter-after {a glitch after the last judged bit and its latency is not counted} -body {
    set wave [add_glitch [packet_wave 101010101110001000 2.0e-6] [expr {6e-6 + 16.5 * $period}] 50e-9]
    list [dict get [biterrors::count $packet $wave 1.2e-6 0.9 8 15] errors] \
        [dict get [biterrors::count $packet $wave 1.2e-6 0.9] errors]
} -result {0 2}

test window-outside {a window beyond the pattern fails} -body {
    biterrors::count $packet [packet_wave 101010101110001000 2.0e-6] 1.2e-6 0.9 8 18
} -returnCodes error -match glob -result {bits 8 to 18 are not within*}

test window-reversed {a window whose first bit follows its last fails} -body {
    biterrors::count $packet [packet_wave 101010101110001000 2.0e-6] 1.2e-6 0.9 9 8
} -returnCodes error -match glob -result {bits 9 to 8 are not within*}

test command-window {the command judges bits 8 to 15 when asked} -setup {
    set stimulus [makeFile "* pattern bits=101010101110001000 rate=120e3 lead=6e-6 deviation=100e3 fade=0 end=1.57e-4\n" window.spice]
    set data [write_points [packet_wave 101000101110001000 2.0e-6] window.txt]
} -body {
    set output [exec [info nameofexecutable] [file join $root tools biterrors.tcl] \
        -stimulus $stimulus -data $data -latency 1.2e-6 -vdd 1.8 -first 8 -last 15]
    list [regexp -line {^bit_errors = 0$} $output] [regexp -line {^received 11100010$} $output]
} -result {1 1}

test command-bad-first {the command fails on a first bit that is no number} -body {
    set code [catch {exec [info nameofexecutable] [file join $root tools biterrors.tcl] -stimulus x -data y -latency 1.2e-6 -vdd 1.8 -first eight} message]
    list $code [string match {*-first must be a bit number*} $message]
} -result {1 1}

test command-negative-last {the command fails on a negative last bit} -body {
    set code [catch {exec [info nameofexecutable] [file join $root tools biterrors.tcl] -stimulus x -data y -latency 1.2e-6 -vdd 1.8 -last -2} message]
    list $code [string match {*-last must be a bit number*} $message]
} -result {1 1}

cleanupTests
