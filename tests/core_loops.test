# Extracted core loop bench tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools core_loops.tcl]
set flat [file join $root tests cases core_loops_flat.spice]
set tool [file join $root tools core_loops.tcl]

proc split_loop {which} {
    global flat
    set out [file join [tcltest::temporaryDirectory] split_$which.spice]
    set lists [core_loops::write_split $flat [dict get $core_loops::loops $which] $out]
    set channel [open $out]
    set text [read $channel]
    close $channel
    file delete $out
    return [list [lindex [split $text \n] 1] {*}$lists]
}

# Splits of the flat core
test split-vth {the threshold loop moves the source gates off bg and makes bg a port} -body {
    split_loop vth
} -result {{.subckt oneshot_core_bgsplit VDD VSS TRIG TRIM2 TRIM1 TRIM0 PULSE_B IB_LIM IB_DBL IB_LPF IB_SLC BG_GATE bg} {X3 X4} {X1 X2 X5 Cw1}}

test split-ref {the reference loop keeps the diode whole and moves the other gates off pb} -body {
    split_loop ref
} -result {{.subckt oneshot_core_pbsplit VDD VSS TRIG TRIM2 TRIM1 TRIM0 PULSE_B IB_LIM IB_DBL IB_LPF IB_SLC PB_GATE pb} {X7 X9} {X6 X8 Cw2}}

test split-no-core {a netlist without the core fails} -setup {
    set path [makeFile ".subckt doubler VDD VSS IN TRIG IB\n.ends\n" no_core.spice]
} -body {
    core_loops::write_split $path [dict get $core_loops::loops vth] [file join [temporaryDirectory] none.spice]
} -returnCodes error -result {no subcircuit oneshot_core in the netlist}

test split-no-net {a core without the loop's net fails} -setup {
    set path [makeFile ".subckt oneshot_core VDD VSS\nXM1 VDD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n" bare_core.spice]
} -body {
    core_loops::write_split $path [dict get $core_loops::loops ref] [file join [temporaryDirectory] none.spice]
} -returnCodes error -result {subcircuit oneshot_core has no net pb}

# Command
test command-usage {the command fails without a loop} -body {
    set code [catch {exec [info nameofexecutable] $tool} message]
    list $code [string match {*usage: core_loops.tcl -loop vth|ref*} $message]
} -result {1 1}

test command-unknown {the command fails on an unknown loop} -body {
    set code [catch {exec [info nameofexecutable] $tool -loop lpf} message]
    list $code [string match {*unknown loop 'lpf'*} $message]
} -result {1 1}

test command-outside {the command fails outside signoff} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    set code [catch {exec [info nameofexecutable] $tool -loop vth} message]
    list $code [string match {*SIGNOFF_DIR is not set*} $message]
} -cleanup {
    array set ::env $saved
} -result {1 1}

cleanupTests
