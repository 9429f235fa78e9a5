# Net splitter tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools gatesplit.tcl]
set mirror [file join $root tests cases gatesplit_mirror.spice]
set tool [file join $root tools gatesplit.tcl]

proc split_mirror {{net PB} {diodes move}} {
    global mirror
    gatesplit::derive [netlist::cards $mirror] mirror $net PB_GATE mirror_split $diodes
}

proc card {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return {}
}

# Known answer
test known-text {the split copy of the test mirror, card by card} -body {
    lindex [split_mirror] 0
} -result {* mirror_split: mirror with its MOS gates on PB moved to port PB_GATE
.subckt mirror_split VDD VSS PB OUT IN PB_GATE params: unit=1
* PB as drain and gate of the diode
XMP1 PB PB_GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' m=1
XMP2 OUT PB_GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1
XMP3 N1 PB_GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1
* gate on the continuation line
MN1 PB IN VSS VSS nmos L=1 W=2
MN2 OUT PB_GATE N1 VSS nmos L=1 W=2
XMN3 N1 IN PB VSS sky130_fd_pr__nfet_01v8 L=1 W=2
XR1 PB VSS VSS sky130_fd_pr__res_high_po_0p35 L=10
XAMP OUT PB IN VDD amp
C1 PB VSS 10f
.ends
}

test moved {only MOS gates move: drains, sources, a resistor and a subcircuit pin stay} -body {
    lrange [split_mirror] 1 2
} -result {{XMP1 XMP2 XMP3 MN2} {MN1 XMN3 XR1 XAMP C1}}

test diode-moved {the diode's drain stays on PB while its gate moves} -body {
    card [lindex [split_mirror] 0] XMP1
} -result {XMP1 PB PB_GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' m=1}

test diode-kept {with diodes kept, the diode stays whole and the other gates still move} -body {
    set result [split_mirror PB keep]
    list [lrange $result 1 2] [card [lindex $result 0] XMP1]
} -result {{{XMP2 XMP3 MN2} {XMP1 MN1 XMN3 XR1 XAMP C1}} {XMP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' m=1}}

test continuation {a gate on a continuation line moves, with a comment between} -body {
    card [lindex [split_mirror] 0] XMP3
} -result {XMP3 N1 PB_GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1}

test net-case {a net name in another case finds the same gates} -body {
    lindex [split_mirror pb] 1
} -result {XMP1 XMP2 XMP3 MN2}

test other-subckt {the other subcircuit's card on PB is neither copied nor changed} -body {
    string match *XMO* [lindex [split_mirror] 0]
} -result 0

test no-params {the port is appended to a header without parameters} -setup {
    set path [makeFile ".subckt cell A B\nXM1 A B 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\n" plain.spice]
} -body {
    lindex [split [lindex [gatesplit::derive [netlist::cards $path] cell B B_GATE cell_split] 0] \n] 1
} -result {.subckt cell_split A B B_GATE}

test expose-internal {an inner net of a flat cell becomes a port after the new one} -setup {
    set path [makeFile ".subckt cell A B\nXM1 n A 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1\nXM2 B n 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1\nC1 n 0 1f\n.ends\n" flat.spice]
} -body {
    set result [gatesplit::derive [netlist::cards $path] cell n N_GATE cell_split move yes]
    list [lrange [split [lindex $result 0] \n] 0 3] [lrange $result 1 2]
} -result {{{* cell_split: cell with its MOS gates on n moved to port N_GATE, n made a port} {.subckt cell_split A B N_GATE n} {XM1 n A 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1} {XM2 B N_GATE 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1}} {XM2 {XM1 C1}}}

# Inputs that must fail
test missing-file {a missing netlist fails} -body {
    netlist::cards /nonexistent/cell.spice
} -returnCodes error -match glob -result {*cannot be read}

test missing-subckt {a subcircuit that is not in the netlist fails} -body {
    gatesplit::derive [netlist::cards $mirror] nosuch PB PB_GATE nosuch_split
} -returnCodes error -result {no subcircuit nosuch in the netlist}

test missing-net {a net that is not in the subcircuit fails} -body {
    split_mirror NOSUCH
} -returnCodes error -result {subcircuit mirror has no net NOSUCH}

test net-without-gate {a net with no MOS gate on it fails} -body {
    split_mirror N1
} -returnCodes error -result {subcircuit mirror has no MOS gate on net N1}

test port-clash {a new port that is already a net fails} -body {
    gatesplit::derive [netlist::cards $mirror] mirror PB OUT mirror_split
} -returnCodes error -result {port OUT is already a net of subcircuit mirror}

test no-ends {a subcircuit without .ends fails} -setup {
    set path [makeFile ".subckt cell A B\nXM1 A B 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1\n" open.spice]
} -body {
    gatesplit::derive [netlist::cards $path] cell B B_GATE cell_split
} -returnCodes error -result {subcircuit cell has no .ends}

test leading-continuation {a netlist that starts with a continuation line fails} -setup {
    set path [makeFile "+ W=1\n.subckt cell A B\n.ends\n" lead.spice]
} -body {
    netlist::cards $path
} -returnCodes error -match glob -result {*starts with a continuation line}

test bad-diodes {a diode choice other than move or keep fails} -body {
    split_mirror PB stay
} -returnCodes error -result {diodes must be move or keep, not 'stay'}

test expose-port {a net that is already a port cannot be exposed again} -body {
    gatesplit::derive [netlist::cards $mirror] mirror PB PB_GATE mirror_split keep yes
} -returnCodes error -result {net PB is already a port of subcircuit mirror}

test bad-expose {an expose choice other than yes or no fails} -body {
    gatesplit::derive [netlist::cards $mirror] mirror PB PB_GATE mirror_split keep 1
} -returnCodes error -result {expose must be yes or no, not '1'}

# Command
test command-known {the command writes the copy and reports what moved} -setup {
    set out [file join [temporaryDirectory] mirror_split.spice]
    file delete $out
} -body {
    set output [exec [info nameofexecutable] $tool -netlist $mirror -subckt mirror -net PB \
        -port PB_GATE -name mirror_split -diodes keep -out $out]
    set channel [open $out]
    set text [read $channel]
    close $channel
    list [regexp -line {^gatesplit: 3 gates moved from PB to PB_GATE: XMP2 XMP3 MN2$} $output] \
        [expr {$text eq [lindex [split_mirror PB keep] 0]}]
} -cleanup {
    file delete $out
} -result {1 1}

test command-missing-subckt {the command fails on a missing subcircuit and writes nothing} -setup {
    set out [file join [temporaryDirectory] nosuch_split.spice]
    file delete $out
} -body {
    set code [catch {exec [info nameofexecutable] $tool -netlist $mirror -subckt nosuch -net PB \
        -port PB_GATE -name nosuch_split -out $out} message]
    list $code [string match {*no subcircuit nosuch*} $message] [file exists $out]
} -result {1 1 0}

test command-same-name {the command refuses a copy named as its source} -body {
    set code [catch {exec [info nameofexecutable] $tool -netlist $mirror -subckt mirror -net PB \
        -port PB_GATE -name MIRROR -out [file join [temporaryDirectory] same.spice]} message]
    list $code [string match {*name of its own*} $message]
} -result {1 1}

test command-expose {the command makes an inner net a port} -setup {
    set path [makeFile ".subckt cell A B\nXM1 n A 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1\nXM2 B n 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\n" flat_command.spice]
    set out [file join [temporaryDirectory] flat_split.spice]
    file delete $out
} -body {
    exec [info nameofexecutable] $tool -netlist $path -subckt cell -net n -port N_GATE \
        -name cell_split -expose yes -out $out
    set channel [open $out]
    set text [read $channel]
    close $channel
    lindex [split $text \n] 1
} -cleanup {
    file delete $out
} -result {.subckt cell_split A B N_GATE n}

test command-missing-option {the command fails without -net} -body {
    set code [catch {exec [info nameofexecutable] $tool -netlist $mirror -subckt mirror \
        -port PB_GATE -name mirror_split -out x.spice} message]
    list $code [string match {*-net is not given*} $message]
} -result {1 1}

cleanupTests
