# Shorted-device filter tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools dropshorted.tcl]
set core [file join $root tests cases dropshorted_core.spice]
set tool [file join $root tools dropshorted.tcl]

proc names {cards} {
    set result {}
    foreach card $cards {
        set first [lindex [regexp -all -inline {\S+} $card] 0]
        if {[string match {[XC]*} $first]} {
            lappend result $first
        }
    }
    return $result
}

proc garbled {text} {
    set path [makeFile $text garbled.spice]
    set code [catch {dropshorted::reduce [netlist::cards $path]} message]
    return [list $code $message]
}

# Known answer
test known-devices {the shorted dummies, pnp, resistor, pfet and capacitor go and nothing else} -body {
    lassign [dropshorted::reduce [netlist::cards $core]] kept devices dropped
    list [names $kept] $devices $dropped
} -result {{X1 X2 X4 X6 C0 C2} 11 5}

test known-text {kept cards are unchanged and keep their order} -body {
    lassign [dropshorted::reduce [netlist::cards $core]] kept
    join [lrange $kept 0 4] \n
} -result {* test core, extracted
.subckt core VDD VSS IN OUT
* shorted nfet dummy
* diode-connected nfet
X1 OUT OUT VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2}

test nets-parameters {nets stop before the model and its parameters} -body {
    dropshorted::nets {X9 a b c d sky130_fd_pr__nfet_01v8 ad=1 w=2 l=1}
} -result {a b c d}

test nets-bare {a device with no parameters ends with its model} -body {
    dropshorted::nets {X9 a b c sky130_fd_pr__pnp_05v5_W3p40L3p40}
} -result {a b c}

# Command line
test command-writes {the command writes the reduced netlist and reports the counts} -body {
    set target [file join [temporaryDirectory] reduced.spice]
    set report [exec [info nameofexecutable] $tool $core $target]
    set channel [open $target]
    set text [read $channel]
    close $channel
    list $report [lindex [split $text \n] 1] [regexp -line {^X0 } $text] [regexp -line {^X1 } $text]
} -cleanup {
    file delete $target
} -match glob -result {{dropshorted: 5 of 11 devices dropped, written to *reduced.spice} {* 5 of 11 devices dropped, each with every terminal on one net} 0 1}

test command-missing {a missing netlist fails and writes nothing} -body {
    set target [file join [temporaryDirectory] missing.spice]
    set code [catch {exec [info nameofexecutable] $tool [file join [temporaryDirectory] none.spice] $target} message]
    list $code [string match {*cannot be read*} $message] [file exists $target]
} -result {1 1 0}

# Garbled netlists
test garbled-no-subckt {a netlist with no subcircuit fails} -body {
    garbled "* nothing\nX0 a a a a sky130_fd_pr__nfet_01v8 w=1 l=1\n"
} -result {1 {netlist holds 0 subcircuits, not one}}

test garbled-no-ends {a subcircuit with no .ends fails} -body {
    garbled ".subckt core a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1\n"
} -result {1 {subcircuit has no .ends}}

test garbled-one-net {a device card with one net fails} -body {
    lindex [garbled ".subckt core a b\nX0 a sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"] 0
} -result 1

test garbled-kind {an element kind the filter does not know fails} -body {
    lindex [garbled ".subckt core a b\nL1 a a 1n\n.ends\n"] 1
} -match glob -result {device L1 is of a kind that is not handled*}

test garbled-all-shorted {a netlist whose devices are all shorted fails} -body {
    garbled ".subckt core a b\nX0 a a a a sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
} -result {1 {every one of the 1 devices is shorted}}

cleanupTests
