# Trim search of the one-shot pulse width

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] spicerun.tcl]

namespace eval trim_search {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target_ns 100.0
    variable codes {0 1 2 3 4 5 6 7}

    # A part is trimmed once, at test, at this supply and temperature
    variable test_vdd 1.8
    variable test_temp 27

    # The corner run repeats the picked code at test. Both runs simulate the same sample, so
    # their widths agree to the printed digits; a larger difference means another draw.
    variable same_sample_ns 0.01
}

# Control lines that time the pulse of the third trigger (0.676 us) into the figure NAME, and
# the code that the pins read into pins_NAME. Steps of at most 1 ns, as in oneshot_spread.
proc trim_search::measure {name} {
    return [list \
        "save v(half) v(pulse_b) v(trim2) v(trim1) v(trim0)" \
        "tran 0.1n 0.9u 0 1n" \
        "let tfall = -1" \
        "let trise = -1" \
        "meas tran tfall when v(pulse_b)=v(half) fall=1 td=0.62u" \
        "if tfall > 0" \
        "  meas tran trise when v(pulse_b)=v(half) rise=1 td=\$&tfall" \
        "end" \
        "let pins = 4 * (v(trim2)\[0\] gt v(half)\[0\]) + 2 * (v(trim1)\[0\] gt v(half)\[0\]) + (v(trim0)\[0\] gt v(half)\[0\])" \
        "echo \"pins_$name = \$&pins\"" \
        "if tfall > 0 and trise > tfall" \
        "  let pw = (trise - tfall) * 1e9" \
        "  echo \"$name = \$&pw\"" \
        "end" \
        "destroy all"]
}

# Switch the run to the test supply and temperature. reset restores the deck's own
# temperature, so the temperature is set after it.
proc trim_search::at_test {} {
    variable test_vdd
    variable test_temp
    return [list "alterparam vdd = $test_vdd" reset "option temp = $test_temp"]
}

# Every code at test, in one run of the sample
proc trim_search::test_control {} {
    variable codes
    set lines [list "set num_threads=1"]
    foreach code $codes {
        lappend lines "alterparam trim_code = $code" {*}[at_test] {*}[measure width_code$code]
    }
    return $lines
}

# The picked code at the corner's own supply and temperature, then again at test
proc trim_search::corner_control {code} {
    return [list "set num_threads=1" "alterparam trim_code = $code" reset \
        {*}[measure width_corner] {*}[at_test] {*}[measure width_check]]
}

# Widths of every code from the log, each checked against the code that the pins read
proc trim_search::widths {log} {
    variable codes
    set names {}
    foreach code $codes {
        lappend names width_code$code pins_width_code$code
    }
    set figures [spicerun::figures $log $names]
    set result {}
    foreach code $codes {
        if {[dict get $figures pins_width_code$code] != $code} {
            error "code $code was read by the pins as [dict get $figures pins_width_code$code]"
        }
        set width [dict get $figures width_code$code]
        if {$width <= 0} {
            error "code $code gives a width of $width ns"
        }
        lappend result $width
    }
    return $result
}

# Width of the picked code at the corner, once the run's repeat at test has matched the
# width of the same code in the test run
proc trim_search::corner_width {log code test_width} {
    variable same_sample_ns
    set figures [spicerun::figures $log {width_corner pins_width_corner width_check pins_width_check}]
    foreach name {width_corner width_check} {
        if {[dict get $figures pins_$name] != $code} {
            error "$name ran code $code, which the pins read as [dict get $figures pins_$name]"
        }
        if {[dict get $figures $name] <= 0} {
            error "$name gives a width of [dict get $figures $name] ns"
        }
    }
    set check [dict get $figures width_check]
    if {abs($check - $test_width) > $same_sample_ns} {
        error "code $code gives $check ns at test in the corner run against $test_width ns in\
            the test run, so the two runs did not simulate the same sample"
    }
    return [dict get $figures width_corner]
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

# Figure lines of one sample: the code picked at test, its widths at test and at the
# corner, the corner's error against the target, and every code's width at test
proc trim_search::report {test_widths code corner_width target} {
    if {$code < 0 || $code >= [llength $test_widths]} {
        error "code $code has no width at test"
    }
    set lines [list "trim_code = $code"]
    lappend lines [format "pw_test_ns = %.4f" [lindex $test_widths $code]]
    lappend lines [format "pw_trimmed_ns = %.4f" $corner_width]
    lappend lines [format "trim_err_pct = %.4f" [expr {100.0 * ($corner_width / $target - 1.0)}]]
    set index 0
    foreach width $test_widths {
        lappend lines [format "pw_code%d_ns = %.4f" $index $width]
        incr index
    }
    return $lines
}

proc trim_search::main {} {
    variable root
    variable target_ns
    variable test_vdd
    variable test_temp
    if {[catch {
        set setup [spicerun::environment]
        set folder [dict get $setup folder]
        set includes [list [dict get $setup header] [dict get $setup netlist] \
            [file join $root benches trim_search.spice]]

        puts "trim_search: eight codes at $test_vdd V and $test_temp C in one run"
        set text [spicerun::deck "Pohdem trim search at test" $includes [test_control]]
        set test_widths [widths [spicerun::run $folder trim_search_test $text]]
        set code [pick $test_widths $target_ns]
        puts "trim_search: code $code (TRIM = [format %03b $code]) is nearest $target_ns ns at test"

        puts "trim_search: code $code at [dict get $setup corner]"
        set text [spicerun::deck "Pohdem trim search at the corner" $includes [corner_control $code]]
        set log [spicerun::run $folder trim_search_corner $text]
        set width [corner_width $log $code [lindex $test_widths $code]]
        set lines [report $test_widths $code $width $target_ns]
    } message]} {
        puts stderr "trim_search: error: $message"
        exit 1
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    trim_search::main
}
