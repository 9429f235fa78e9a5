# Bit-error rate of the model against IF amplitude and SNR

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] modelrun.tcl]

namespace eval sensitivity {
    variable target 1e-3
    variable amplitudes_mv {0.25 0.35 0.5 0.7 1.0 1.4 2.0 3.0 4.0 6.0}
    variable snrs_db {4 6 8 10 12 14 16 18 20 24}
    variable snr_amp_mv 6.0
    variable stop_errors 30
    variable grid_bits 10000
    variable close_bits 20000
}

# Sweep value on the axis that the interpolation is linear in
proc sensitivity::axis {mode x} {
    if {$mode eq "amplitude"} {
        return [expr {log10($x)}]
    }
    return $x
}

proc sensitivity::from_axis {mode value} {
    if {$mode eq "amplitude"} {
        return [expr {pow(10.0, $value)}]
    }
    return $value
}

# Check a list of points, each {x bits errors}, and sort it by x
proc sensitivity::sorted {points} {
    if {[llength $points] < 2} {
        error "at least two points are needed, not [llength $points]"
    }
    foreach point $points {
        if {[llength $point] != 3} {
            error "point '$point' is not x, bits and errors"
        }
        lassign $point x bits errors
        if {![modelrun::finite $x] || ![string is integer -strict $bits] || ![string is integer -strict $errors]} {
            error "point '$point' is not x, bits and errors"
        }
        if {$bits <= 0 || $errors < 0} {
            error "point '$point' has no bits or fewer than no errors"
        }
    }
    return [lsort -real -index 0 $points]
}

# The pair of neighbouring points that brackets the target rate, the rate falling with x:
# the last point at or above it before the first point under it
proc sensitivity::bracket {points target} {
    set points [sorted $points]
    for {set index 0} {$index < [llength $points] - 1} {incr index} {
        lassign [lindex $points $index] x bits errors
        lassign [lindex $points $index+1] next_x next_bits next_errors
        set rate [expr {double($errors) / $bits}]
        set next_rate [expr {double($next_errors) / $next_bits}]
        if {$rate >= $target && $next_rate < $target} {
            return [list [lindex $points $index] [lindex $points $index+1]]
        }
    }
    error "no pair of neighbouring points brackets a rate of [format %g $target]"
}

# x at the target rate, log10 of the rate taken linear in the axis between the bracket. A point
# under the target with no error gives only a bound, its own x.
proc sensitivity::crossing {mode points target} {
    lassign [bracket $points $target] high low
    lassign $high x_high bits_high errors_high
    lassign $low x_low bits_low errors_low
    set result [dict create high $high low $low]
    if {$errors_low == 0} {
        dict set result x $x_low
        dict set result method bound
        return $result
    }
    set log_high [expr {log10(double($errors_high) / $bits_high)}]
    set log_low [expr {log10(double($errors_low) / $bits_low)}]
    set a_high [axis $mode $x_high]
    set a_low [axis $mode $x_low]
    set fraction [expr {($log_high - log10($target)) / ($log_high - $log_low)}]
    dict set result x [from_axis $mode [expr {$a_high + $fraction * ($a_low - $a_high)}]]
    dict set result method interpolated
    return $result
}

# Points between the two of a bracket, evenly on the axis
proc sensitivity::between {mode bracket count} {
    set a_high [axis $mode [lindex $bracket 0 0]]
    set a_low [axis $mode [lindex $bracket 1 0]]
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        set value [from_axis $mode [expr {$a_high + $index * ($a_low - $a_high) / ($count + 1.0)}]]
        lappend result [format %.4g $value]
    }
    return $result
}

# One point: records with seeds 1, 2, ... until enough errors or bits
proc sensitivity::point {setup mode fade x most_bits} {
    variable stop_errors
    variable snr_amp_mv
    set record [dict get $setup record$fade]
    set tag [format "%s_%s_fade%d" $mode $x $fade]
    set bits 0
    set errors 0
    set seed 0
    while {$errors < $stop_errors && $bits < $most_bits} {
        incr seed
        set data [file join [dict get $setup out] runs $tag.seed$seed.txt]
        set arguments [list +params=[dict get $setup params] +stimulus=$record +seed=$seed +data=$data]
        if {$mode eq "amplitude"} {
            lappend arguments +amp=[expr {$x * 1e-3}]
        } else {
            lappend arguments +amp=[expr {$snr_amp_mv * 1e-3}] +snr_db=$x
        }
        modelrun::model [dict get $setup model] $arguments
        set count [modelrun::bit_errors $record $data [dict get $setup vdd]]
        file delete $data
        incr bits [dict get $count bits]
        incr errors [dict get $count errors]
    }
    puts [format "%s %s: %s %s, fade %d, %d errors in %d bits" [dict get $setup corner] \
        $mode $x [expr {$mode eq "amplitude" ? "mV" : "dB"}] $fade $errors $bits]
    return [list $x $bits $errors]
}

# Sweep one axis, then refine between the pair that brackets the target
proc sensitivity::sweep {setup mode fade grid} {
    variable target
    variable grid_bits
    variable close_bits
    set points {}
    set clean 0
    foreach x $grid {
        # Points past two clean ones get one record each, because only the bracket needs bits.
        set most [expr {$clean >= 2 ? 1 : $grid_bits}]
        set point [point $setup $mode $fade $x $most]
        lappend points $point
        if {[lindex $point 2] == 0} {
            incr clean
        }
    }
    if {[catch {bracket $points $target} pair]} {
        puts "[dict get $setup corner] $mode, fade $fade: $pair"
        return $points
    }
    foreach x [between $mode $pair 2] {
        lappend points [point $setup $mode $fade $x $close_bits]
    }
    return [sorted $points]
}

proc sensitivity::write_points {path rows} {
    set channel [open $path w]
    puts $channel "mode,fade,x,bits,errors,rate"
    foreach row $rows {
        lassign $row mode fade x bits errors
        puts $channel [format "%s,%d,%s,%d,%d,%.4e" $mode $fade $x $bits $errors [expr {double($errors) / $bits}]]
    }
    close $channel
}

# Read a corner's points back as a dict of mode,fade -> points
proc sensitivity::read_points {path} {
    set text [modelrun::read_text $path "point file"]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "mode,fade,x,bits,errors,rate"} {
        error "point file $path has no header line"
    }
    set result [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        lassign $fields mode fade x bits errors
        if {[llength $fields] != 6 || $mode ni {amplitude snr} || $fade ni {0 1}} {
            error "point file $path line $number is garbled: '$line'"
        }
        dict lappend result $mode,$fade [list $x $bits $errors]
    }
    foreach points [dict values $result] {
        sorted $points
    }
    return $result
}

proc sensitivity::run {arguments} {
    variable amplitudes_mv
    variable snrs_db
    set setup [dict create corner {} model build/model/pohdem_model params {} record0 {} record1 {} out {}]
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    foreach {flag value} $arguments {
        set name [string range $flag 1 end]
        if {![dict exists $setup $name]} {
            error "unknown option $flag"
        }
        dict set setup $name $value
    }
    dict for {name value} $setup {
        if {$value eq ""} {
            error "-$name is not given"
        }
    }
    set params [modelrun::read_params [dict get $setup params]]
    foreach name {vdd noise_nv noise_bw_mhz} {
        if {![dict exists $params $name]} {
            error "parameter file [dict get $setup params] has no $name"
        }
    }
    dict set setup vdd [dict get $params vdd]
    file mkdir [file join [dict get $setup out] runs]

    set rows {}
    foreach fade {0 1} {
        foreach point [sweep $setup amplitude $fade $amplitudes_mv] {
            lappend rows [list amplitude $fade {*}$point]
        }
        foreach point [sweep $setup snr $fade $snrs_db] {
            lappend rows [list snr $fade {*}$point]
        }
    }
    write_points [file join [dict get $setup out] points.csv] $rows
}

# Summary table of the target's amplitude and SNR at each corner, with and without fade
proc sensitivity::summary {arguments} {
    variable target
    variable snr_amp_mv
    if {[llength $arguments] < 2} {
        error "usage: sensitivity.tcl summary OUT CORNER=POINTS ..."
    }
    set out [lindex $arguments 0]
    set rows {}
    foreach item [lrange $arguments 1 end] {
        if {![regexp {^([a-z_0-9]+)=(.+)$} $item -> corner path]} {
            error "'$item' is not CORNER=POINTS"
        }
        set points [read_points $path]
        foreach fade {0 1} {
            set row [list $corner $fade]
            foreach mode {amplitude snr} {
                if {![dict exists $points $mode,$fade]} {
                    error "point file $path has no $mode points with fade $fade"
                }
                if {[catch {crossing $mode [dict get $points $mode,$fade] $target} found]} {
                    lappend row {} none {} {}
                    continue
                }
                lassign [dict get $found high] x_high bits_high errors_high
                lassign [dict get $found low] x_low bits_low errors_low
                lappend row [format %.3g [dict get $found x]] [dict get $found method] \
                    "$x_high:$errors_high/$bits_high" "$x_low:$errors_low/$bits_low"
            }
            lappend rows $row
        }
    }

    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel "# Generated by tools/sensitivity.tcl (make sensitivity). Estimates from the limiter's .noise and the real-number model at a bit-error rate of [format %g $target], not measurements. SNR is in 300 kHz at [format %g $snr_amp_mv] mV peak. Each bracket point is x:errors/bits."
    puts $channel "corner,fade,amplitude_mv,amplitude_method,amplitude_above,amplitude_below,snr_db,snr_method,snr_above,snr_below"
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
    return $rows
}

proc sensitivity::main {arguments} {
    if {[catch {
        switch -- [lindex $arguments 0] {
            params {
                if {[llength $arguments] != 4} {
                    error "usage: sensitivity.tcl params OUT MODEL_PARAMS NOISE_LOG"
                }
                lassign $arguments command out params noise
                set values [modelrun::merge_noise $params $noise $out]
                puts "sensitivity: $out with noise_nv [dict get $values noise_nv] and noise_bw_mhz [dict get $values noise_bw_mhz]"
            }
            run { run [lrange $arguments 1 end] }
            summary {
                foreach row [summary [lrange $arguments 1 end]] {
                    puts [join $row ,]
                }
            }
            default { error "usage: sensitivity.tcl params|run|summary ..." }
        }
    } message]} {
        puts stderr "sensitivity: error: $message"
        exit 1
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    sensitivity::main $argv
}
