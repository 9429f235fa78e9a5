# Trim search tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools trim_search.tcl]

proc read_case {name} {
    global root
    set channel [open [file join $root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}
set log [read_case trim_search_tt.log]

# Widths from a log
test widths-known {the widths of the nominal tt run, code 0 to 7} -body {
    trim_search::widths $log
} -result {132.547 119.365 108.755 100.013 92.66 86.5304 81.1838 76.5653}

test widths-missing {a code without its width fails} -body {
    trim_search::widths [regsub -line {^width_code5 = .*$} $log ""]
} -returnCodes error -result {no figure width_code5 in the log}

test widths-pins {a code that the pins read as another fails} -body {
    trim_search::widths [regsub -line {^pins_code6 = 6$} $log "pins_code6 = 2"]
} -returnCodes error -result {code 6 was read by the pins as 2.0}

test widths-garbled {a garbled width fails} -body {
    trim_search::widths [regsub -line {^width_code2 = .*$} $log "width_code2 = 108..7"]
} -returnCodes error -result {figure width_code2 is not a number: '108..7'}

test widths-negative {a width of zero or less fails} -body {
    trim_search::widths [regsub -line {^width_code7 = .*$} $log "width_code7 = -76.5"]
} -returnCodes error -result {code 7 gives a width of -76.5 ns}

test widths-empty {an empty log fails} -body {
    trim_search::widths ""
} -returnCodes error -result {no figure width_code0 in the log}

# Pick of the code
test pick-known {the nominal tt widths pick code 3} -body {
    trim_search::pick [trim_search::widths $log] 100.0
} -result 3

test pick-reversed {the same widths in the other order pick the same width} -body {
    trim_search::pick [lreverse [trim_search::widths $log]] 100.0
} -result 4

test pick-above {a width above the target wins when it is nearer} -body {
    list [trim_search::pick {108.0 102.0 94.0} 100.0] [trim_search::pick {94.0 102.0 108.0} 100.0]
} -result {1 1}

test pick-below {a width below the target wins when it is nearer} -body {
    list [trim_search::pick {103.0 99.0 91.0} 100.0] [trim_search::pick {91.0 99.0 103.0} 100.0]
} -result {1 1}

test pick-tie {of two equally near widths the lower code wins} -body {
    list [trim_search::pick {104.0 96.0} 100.0] [trim_search::pick {96.0 104.0} 100.0]
} -result {0 0}

test pick-all-above {widths that all lie above the target pick the shortest} -body {
    trim_search::pick {148.7 134.0 122.5 112.2 105.0 103.9 101.3 100.6} 100.0
} -result 7

test pick-empty {no widths fails} -body {
    trim_search::pick {} 100.0
} -returnCodes error -result {no widths to pick from}

test pick-garbled {a width that is not a number fails} -body {
    trim_search::pick {101.0 abc 99.5} 100.0
} -returnCodes error -result {width 'abc' of code 1 is not a number}

cleanupTests
