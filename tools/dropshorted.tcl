# Drop shorted devices from an extracted netlist

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval dropshorted {}

# Return the nets of a device card, or an error for a card that is not understood
proc dropshorted::nets {card} {
    set fields [regexp -all -inline {\S+} $card]
    set name [lindex $fields 0]
    switch -- [string toupper [string index $name 0]] {
        X {
            # the model is the last field before the parameters
            set end [llength $fields]
            for {set index 1} {$index < [llength $fields]} {incr index} {
                if {[string first = [lindex $fields $index]] >= 0} {
                    set end $index
                    break
                }
            }
            set nets [lrange $fields 1 [expr {$end - 2}]]
            if {[llength $nets] < 2} {
                error "device $name has fewer than two nets: $card"
            }
            return $nets
        }
        C - R {
            if {[llength $fields] < 4} {
                error "device $name has no value: $card"
            }
            return [lrange $fields 1 2]
        }
        default {
            error "device $name is of a kind that is not handled: $card"
        }
    }
}

# Return the cards less every device whose nets are all one, and the counts
proc dropshorted::reduce {cards} {
    set kept {}
    set inside 0
    set subckts 0
    set devices 0
    set dropped 0
    foreach card $cards {
        set fields [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt"} {
            if {$inside} {
                error "nested .subckt: $card"
            }
            set inside 1
            incr subckts
            lappend kept $card
            continue
        }
        if {$keyword eq ".ends"} {
            if {!$inside} {
                error ".ends outside a subcircuit"
            }
            set inside 0
            lappend kept $card
            continue
        }
        if {!$inside || [llength $fields] == 0 || [netlist::is_comment $card] || [string index $keyword 0] eq "."} {
            lappend kept $card
            continue
        }
        incr devices
        if {[llength [lsort -unique [nets $card]]] == 1} {
            incr dropped
            continue
        }
        lappend kept $card
    }
    if {$inside} {
        error "subcircuit has no .ends"
    }
    if {$subckts != 1} {
        error "netlist holds $subckts subcircuits, not one"
    }
    if {$dropped == $devices} {
        error "every one of the $devices devices is shorted"
    }
    return [list $kept $devices $dropped]
}

# Write the reduced netlist under a title that names its source
proc dropshorted::write {source target} {
    lassign [reduce [netlist::cards $source]] kept devices dropped
    set channel [open $target w]
    puts $channel "* [file tail $source] without its shorted devices, written by tools/dropshorted.tcl"
    puts $channel "* $dropped of $devices devices dropped, each with every terminal on one net"
    foreach card $kept {
        puts $channel $card
    }
    close $channel
    return [list $devices $dropped]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh dropshorted.tcl EXTRACTED.spice OUT.spice"
        exit 2
    }
    lassign $argv source target
    if {[catch {dropshorted::write $source $target} result]} {
        puts stderr "dropshorted: $result"
        file delete $target
        exit 1
    }
    lassign $result devices dropped
    puts "dropshorted: $dropped of $devices devices dropped, written to $target"
}
