# Trim search of the one-shot pulse width

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] spicerun.tcl]

namespace eval trim_search {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target_ns 100.0
    variable codes {0 1 2 3 4 5 6 7}
}

# Widths of every code from the log, each checked against the code that the pins read
proc trim_search::widths {log} {
    variable codes
    set names {}
    foreach code $codes {
        lappend names width_code$code pins_code$code
    }
    set figures [spicerun::figures $log $names]
    set result {}
    foreach code $codes {
        if {[dict get $figures pins_code$code] != $code} {
            error "code $code was read by the pins as [dict get $figures pins_code$code]"
        }
        set width [dict get $figures width_code$code]
        if {$width <= 0} {
            error "code $code gives a width of $width ns"
        }
        lappend result $width
    }
    return $result
}

# Code (the index) whose width is nearest the target; of two equally near, the lower code
proc trim_search::pick {widths target} {
    if {[llength $widths] == 0} {
        error "no widths to pick from"
    }
    set best -1
    set best_error Inf
    set index 0
    foreach width $widths {
        if {![spicerun::finite $width]} {
            error "width '$width' of code $index is not a number"
        }
        set distance [expr {abs($width - $target)}]
        if {$distance < $best_error} {
            set best $index
            set best_error $distance
        }
        incr index
    }
    return $best
}

proc trim_search::main {} {
    variable root
    variable target_ns
    variable codes
    if {[catch {
        set setup [spicerun::environment]
        puts "trim_search: eight codes at [dict get $setup corner] in one run"
        set includes [list [dict get $setup header] [dict get $setup netlist] \
            [file join $root benches trim_search.spice]]
        set text [spicerun::deck "Pohdem trim search" $includes]
        set log [spicerun::run [dict get $setup folder] trim_search $text]
        set widths [widths $log]
        set code [pick $widths $target_ns]
        set width [lindex $widths $code]
    } message]} {
        puts stderr "trim_search: error: $message"
        exit 1
    }
    puts "trim_search: code $code (TRIM = [format %03b $code]) is nearest $target_ns ns"
    puts "trim_code = $code"
    puts [format "pw_trimmed_ns = %.4f" $width]
    puts [format "trim_err_pct = %.4f" [expr {100.0 * ($width / $target_ns - 1.0)}]]
    foreach index $codes {
        puts [format "pw_code%d_ns = %.4f" $index [lindex $widths $index]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    trim_search::main
}
