# Noise share tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools noiseshare.tcl]
set point [file join $root tests cases noiseshare_point.txt]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write the known point with one line replaced or dropped
proc variant {pattern replacement name} {
    global point
    set lines {}
    foreach line [split [string trimright [read_text $point]] \n] {
        if {[string match $pattern $line]} {
            if {$replacement ne ""} {
                lappend lines $replacement
            }
        } else {
            lappend lines $line
        }
    }
    return [makeFile [join $lines \n] $name]
}

proc rounded {result} {
    list [format %.2f [dict get $result source_pct]] [format %.2f [dict get $result poly_pct]] \
        [format %.2f [dict get $result mos_pct]] [format %.3f [dict get $result sum_err_pct]]
}

# Known answer: 3, 4 and 12 over a total of 13
test shares {each kind's share of the output noise power, parts not counted twice} -body {
    rounded [noiseshare::shares [noiseshare::read_values $point] rif]
} -result {5.33 9.47 85.21 0.000}

test poly-count {both pieces of each poly resistor are counted as entries} -body {
    dict get [noiseshare::shares [noiseshare::read_values $point] rif] poly_count
} -result 2

test kinds {totals and parts are told apart} -body {
    list [noiseshare::kind onoise.m.x1.xm2.msky130_fd_pr__pfet_01v8_lvt rif] \
        [noiseshare::kind onoise.m.x1.xm2.msky130_fd_pr__pfet_01v8_lvt.id rif] \
        [noiseshare::kind onoise_r.x1.xr2.x0.rbody rif] \
        [noiseshare::kind onoise_r.x1.xr2.x0.rbody_thermal rif] \
        [noiseshare::kind onoise_rif rif] [noiseshare::kind onoise_rif_thermal rif] \
        [noiseshare::kind inoise_spectrum rif]
} -result {mos part poly part source part other}

# Inputs that must fail
test missing-file {a missing file fails} -body {
    noiseshare::read_values [file join [temporaryDirectory] no_such_file.txt]
} -returnCodes error -match glob -result {*cannot be read}

test garbled-line {a line without a number fails} -body {
    noiseshare::read_values [variant {onoise_rif =*} {onoise_rif = three} garbled.txt]
} -returnCodes error -match glob -result {*line 13 is not a name and a number*}

test no-total {a point without its total fails} -body {
    noiseshare::shares [noiseshare::read_values [variant {onoise_spectrum*} {} no_total.txt]] rif
} -returnCodes error -match glob -result {no output noise total*}

test no-source {a point without the source resistor fails} -body {
    set path [variant {onoise_rif *} {} no_source.txt]
    noiseshare::shares [noiseshare::read_values $path] rif
} -returnCodes error -match glob -result {no contribution of the source resistor*}

test other-source {a source resistor named otherwise is an unknown entry} -body {
    noiseshare::shares [noiseshare::read_values $point] rsource
} -returnCodes error -match glob -result {output noise entry onoise_rif is of no known kind}

test unknown-kind {an output noise entry of an unknown kind fails} -body {
    set path [variant {onoise_rif_1overf*} {onoise.q.xa.xq1 = 1.0} unknown.txt]
    noiseshare::shares [noiseshare::read_values $path] rif
} -returnCodes error -match glob -result {*of no known kind}

test short-sum {contributions that miss a device fail} -body {
    set path [variant {onoise.m.xa.x1.xm1.msky130_fd_pr__nfet_01v8 =*} {} short.txt]
    noiseshare::shares [noiseshare::read_values $path] rif
} -returnCodes error -match glob -result {contributions add up to 14.79 % of the total*}

cleanupTests
