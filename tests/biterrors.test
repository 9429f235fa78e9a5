# Bit-error counter tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools biterrors.tcl]

set pattern [dict create bits 101011100010 rate 120e3 lead 5e-6]
set period [expr {1 / 120e3}]

# Build a DATA waveform from bits, delayed by a latency, with 2 ns edges
proc data_wave {bits latency} {
    global period
    set points [list 0.0 0.0]
    set level 0.0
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

test clean {a clean waveform at the right latency has no error} -body {
    set result [biterrors::count $pattern [data_wave 101011100010 1.2e-6] 1.2e-6 0.9]
    list [dict get $result errors] [dict get $result received] [dict get $result transitions]
} -result {0 101011100010 7}

test one-wrong {one flipped bit is one error} -body {
    dict get [biterrors::count $pattern [data_wave 101011110010 1.2e-6] 1.2e-6 0.9] errors
} -result 1

test inverted {inverted data is wrong on every bit} -body {
    dict get [biterrors::count $pattern [data_wave 010100011101 1.2e-6] 1.2e-6 0.9] wrong
} -result 12

test chatter {a glitch between samples counts its two extra transitions} -body {
    set wave [add_glitch [data_wave 101011100010 1.2e-6] [expr {5e-6 + 5.2 * $period}] 50e-9]
    set result [biterrors::count $pattern $wave 1.2e-6 0.9]
    list [dict get $result wrong] [dict get $result transitions] [dict get $result errors]
} -result {0 9 2}

test late-edge {data a whole bit late is caught} -body {
    expr {[dict get [biterrors::count $pattern [data_wave 101011100010 [expr {1.2e-6 + $period}]] 1.2e-6 0.9] errors] > 0}
} -result 1

test threshold {the threshold decides the level} -body {
    dict get [biterrors::count $pattern [data_wave 101011100010 1.2e-6] 1.2e-6 2.0] received
} -result 000000000000

test pattern-line {the pattern line of a stimulus file is read} -setup {
    set path [makeFile "* GFSK stimulus\n* pattern bits=1100 rate=120e3 lead=5e-6 deviation=100e3 fade=0 end=1e-4\n" stim.spice]
} -body {
    biterrors::pattern $path
} -result {bits 1100 rate 120e3 lead 5e-6}

test no-pattern-line {a stimulus without its pattern line fails} -setup {
    set path [makeFile "* nothing here\n" empty.spice]
} -body {
    biterrors::pattern $path
} -returnCodes error -match glob -result {*has no pattern line}

test missing-file {a missing waveform file fails} -body {
    biterrors::waveform /nonexistent/data.txt
} -returnCodes error -match glob -result {*cannot be read}

test garbled-line {a garbled waveform line fails} -setup {
    set path [makeFile " 0.0 0.0\n 1e-9 abc\n" garbled.txt]
} -body {
    biterrors::waveform $path
} -returnCodes error -match glob -result {*line 2 is not a time and a value*}

test short-waveform {a waveform that ends before the last sample fails} -body {
    biterrors::count $pattern {0.0 0.0 10e-6 1.8} 1.2e-6 0.9
} -returnCodes error -match glob -result {waveform ends at*}

test command-missing-option {the command fails without -latency} -body {
    set code [catch {exec [info nameofexecutable] [file join $root tools biterrors.tcl] -stimulus x -data y -vdd 1.8} message]
    list $code [string match {*-latency is not given*} $message]
} -result {1 1}

cleanupTests
