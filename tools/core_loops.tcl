# Loop benches of the extracted one-shot core

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] spicerun.tcl]
source [file join [file dirname [file normalize [info script]]] gatesplit.tcl]

namespace eval core_loops {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Each loop: the net that is split, its new gate port, the diode rule, the body and its figures
    variable loops {
        vth {net bg port BG_GATE diodes move name oneshot_core_bgsplit
             body vth_pm_extracted.spice figures {vth_v dc_gain_db fc_khz pm_deg}}
        ref {net pb port PB_GATE diodes keep name oneshot_core_pbsplit
             body ref_loop_extracted.spice figures {rr_dc rr_peak_db f_peak_khz f_rd_min_khz rd_min_db}}
    }
}

# Write the split copy of the core from the run's netlist, and return the devices moved
proc core_loops::write_split {netlist loop out} {
    set cards [netlist::cards $netlist]
    lassign [gatesplit::derive $cards oneshot_core [dict get $loop net] [dict get $loop port] \
        [dict get $loop name] [dict get $loop diodes] yes] text moved kept
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    return [list $moved $kept]
}

proc core_loops::main {arguments} {
    variable root
    variable loops
    if {[catch {
        if {[llength $arguments] != 2 || [lindex $arguments 0] ne "-loop"} {
            error "usage: core_loops.tcl -loop [join [dict keys $loops] |]"
        }
        set which [lindex $arguments 1]
        if {![dict exists $loops $which]} {
            error "unknown loop '$which' (known: [join [dict keys $loops] {, }])"
        }
        set loop [dict get $loops $which]
        set setup [spicerun::environment]
        set folder [dict get $setup folder]
        puts "core_loops: $which loop at [dict get $setup corner]"

        # split the extracted core at the loop's net
        set split_file [file join $folder [dict get $loop name].spice]
        lassign [write_split [dict get $setup netlist] $loop $split_file] moved kept
        puts "core_loops: [llength $moved] gates moved from [dict get $loop net] to\
            [dict get $loop port], [llength $kept] devices left on [dict get $loop net]"

        # run the loop deck
        set includes [list [dict get $setup header] [dict get $setup netlist] $split_file \
            [file join $root benches [dict get $loop body]]]
        set text [spicerun::deck "Pohdem extracted core: $which loop" $includes]
        set log [spicerun::run $folder loop_$which $text]
        set figures [spicerun::figures $log [dict get $loop figures]]
    } message]} {
        puts stderr "core_loops: error: $message"
        exit 1
    }
    foreach name [dict get $loop figures] {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    core_loops::main $argv
}
