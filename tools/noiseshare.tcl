# Noise shares by device kind

package require Tcl 8.6

namespace eval noiseshare {}

proc noiseshare::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

# Read the name = value lines that ngspice's print all writes for one noise point
proc noiseshare::read_values {path} {
    if {![file readable $path]} {
        error "contribution file $path cannot be read"
    }
    set channel [open $path r]
    set values [dict create]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![finite $value]} {
            close $channel
            error "contribution file $path line $number is not a name and a number: '$line'"
        }
        dict set values $name $value
    }
    close $channel
    return $values
}

# Kind of one output-noise entry: a device total, or a part that its total already holds
proc noiseshare::kind {name source} {
    if {$name eq "onoise_spectrum"} {
        return total
    }
    if {$name eq "onoise_$source"} {
        return source
    }
    if {[regexp {^onoise_r\.\S+_(thermal|1overf)$} $name] || [regexp {^onoise_[a-z0-9]+_(thermal|1overf)$} $name]} {
        return part
    }
    if {[regexp {^onoise_r\.\S+$} $name]} {
        return poly
    }
    if {[regexp {^onoise\.m\.\S+\.msky130_fd_pr__[a-z0-9_]+$} $name]} {
        return mos
    }
    if {[regexp {^onoise\.m\.\S+\.msky130_fd_pr__[a-z0-9_]+\.[a-z0-9]+$} $name]} {
        return part
    }
    if {[regexp {^onoise} $name]} {
        return unknown
    }
    return other
}

# Sum the squared contributions of each kind and check them against the total
proc noiseshare::shares {values source} {
    set sums [dict create source 0.0 poly 0.0 mos 0.0]
    set total {}
    set poly_count 0
    dict for {name value} $values {
        switch -- [kind $name $source] {
            total { set total $value }
            source - poly - mos {
                set group [kind $name $source]
                dict set sums $group [expr {[dict get $sums $group] + $value * $value}]
                if {$group eq "poly"} {
                    incr poly_count
                }
            }
            unknown { error "output noise entry $name is of no known kind" }
        }
    }
    if {$total eq "" || $total <= 0} {
        error "no output noise total (onoise_spectrum)"
    }
    if {[dict get $sums source] == 0} {
        error "no contribution of the source resistor (onoise_$source)"
    }
    set squared [expr {$total * $total}]
    set sum [expr {[dict get $sums source] + [dict get $sums poly] + [dict get $sums mos]}]
    set result [dict create poly_count $poly_count \
        sum_err_pct [expr {100.0 * ($sum / $squared - 1.0)}]]
    foreach group {source poly mos} {
        dict set result ${group}_pct [expr {100.0 * [dict get $sums $group] / $squared}]
    }
    if {abs([dict get $result sum_err_pct]) > 1.0} {
        error [format "contributions add up to %.2f %% of the total noise power" \
            [expr {100.0 * $sum / $squared}]]
    }
    return $result
}

proc noiseshare::main {arguments} {
    if {[catch {
        if {[llength $arguments] != 2} {
            error "usage: noiseshare.tcl CONTRIBUTIONS SOURCE"
        }
        lassign $arguments path source
        if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
            set path [file join $::env(SIGNOFF_DIR) $path]
        }
        set result [shares [read_values $path] [string tolower $source]]
    } message]} {
        puts stderr "noiseshare: error: $message"
        exit 1
    }
    puts "poly resistor noise entries: [dict get $result poly_count]"
    foreach group {source poly mos} {
        puts [format "noise_%s_pct = %.2f" $group [dict get $result ${group}_pct]]
    }
    puts [format "noise_sum_err_pct = %.3f" [dict get $result sum_err_pct]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    noiseshare::main $argv
}
