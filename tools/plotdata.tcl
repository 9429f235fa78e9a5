# Plot tables from the datasheet runs

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] sensitivity.tcl]

namespace eval plotdata {
    variable corners {tt ss_cold ff_hot}
}

# Date of the newest of some files, for the run named on a plot
proc plotdata::run_date {paths} {
    set newest 0
    foreach path $paths {
        set newest [expr {max($newest, [file mtime $path])}]
    }
    return [clock format $newest -format %Y-%m-%d -gmt 1]
}

# Rows of numbers from a whitespace table, every row with the same count
proc plotdata::table {path columns} {
    set rows {}
    set number 0
    foreach line [split [modelrun::read_text $path "table"] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "table $path line $number has [llength $fields] columns, not $columns"
        }
        foreach field $fields {
            if {![modelrun::finite $field]} {
                error "table $path line $number holds '$field', not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "table $path holds fewer than two rows"
    }
    return $rows
}

proc plotdata::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Pulse width against temperature: one block for each corner and supply, from the run
# folders that signoff names CORNER_temp_T_vdd_V
proc plotdata::drift {folder out} {
    variable corners
    set logs [glob -nocomplain -directory [file join $folder spec oneshot_drift] */run.log]
    if {[llength $logs] == 0} {
        error "no oneshot_drift runs under $folder"
    }
    set widths [dict create]
    foreach log $logs {
        set name [file tail [file dirname $log]]
        if {![regexp {^([a-z_]+)_temp_(-?[0-9.]+)_vdd_([0-9.]+)$} $name -> corner temp vdd]} {
            error "run folder $name is not named CORNER_temp_T_vdd_V"
        }
        set width [modelrun::figure [modelrun::read_text $log "run log"] pw_ns "run log $log"]
        dict set widths $corner [format %.2f $vdd] [format %g $temp] $width
    }

    set temps {}
    set text ""
    if {[lsort [dict keys $widths]] ne [lsort $corners]} {
        error "oneshot_drift runs cover [lsort [dict keys $widths]], not $corners"
    }
    foreach corner $corners {
        if {[dict size [dict get $widths $corner]] != 3} {
            error "$corner has runs at [dict keys [dict get $widths $corner]] V, not three supplies"
        }
        foreach vdd [lsort -real [dict keys [dict get $widths $corner]]] {
            set row [dict get $widths $corner $vdd]
            set these [lsort -real [dict keys $row]]
            if {$temps eq ""} {
                set temps $these
            } elseif {$these ne $temps} {
                error "$corner at $vdd V has temperatures $these, not $temps"
            }
            append text "# $corner $vdd V\n"
            foreach temp $temps {
                append text "$temp [dict get $row $temp]\n"
            }
            append text "\n\n"
        }
    }
    write $out $text
    return [dict create date [run_date $logs] blocks [expr {[llength [regexp -all -inline {# } $text]]}]]
}

# Filter gain and phase against frequency, one block for each corner
proc plotdata::response {folder out} {
    variable corners
    set text ""
    set paths {}
    set corners_fc {}
    foreach corner $corners {
        set run [file join $folder spec lpf_response $corner]
        set rows [table [file join $run response.txt] 4]
        set fc [modelrun::figure [modelrun::read_text [file join $run run.log] "run log"] fc_khz \
            "run log of lpf_response at $corner"]
        lappend paths [file join $run response.txt]
        lappend corners_fc $corner [format %.0f $fc]
        append text "# $corner fc_khz=$fc\n"
        foreach row $rows {
            lassign $row frequency gain other phase
            append text "$frequency $gain $phase\n"
        }
        append text "\n\n"
    }
    write $out $text
    return [dict create date [run_date $paths] fc_khz $corners_fc]
}

# Chain waveform in microseconds from the end of the lead: demod, threshold and DATA
proc plotdata::wave {path lead out} {
    set text ""
    foreach row [table $path 6] {
        lassign $row t demod t_threshold threshold t_data data
        if {$t != $t_threshold || $t != $t_data} {
            error "wave file $path has unequal time columns at $t s"
        }
        append text [format "%.5f %.6f %.6f %.4f\n" [expr {($t - $lead) * 1e6}] $demod $threshold $data]
    }
    write $out $text
    return [dict create date [run_date [list $path]]]
}

# Bit-error rate blocks, one for each corner and fade, on one axis; points without an
# error go in a block of their own at the rate of one error in their bits, drawn as bounds
proc plotdata::ber {mode out arguments} {
    set text ""
    set bounds ""
    set paths {}
    foreach item $arguments {
        if {![regexp {^([a-z_0-9]+)=(.+)$} $item -> corner path]} {
            error "'$item' is not CORNER=POINTS"
        }
        lappend paths $path
        set points [sensitivity::read_points $path]
        foreach fade {0 1} {
            if {![dict exists $points $mode,$fade]} {
                error "point file $path has no $mode points with fade $fade"
            }
            append text "# $corner fade $fade\n"
            append bounds "# $corner fade $fade\n"
            foreach point [lsort -real -index 0 [dict get $points $mode,$fade]] {
                lassign $point x bits errors
                if {$errors > 0} {
                    append text [format "%s %.4e %d %d\n" $x [expr {double($errors) / $bits}] $errors $bits]
                } else {
                    append bounds [format "%s %.4e 0 %d\n" $x [expr {1.0 / $bits}] $bits]
                }
            }
            append text "\n\n"
            append bounds "\n\n"
        }
    }
    write $out $text
    write [file rootname $out]_bounds[file extension $out] $bounds
    return [dict create date [run_date $paths]]
}

# A table copied as it is, once its columns are checked
proc plotdata::copy {path columns out} {
    set text ""
    foreach row [table $path $columns] {
        append text "[join $row { }]\n"
    }
    write $out $text
    return [dict create date [run_date [list $path]]]
}

# A gnuplot file of the run's label and date
proc plotdata::label {out words date {extra {}}} {
    set text "run_label = \"$words, $date\"\n"
    dict for {name value} $extra {
        append text "$name = \"$value\"\n"
    }
    write $out $text
}

proc plotdata::main {arguments} {
    if {[catch {
        set kind [lindex $arguments 0]
        set arguments [lrange $arguments 1 end]
        switch -- $kind {
            drift {
                lassign $arguments folder out words
                set result [drift $folder $out]
                label [file rootname $out].gp $words [dict get $result date]
                puts "plotdata: [dict get $result blocks] pulse-width series in $out"
            }
            response {
                lassign $arguments folder out words
                set result [response $folder $out]
                set titles {}
                set index 0
                foreach {corner fc} [dict get $result fc_khz] {
                    dict set titles corner_title_$index "[string map {_ {\\_}} $corner], fc $fc kHz"
                    incr index
                }
                label [file rootname $out].gp $words [dict get $result date] $titles
                puts "plotdata: filter response in $out, fc [dict get $result fc_khz] kHz"
            }
            wave {
                lassign $arguments path lead out words
                set result [wave $path $lead $out]
                label [file rootname $out].gp $words [dict get $result date]
                puts "plotdata: chain waveform in $out"
            }
            table {
                lassign $arguments path columns out words
                if {![string is integer -strict $columns] || $columns < 1} {
                    error "a table needs a count of columns, not '$columns'"
                }
                set result [copy $path $columns $out]
                label [file rootname $out].gp $words [dict get $result date]
                puts "plotdata: $path in $out"
            }
            ber {
                set mode [lindex $arguments 0]
                set out [lindex $arguments 1]
                set words [lindex $arguments 2]
                if {$mode ni {amplitude snr}} {
                    error "ber mode must be amplitude or snr, not '$mode'"
                }
                set result [ber $mode $out [lrange $arguments 3 end]]
                label [file rootname $out].gp $words [dict get $result date]
                puts "plotdata: $mode bit-error rates in $out"
            }
            default {
                error "usage: plotdata.tcl drift|response|wave|table|ber ..."
            }
        }
    } message]} {
        puts stderr "plotdata: error: $message"
        exit 1
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    plotdata::main $argv
}
