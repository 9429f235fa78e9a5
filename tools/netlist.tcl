# SPICE netlist reading for the netlist tools

package require Tcl 8.6

namespace eval netlist {}

proc netlist::is_comment {card} {
    return [expr {[string index [string trimleft $card] 0] eq "*"}]
}

# Read a netlist as cards, each continuation line joined to the card it continues
proc netlist::cards {path} {
    if {![file readable $path]} {
        error "netlist $path cannot be read"
    }
    set channel [open $path r]
    set cards {}
    set last -1
    while {[gets $channel line] >= 0} {
        if {[string index $line 0] eq "+"} {
            if {$last < 0} {
                close $channel
                error "netlist $path starts with a continuation line"
            }
            lset cards $last "[lindex $cards $last] [string trimleft [string range $line 1 end]]"
            continue
        }
        lappend cards $line
        if {[string trim $line] ne "" && ![is_comment $line]} {
            set last [expr {[llength $cards] - 1}]
        }
    }
    close $channel
    return $cards
}
