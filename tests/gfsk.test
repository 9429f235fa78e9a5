# GFSK stimulus tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools gfsk.tcl]
set scratch [makeDirectory gfsk_scratch]

# Read a PWL source back from the written file
proc read_source {path name} {
    set channel [open $path r]
    set points {}
    set inside 0
    while {[gets $channel line] >= 0} {
        if {[string match "$name *PWL(" $line]} {
            set inside 1
        } elseif {$inside && $line eq "+ )"} {
            break
        } elseif {$inside} {
            lappend points {*}[lrange $line 1 end]
        }
    }
    close $channel
    return $points
}

proc frequency_at {points t} {
    set step [expr {[lindex $points 2] - [lindex $points 0]}]
    set index [expr {int(round($t / $step))}]
    set before [lindex $points [expr {2 * ($index - 1) + 1}]]
    set after [lindex $points [expr {2 * ($index + 1) + 1}]]
    return [expr {($after - $before) / (2.0 * $step) / (2.0 * acos(-1))}]
}

test pulse-peak {BT 0.5 frequency pulse peaks at erf(1.3341)} -body {
    format %.4f [gfsk::pulse 0.0 8.333e-6 0.5]
} -result 0.9408

test pulse-neighbour {one bit away the pulse has fallen to 0.030} -body {
    format %.3f [gfsk::pulse 8.333e-6 8.333e-6 0.5]
} -result 0.030

# Expected deviation at each centre from the bit and its two neighbours
test bit-centres {frequency at every bit centre of the written file} -setup {
    set path [file join $scratch centres.spice]
    set config [gfsk::options [list -out $path -bits 101011100010]]
    gfsk::write $config
    set points [read_source $path Vphase]
} -body {
    set bits 101011100010
    set period [expr {1 / 120e3}]
    set centre [gfsk::pulse 0.0 $period 0.5]
    set side [gfsk::pulse $period $period 0.5]
    set misses {}
    for {set index 0} {$index < 12} {incr index} {
        set symbol [expr {[string index $bits $index] ? 1 : -1}]
        set left [expr {$index == 0 ? 0 : ([string index $bits $index-1] ? 1 : -1)}]
        set right [expr {$index == 11 ? $symbol : ([string index $bits $index+1] ? 1 : -1)}]
        set expected [expr {100e3 * ($symbol * $centre + ($left + $right) * $side)}]
        set measured [frequency_at $points [expr {5e-6 + ($index + 0.5) * $period}]]
        if {abs($measured - $expected) > 1e3} {
            lappend misses [list $index $expected $measured]
        }
    }
    set misses
} -result {}

test long-run {a long run of ones reaches the full deviation} -setup {
    set path [file join $scratch ones.spice]
    gfsk::write [gfsk::options [list -out $path -bits 0111111]]
} -body {
    set points [read_source $path Vphase]
    set value [frequency_at $points [expr {5e-6 + 4.5 / 120e3}]]
    expr {abs($value - 100e3) < 200}
} -result 1

test lead-in {the carrier is unmodulated well before the first bit} -setup {
    set path [file join $scratch lead.spice]
    gfsk::write [gfsk::options [list -out $path -lead 20e-6]]
} -body {
    set points [read_source $path Vphase]
    expr {abs([frequency_at $points 2e-6]) < 10}
} -result 1

test fade-depth {the fade falls to half amplitude half a fade period in} -body {
    set config [gfsk::options {-fade 1}]
    list [format %.3f [gfsk::envelope $config 0.0]] [format %.3f [gfsk::envelope $config [expr {0.5 / 36e3}]]] \
        [format %.3f [gfsk::envelope $config [expr {1.0 / 36e3}]]]
} -result {1.000 0.500 1.000}

test no-fade {without the fade the envelope is flat} -body {
    gfsk::envelope [gfsk::options {}] 1e-5
} -result 1.0

test envelope-written {the written envelope source follows the fade} -setup {
    set path [file join $scratch fade.spice]
    gfsk::write [gfsk::options [list -out $path -fade 1]]
} -body {
    set points [read_source $path Venvelope]
    set values {}
    foreach {t value} $points {
        lappend values $value
    }
    list [format %.2f [tcl::mathfunc::min {*}$values]] [format %.2f [tcl::mathfunc::max {*}$values]]
} -result {0.50 1.00}

test control-parameters {the stimulus carries the lead, bit time and length for the deck} -setup {
    set path [file join $scratch parameters.spice]
    gfsk::write [gfsk::options [list -out $path -bits 1010000000000101 -lead 4e-6 -rate 100e3]]
} -body {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    foreach name {pattern_lead pattern_bit pattern_count} {
        if {[regexp -line "^\\.csparam $name = (\\S+)\$" $text -> value]} {
            lappend values [format %.4g $value]
        } else {
            lappend values missing
        }
    }
    set values
} -result {4e-06 1e-05 16}

test garbled-pattern {a pattern with other characters fails} -body {
    gfsk::options {-bits 10x1}
} -returnCodes error -result {pattern '10x1' must be a string of 0 and 1}

test missing-value {an option without a value fails} -body {
    gfsk::options {-out}
} -returnCodes error -result {option -out has no value}

test unknown-option {an unknown option fails} -body {
    gfsk::options {-baud 1}
} -returnCodes error -match glob -result {unknown option -baud*}

test bad-number {a negative rate fails} -body {
    gfsk::options {-rate -5}
} -returnCodes error -result {-rate must be a positive number, not '-5'}

test no-output {writing without -out fails} -body {
    gfsk::write [gfsk::options {}]
} -returnCodes error -result {no output file given (-out FILE)}

test command-fails {the command exits 1 with a message on a garbled pattern} -body {
    set code [catch {exec [info nameofexecutable] [file join $root tools gfsk.tcl] -bits 1a0 -out [file join $scratch x.spice]} message]
    list $code [string match *must\ be\ a\ string* $message]
} -result {1 1}

# PRBS-9 and the fast sum
proc runs {bits} {
    set longest [dict create 0 0 1 0]
    foreach run [regexp -all -inline {0+|1+} $bits] {
        set bit [string index $run 0]
        dict set longest $bit [expr {max([dict get $longest $bit], [string length $run])}]
    }
    return $longest
}

test prbs-start {PRBS-9 starts with the all-ones state and then five zeros} -body {
    gfsk::prbs9 15
} -result 111111111000001

test prbs-sequence {PRBS-9 follows x^9 + x^5 + 1 with period 511, 256 ones and runs of 9 and 8} -body {
    set bits [gfsk::prbs9 1022]
    set wrong 0
    for {set index 9} {$index < 1022} {incr index} {
        if {[string index $bits $index] != ([string index $bits $index-9] ^ [string index $bits $index-5])} {
            incr wrong
        }
    }
    set period [string range $bits 0 510]
    list $wrong [expr {[string range $bits 511 end] eq $period}] \
        [regexp -all 1 $period] [runs $period]
} -result {0 1 256 {0 8 1 9}}

test prbs-option {-prbs sets the pattern and the written pattern line} -setup {
    set path [file join $scratch prbs.spice]
    gfsk::write [gfsk::options [list -out $path -prbs 20 -lead 1e-6 -tail 1e-6]]
} -body {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [regexp -line {^\* pattern bits=(\S+) } $text -> bits] $bits \
        [regexp -line {^\.csparam pattern_count = 20$} $text]
} -result {1 11111111100000111101 1}

test prbs-and-bits {-prbs with -bits fails} -body {
    gfsk::options {-bits 1010 -prbs 100}
} -returnCodes error -result {give either -bits or -prbs, not both}

test prbs-garbled {a -prbs that is not a whole number fails} -body {
    list [catch {gfsk::options {-prbs 2k}} message] $message [catch {gfsk::options {-prbs -4}}]
} -result {1 {-prbs must be a whole number of bits, not '2k'} 1}

# Largest difference between the tabulated deviation and the direct sum, every 7th half step
proc table_error {arguments} {
    set config [gfsk::options $arguments]
    set symbols [gfsk::symbols $config]
    set count [expr {2 * int(ceil([gfsk::duration $config] / [dict get $config step]))}]
    set values [gfsk::deviations $config $symbols $count]
    set worst 0.0
    for {set n 0} {$n <= $count} {incr n 7} {
        set direct [gfsk::deviation $config $symbols [gfsk::grid_time $n [dict get $config step]]]
        set worst [expr {max($worst, abs([lindex $values $n] - $direct))}]
    }
    list [expr {[llength $values] == $count + 1}] [expr {$worst < 1e-6}]
}

test repeat-found {at 120 kbps three bits span 2000 half steps of 12.5 ns} -body {
    list [gfsk::repeat [gfsk::options {}] 20] [lindex [gfsk::repeat [gfsk::options {-rate 117.3e3 -step 100e-9}] 20] 1]
} -result {{3 2000} 0}

test table-repeating {the tabulated deviation of a PRBS record equals the direct sum} -body {
    table_error {-prbs 30}
} -result {1 1}

test table-single {without a repeat every symbol's own table equals the direct sum} -body {
    table_error {-prbs 6 -rate 117.3e3 -step 100e-9}
} -result {1 1}

test time-digits {the time column gains digits beyond 1 ms} -body {
    lmap arguments {{} {-prbs 1000} {-prbs 2000}} {gfsk::time_digits [gfsk::options $arguments]}
} -result {6 7 8}

removeDirectory gfsk_scratch
cleanupTests
