# SYNC and SDATA checker tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools syncdata.tcl]

set bits 101010101110001000
set pattern [dict create bits $bits rate 120e3 lead 6e-6]
set period [expr {1 / 120e3}]

# Build SYNC, DCLK and SDATA as the logic gives them: DCLK rises at each bit centre from bit
# first_clock on, delayed by the chain's latency, and falls half a bit later. SDATA takes the
# value sampled at each bit centre 10 ns after the next bit boundary, from the first bit on,
# so that the first rising edge after SYNC hands over the bit before it. Each edge is 2 ns long.
proc logic_waves {sent latency first_clock {end_bit 17}} {
    global period
    set sync_time [expr {6e-6 + ($first_clock - 0.2) * $period + $latency}]
    set sync [list 0.0 0.0 $sync_time 0.0 [expr {$sync_time + 2e-9}] 1.8 160e-6 1.8]
    set dclk [list 0.0 0.0]
    set sdata [list 0.0 0.0]
    set level 0.0
    for {set index 0} {$index <= $end_bit} {incr index} {
        set rise [expr {6e-6 + ($index + 0.5) * $period + $latency}]
        set fall [expr {$rise + $period / 2}]
        if {$index >= $first_clock} {
            lappend dclk $rise 0.0 [expr {$rise + 2e-9}] 1.8 $fall 1.8 [expr {$fall + 2e-9}] 0.0
        }
        set value [expr {[string index $sent $index] ? 1.8 : 0.0}]
        set change [expr {$fall + 10e-9}]
        lappend sdata $change $level [expr {$change + 2e-9}] $value
        set level $value
    }
    lappend dclk 160e-6 0.0
    lappend sdata 160e-6 $level
    return [list $sync $dclk $sdata]
}

proc check {waves {first 8} {last 15}} {
    global pattern
    syncdata::check $pattern {*}$waves 1.2e-6 0.9 $first $last
}

proc write_points {points name} {
    set text ""
    foreach {t value} $points {
        append text " $t $value\n"
    }
    return [makeFile $text $name]
}

# Known answers
test clean {every data bit handed over once and right, from a clock that starts in the preamble} -body {
    set result [check [logic_waves $bits 2.0e-6 4]]
    list [dict get $result errors] [dict get $result received] [dict get $result drops]
} -result {0 11100010 0}

test sync-time {sync_us is SYNC's rise after the IF start} -body {
    format %.3f [dict get [check [logic_waves $bits 2.0e-6 4]] sync_us]
} -result 33.668

test latency-within-half-bit {a chain latency 3 us longer than the given one still maps each bit} -body {
    dict get [check [logic_waves $bits 4.2e-6 4]] errors
} -result 0

test one-wrong {one data bit handed over wrong is one error} -body {
    dict get [check [logic_waves 101010101110101000 2.0e-6 4]] errors
} -result 1

test preamble-wrong {a preamble bit handed over wrong after SYNC is counted too} -body {
    dict get [check [logic_waves 101000101110001000 2.0e-6 4]] errors
} -result 1

test one-bit-early {SDATA a bit early (the sample of the same edge) is wrong where bits change} -body {
    set waves [logic_waves $bits 2.0e-6 4]
    set result [check [list [lindex $waves 0] [lindex $waves 1] [lindex [logic_waves 010101011100010000 2.0e-6 4] 2]]]
    expr {[dict get $result errors] >= 4}
} -result 1

test missing-clock {a DCLK that stops before the last data bit misses it} -body {
    set result [check [logic_waves $bits 2.0e-6 4 15]]
    list [dict get $result errors] [dict get $result received]
} -result {1 1110001-}

test late-sync {SYNC after the first data bits misses them} -body {
    set result [check [logic_waves $bits 2.0e-6 11]]
    list [dict get $result errors] [dict get $result received]
} -result {2 --100010}

test swapped-edge {SDATA read at DCLK's falling edge hands over the wrong bit} -body {
    set waves [logic_waves $bits 2.0e-6 4]
    set inverted {}
    foreach {t value} [lindex $waves 1] {
        lappend inverted $t [expr {1.8 - $value}]
    }
    expr {[dict get [check [list [lindex $waves 0] $inverted [lindex $waves 2]]] errors] > 0}
} -result 1

test twice {a bit handed over twice is an error} -body {
    lassign [logic_waves $bits 2.0e-6 4] sync dclk sdata
    set rise [expr {6e-6 + 13.2 * $period + 2.0e-6}]
    set extra {}
    set done 0
    foreach {t value} $dclk {
        if {!$done && $t > $rise} {
            lappend extra $rise 0.0 [expr {$rise + 2e-9}] 1.8 [expr {$rise + 50e-9}] 1.8 [expr {$rise + 52e-9}] 0.0
            set done 1
        }
        lappend extra $t $value
    }
    dict get [check [list $sync $extra $sdata]] errors
} -result 1

test never-synced {no SYNC: every data bit missing and sync_us the run's length after the IF start} -body {
    lassign [logic_waves $bits 2.0e-6 4] sync dclk sdata
    set result [check [list {0.0 0.0 160e-6 0.0} $dclk $sdata]]
    list [dict get $result synced] [dict get $result errors] [format %.1f [dict get $result sync_us]]
} -result {0 8 154.0}

test drop {SYNC falling once after it rose is counted} -body {
    lassign [logic_waves $bits 2.0e-6 4] sync dclk sdata
    set dropped [list 0.0 0.0 40e-6 0.0 40.002e-6 1.8 100e-6 1.8 100.002e-6 0.0 101e-6 0.0 101.002e-6 1.8 160e-6 1.8]
    dict get [check [list $dropped $dclk $sdata]] drops
} -result 1

test window-outside {a window beyond the pattern fails} -body {
    check [logic_waves $bits 2.0e-6 4] 8 18
} -returnCodes error -match glob -result {bits 8 to 18 are not within*}

# Command
test command-known {the command prints the figures of a clean run} -setup {
    set stimulus [makeFile "* pattern bits=$bits rate=120e3 lead=6e-6 deviation=100e3 fade=0 end=1.57e-4\n" stim.spice]
    lassign [logic_waves $bits 2.0e-6 4] sync dclk sdata
    set files [list [write_points $sync sync.txt] [write_points $dclk dclk.txt] [write_points $sdata sdata.txt]]
} -body {
    set output [exec [info nameofexecutable] [file join $root tools syncdata.tcl] -stimulus $stimulus \
        -sync [lindex $files 0] -dclk [lindex $files 1] -sdata [lindex $files 2] \
        -latency 1.2e-6 -vdd 1.8 -first 8 -last 15]
    list [regexp -line {^sdata_errors = 0$} $output] [regexp -line {^sync_us = 33.668$} $output] \
        [regexp -line {^sync_drops = 0$} $output]
} -result {1 1 1}

test command-missing-file {the command fails on a missing waveform} -setup {
    set stimulus [makeFile "* pattern bits=$bits rate=120e3 lead=6e-6\n" stim2.spice]
} -body {
    set code [catch {exec [info nameofexecutable] [file join $root tools syncdata.tcl] -stimulus $stimulus \
        -sync /nonexistent/sync.txt -dclk /nonexistent/dclk.txt -sdata /nonexistent/sdata.txt \
        -latency 1.2e-6 -vdd 1.8 -first 8 -last 15} message]
    list $code [string match {*cannot be read*} $message]
} -result {1 1}

test command-garbled {the command fails on a garbled waveform line} -setup {
    set stimulus [makeFile "* pattern bits=$bits rate=120e3 lead=6e-6\n" stim3.spice]
    set bad [makeFile " 0.0 0.0\n 1e-6 high\n" bad.txt]
} -body {
    set code [catch {exec [info nameofexecutable] [file join $root tools syncdata.tcl] -stimulus $stimulus \
        -sync $bad -dclk $bad -sdata $bad -latency 1.2e-6 -vdd 1.8 -first 8 -last 15} message]
    list $code [string match {*not a time and a value*} $message]
} -result {1 1}

test command-missing-option {the command fails without -last} -body {
    set code [catch {exec [info nameofexecutable] [file join $root tools syncdata.tcl] -stimulus x \
        -sync a -dclk b -sdata c -latency 1.2e-6 -vdd 1.8 -first 8} message]
    list $code [string match {*-last is not given*} $message]
} -result {1 1}

cleanupTests
