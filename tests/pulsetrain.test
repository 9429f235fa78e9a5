# Pulse train writer tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools pulsetrain.tcl]

test options-unknown {an unknown option fails} -body {
    pulsetrain::options {-segments {1 1e-6} -carier 2e6}
} -returnCodes error -match glob -result {unknown option -carier*}

test options-odd {segments that are not pairs fail} -body {
    pulsetrain::options {-segments {1 1e-6 -1}}
} -returnCodes error -match glob -result {-segments must be pairs*}

test options-duration {a segment of no length fails} -body {
    pulsetrain::options {-segments {1 0}}
} -returnCodes error -match glob -result {segment '1 0'*}

test options-level {a level that is no number fails} -body {
    pulsetrain::options {-segments {high 1e-6}}
} -returnCodes error -match glob -result {segment 'high 1e-6'*}

test options-width {a pulse no longer than its two edges fails} -body {
    pulsetrain::options {-segments {1 1e-6} -width 2e-9 -edge 1e-9}
} -returnCodes error -match glob -result {-width must exceed*}

test boundaries {segment starts add up from the start} -body {
    set config [pulsetrain::options {-segments {1 2e-6 -1 3e-6} -start -1e-6}]
    lmap t [pulsetrain::boundaries $config] {format %.3g $t}
} -result {-1e-06 1e-06 4e-06}

# Inside a long segment the offset is the level times the deviation; the sign follows the
# level, and a level of 0.5 gives half the deviation.
test offset-levels {the offset follows each segment's level and sign} -body {
    set config [pulsetrain::options {-segments {1 40e-6 -1 40e-6 0.5 40e-6} -start 0}]
    lmap t {20e-6 60e-6 100e-6} {format %.0f [pulsetrain::offset $config $t]}
} -result {100000 -100000 50000}

test offset-hold {the first and last levels hold outside the segments} -body {
    set config [pulsetrain::options {-segments {1 40e-6 -1 40e-6} -start 0}]
    lmap t {-30e-6 120e-6} {format %.0f [pulsetrain::offset $config $t]}
} -result {100000 -100000}

# A level of 0 gives the carrier: 2 MHz has a crossing every 250 ns, and 10 us hold 40
test crossings-carrier {crossings of the bare carrier come every half period} -body {
    set config [pulsetrain::options {-segments {0 20e-6} -end 10e-6}]
    set times [pulsetrain::crossings $config]
    set spacing [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    list [llength $times] [format %.4g $spacing]
} -result {40 2.5e-07}

test crossings-offset {a level of 1 packs the crossings closer} -body {
    set config [pulsetrain::options {-segments {1 40e-6} -end 10e-6}]
    set times [pulsetrain::crossings $config]
    format %.4g [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
} -result 2.381e-07

test crossings-start {time 0 lies midway between two pulses} -body {
    set config [pulsetrain::options {-segments {0 20e-6} -end 2e-6}]
    format %.4g [lindex [pulsetrain::crossings $config] 0]
} -result 7.5e-08

test duty0 {the duty at time 0 is twice the frequency times the width} -body {
    set config [pulsetrain::options {-segments {0 20e-6 1 20e-6} -width 100e-9}]
    format %.4f [pulsetrain::duty0 $config]
} -result 0.4000

test points-width {each pulse is high for its width after each crossing} -body {
    set config [pulsetrain::options {-segments {0 20e-6} -end 1e-6 -width 100e-9 -edge 1e-9}]
    set points [pulsetrain::points $config]
    set crossing [lindex [pulsetrain::crossings $config] 0]
    list [format %.4g [expr {[lindex $points 8] - [lindex $points 4]}]] \
        [format %.4g [expr {[lindex $points 2] - $crossing}]] [lindex $points 5] [lindex $points 9]
} -result {1e-07 0 1 0}

test write-file {the written file holds the duty, the segment times and the source} -body {
    set path [makeFile {} pulsetrain_out.spice]
    set config [pulsetrain::options [list -segments {0 20e-6 1 2e-6} -end 3e-6 -out $path]]
    set count [pulsetrain::write $config]
    set text [viewFile pulsetrain_out.spice]
    list $count [regexp {\.param pulse_duty0 = 4\.0+e-01} $text] \
        [regexp {\.csparam segment_1 = 2\.0+e-05} $text] [regexp {Vpulse pulse 0 PWL\(} $text]
} -result {12 1 1 1}

test write-no-out {a write with no output file fails} -body {
    pulsetrain::write [pulsetrain::options {-segments {0 2e-6}}]
} -returnCodes error -result {no output file given (-out FILE)}

cleanupTests
