# Split a subcircuit net between its drains and its gates

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval gatesplit {
    variable mos_models {sky130_fd_pr__*fet_*}
}

# Return the .subckt card and the cards up to its .ends
proc gatesplit::find_subckt {cards name} {
    set header {}
    set body {}
    foreach card $cards {
        set fields [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $fields 0]]
        if {$header eq ""} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $fields 1] $name]} {
                set header $card
            }
            continue
        }
        if {$keyword eq ".ends"} {
            return [list $header $body]
        }
        if {$keyword eq ".subckt"} {
            error "subcircuit $name holds a nested .subckt, which is not handled"
        }
        lappend body $card
    }
    if {$header eq ""} {
        error "no subcircuit $name in the netlist"
    }
    error "subcircuit $name has no .ends"
}

# A MOS card is an M card, or an X card whose sixth field names a kit MOS model
proc gatesplit::is_mos {fields} {
    variable mos_models
    set first [string tolower [string index [lindex $fields 0] 0]]
    if {$first eq "m"} {
        return [expr {[llength $fields] >= 6}]
    }
    if {$first eq "x" && [llength $fields] >= 6} {
        foreach pattern $mos_models {
            if {[string match -nocase $pattern [lindex $fields 5]]} {
                return 1
            }
        }
    }
    return 0
}

proc gatesplit::uses {cards net} {
    foreach card $cards {
        if {![netlist::is_comment $card] && [lsearch -exact -nocase [regexp -all -inline {\S+} $card] $net] >= 0} {
            return 1
        }
    }
    return 0
}

# Derive the split copy: returns its text, the instances moved and those left on the net.
# With diodes "keep", a device whose drain and gate are both on the net stays whole on the drain side.
# With expose "yes", the net itself becomes a port after the new one, for a net that is inside
# the subcircuit (an extracted flat cell).
proc gatesplit::derive {cards subckt net port name {diodes move} {expose no}} {
    if {$diodes ni {move keep}} {
        error "diodes must be move or keep, not '$diodes'"
    }
    if {$expose ni {yes no}} {
        error "expose must be yes or no, not '$expose'"
    }
    lassign [find_subckt $cards $subckt] header body
    if {[uses [list $header {*}$body] $port]} {
        error "port $port is already a net of subcircuit $subckt"
    }
    if {![uses [list $header {*}$body] $net]} {
        error "subcircuit $subckt has no net $net"
    }

    set moved {}
    set kept {}
    set lines {}
    foreach card $body {
        set fields [regexp -all -inline {\S+} $card]
        if {[netlist::is_comment $card]} {
            lappend lines $card
            continue
        }
        set gate [expr {[is_mos $fields] && [string equal -nocase [lindex $fields 2] $net]}]
        if {$gate && $diodes eq "keep" && [string equal -nocase [lindex $fields 1] $net]} {
            set gate 0
        }
        if {$gate} {
            regexp {^(\s*\S+\s+\S+\s+)\S+(.*)$} $card -> before after
            set card "$before$port$after"
            lappend moved [lindex $fields 0]
        } elseif {[lsearch -exact -nocase [lrange $fields 1 end] $net] >= 0} {
            lappend kept [lindex $fields 0]
        }
        lappend lines $card
    }
    if {[llength $moved] == 0} {
        error "subcircuit $subckt has no MOS gate on net $net"
    }

    # Put the new port after the last node, ahead of any parameters
    set fields [regexp -all -inline {\S+} $header]
    set end [llength $fields]
    for {set index 2} {$index < [llength $fields]} {incr index} {
        set field [lindex $fields $index]
        if {[string match -nocase params:* $field] || [string first = $field] >= 0} {
            set end $index
            break
        }
    }
    set ports [list $port]
    if {$expose eq "yes"} {
        if {[lsearch -exact -nocase [lrange $fields 2 [expr {$end - 1}]] $net] >= 0} {
            error "net $net is already a port of subcircuit $subckt"
        }
        lappend ports $net
    }
    set header [join [linsert [lreplace $fields 1 1 $name] $end {*}$ports] " "]

    set text "* $name: $subckt with its MOS gates on $net moved to port $port"
    if {$diodes eq "keep"} {
        append text ", diode-connected devices kept whole"
    }
    if {$expose eq "yes"} {
        append text ", $net made a port"
    }
    append text \n
    append text "$header\n" [join $lines \n] "\n.ends\n"
    return [list $text $moved $kept]
}

proc gatesplit::main {arguments} {
    set options [dict create -netlist {} -subckt {} -net {} -port {} -name {} -out {} -diodes move -expose no]
    if {[catch {
        if {[llength $arguments] % 2} {
            error "option [lindex $arguments end] has no value"
        }
        foreach {flag value} $arguments {
            if {![dict exists $options $flag]} {
                error "unknown option $flag"
            }
            dict set options $flag $value
        }
        dict for {flag value} $options {
            if {$value eq ""} {
                error "$flag is not given"
            }
        }
        foreach key {netlist subckt net port name out diodes expose} {
            set $key [dict get $options -$key]
        }
        if {[string equal -nocase $name $subckt]} {
            error "the copy must have a name of its own, not $subckt"
        }
        lassign [derive [netlist::cards $netlist] $subckt $net $port $name $diodes $expose] text moved kept

        # Write through a temporary file so that a failed run leaves no output
        file mkdir [file dirname $out]
        set channel [open $out.tmp w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $out.tmp $out
    } message]} {
        puts stderr "gatesplit: error: $message"
        exit 1
    }
    puts "gatesplit: $name written to $out"
    puts "gatesplit: [llength $moved] gates moved from $net to $port: $moved"
    puts "gatesplit: [llength $kept] devices left on $net: $kept"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    gatesplit::main $argv
}
