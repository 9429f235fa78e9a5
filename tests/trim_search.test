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
set ff_test_log [read_case trim_search_ff_hot_test.log]
set ff_corner_log [read_case trim_search_ff_hot_corner.log]

# Widths from a log
test widths-known {the widths of the nominal tt run at test, code 0 to 7} -body {
    trim_search::widths $log
} -result {132.547 119.365 108.755 100.013 92.66 86.5304 81.1838 76.5653}

test widths-missing {a code without its width fails} -body {
    trim_search::widths [regsub -line {^width_code5 = .*$} $log ""]
} -returnCodes error -result {no figure width_code5 in the log}

test widths-pins {a code that the pins read as another fails} -body {
    trim_search::widths [regsub -line {^pins_width_code6 = 6$} $log "pins_width_code6 = 2"]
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

# Width of the picked code at the corner
test corner-known {code 2 of ff_hot sample 1 at 1.98 V and 85 C} -body {
    trim_search::corner_width $ff_corner_log 2 96.9054
} -result 94.9822

test corner-other-sample {a repeat at test that differs from the test run fails} -body {
    trim_search::corner_width $ff_corner_log 2 96.8054
} -returnCodes error -match glob -result {code 2 gives 96.9054 ns at test in the corner run against 96.8054 ns in*}

test corner-other-code {a corner run of another code fails} -body {
    trim_search::corner_width $ff_corner_log 1 96.9054
} -returnCodes error -result {width_corner ran code 1, which the pins read as 2.0}

test corner-missing {a corner run without its repeat at test fails} -body {
    trim_search::corner_width [regsub -line {^width_check = .*$} $ff_corner_log ""] 2 96.9054
} -returnCodes error -result {no figure width_check in the log}

test corner-garbled {a garbled corner width fails} -body {
    trim_search::corner_width [regsub -line {^width_corner = .*$} $ff_corner_log "width_corner = 9x.98"] 2 96.9054
} -returnCodes error -result {figure width_corner is not a number: '9x.98'}

test corner-negative {a corner width of zero or less fails} -body {
    trim_search::corner_width [regsub -line {^width_corner = .*$} $ff_corner_log "width_corner = 0"] 2 96.9054
} -returnCodes error -result {width_corner gives a width of 0.0 ns}

# Pick at test against a pick at the corner. The corner widths are every code of the same
# sample at 1.98 V and 85 C, from the earlier trim search that picked at the corner.
test differ-pick {at ff_hot sample 1 the test pick is 010, the corner's own would be 001} -body {
    set corner_widths {114.7 103.88 94.9822 87.675 80.8433 75.8143 71.3577 67.4895}
    list [trim_search::pick [trim_search::widths $ff_test_log] 100.0] \
        [trim_search::pick $corner_widths 100.0]
} -result {2 1}

test differ-report {the error is that of the code picked at test, measured at the corner} -body {
    set test_widths [trim_search::widths $ff_test_log]
    set code [trim_search::pick $test_widths 100.0]
    set width [trim_search::corner_width $ff_corner_log $code [lindex $test_widths $code]]
    lrange [trim_search::report $test_widths $code $width 100.0] 0 3
} -result {{trim_code = 2} {pw_test_ns = 96.9054} {pw_trimmed_ns = 94.9822} {trim_err_pct = -5.0178}}

test report-known {the nominal tt run reports code 3 and every code's width at test} -body {
    set test_widths [trim_search::widths $log]
    trim_search::report $test_widths 3 100.013 100.0
} -result {{trim_code = 3} {pw_test_ns = 100.0130} {pw_trimmed_ns = 100.0130} {trim_err_pct = 0.0130}\
    {pw_code0_ns = 132.5470} {pw_code1_ns = 119.3650} {pw_code2_ns = 108.7550} {pw_code3_ns = 100.0130}\
    {pw_code4_ns = 92.6600} {pw_code5_ns = 86.5304} {pw_code6_ns = 81.1838} {pw_code7_ns = 76.5653}}

test report-sign {a corner width above the target reads positive, one below it negative} -body {
    list [lindex [trim_search::report {99.0 101.0} 0 104.0 100.0] 3] \
        [lindex [trim_search::report {99.0 101.0} 1 96.0 100.0] 3]
} -result {{trim_err_pct = 4.0000} {trim_err_pct = -4.0000}}

test report-no-code {a code with no width at test fails} -body {
    trim_search::report {99.0 101.0} 2 100.0 100.0
} -returnCodes error -result {code 2 has no width at test}

# Control lines
test control-test {every code runs at 1.8 V and 27 C, the temperature set after reset} -body {
    set lines [trim_search::test_control]
    list [llength [lsearch -all $lines "alterparam vdd = 1.8"]] \
        [llength [lsearch -all $lines "option temp = 27"]] \
        [expr {[lsearch $lines "option temp = 27"] == [lsearch $lines reset] + 1}]
} -result {8 8 1}

test control-corner {the picked code runs first at the corner, then at test} -body {
    set lines [trim_search::corner_control 5]
    set corner [lsearch $lines {*echo "width_corner = *"}]
    set check [lsearch $lines {*echo "width_check = *"}]
    set test [lsearch $lines "alterparam vdd = 1.8"]
    list [lindex $lines 1] [expr {$corner > 0 && $corner < $test}] [expr {$test < $check}]
} -result {{alterparam trim_code = 5} 1 1}

cleanupTests
