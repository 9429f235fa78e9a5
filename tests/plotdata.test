# Plot table tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools plotdata.tcl]
set scratch [makeDirectory plotdata_scratch]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Drift runs with a width of 100 + corner offset + supply step - temp / 100
proc drift_folder {name {skip {}}} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    foreach {corner offset} {tt 0 ss_cold 12 ff_hot -11} {
        foreach {vdd step} {1.62 1 1.8 0 1.98 -1} {
            foreach temp {-40 27 85} {
                set run "${corner}_temp_${temp}.0_vdd_$vdd"
                if {$run eq $skip} {
                    continue
                }
                set width [expr {100 + $offset + $step - $temp / 100.0}]
                write_file [file join $folder spec oneshot_drift $run run.log] "pw_ref_ns = 100\npw_ns = $width\n"
            }
        }
    }
    return $folder
}

test drift {nine series in corner and supply order, each by temperature} -body {
    set out [file join $scratch drift.dat]
    set result [plotdata::drift [drift_folder drift] $out]
    set lines [split [read_file $out] \n]
    list [dict get $result blocks] [lrange $lines 0 3] [lindex $lines 12] [lindex $lines 13] [lindex $lines 49]
} -result {9 {{# tt 1.62 V} {-40 101.4} {27 100.73} {85 100.15}} {# tt 1.98 V} {-40 99.4} {-40 88.4}}

test drift-missing-run {a corner short of one supply's run fails} -body {
    plotdata::drift [drift_folder gap ss_cold_temp_27.0_vdd_1.8] [file join $scratch gap.dat]
} -returnCodes error -result {ss_cold at 1.80 V has temperatures -40 85, not -40 27 85}

test drift-no-figure {a run without its width fails} -body {
    set folder [drift_folder nofigure]
    write_file [file join $folder spec oneshot_drift tt_temp_27.0_vdd_1.8 run.log] "pw_ref_ns = 100\n"
    plotdata::drift $folder [file join $scratch nofigure.dat]
} -returnCodes error -match glob -result {run log * has no pw_ns}

test drift-empty {a folder without runs fails} -body {
    plotdata::drift [makeDirectory empty_runs] [file join $scratch empty.dat]
} -returnCodes error -match glob -result {no oneshot_drift runs under *}

# Filter response
proc response_folder {name {columns 4}} {
    global scratch
    set folder [file join $scratch $name]
    foreach {corner fc} {tt 400.1 ss_cold 334.9 ff_hot 492.0} {
        set run [file join $folder spec lpf_response $corner]
        set text ""
        foreach frequency {1e3 1e5 1e6} gain {0 -1 -30} {
            set row [list $frequency $gain $frequency -45]
            if {$columns == 5} {
                lappend row 1
            }
            append text "[join $row { }]\n"
        }
        write_file [file join $run response.txt] $text
        write_file [file join $run run.log] "fc_khz = $fc\n"
    }
    return $folder
}

test response {each corner's gain and phase with its corner frequency} -body {
    set out [file join $scratch filter.dat]
    set result [plotdata::response [response_folder response] $out]
    list [dict get $result fc_khz] [lrange [split [read_file $out] \n] 0 2]
} -result {{tt 400 ss_cold 335 ff_hot 492} {{# tt fc_khz=400.1} {1e3 0 -45} {1e5 -1 -45}}}

test response-garbled {a response row of the wrong width fails} -body {
    plotdata::response [response_folder wide 5] [file join $scratch wide.dat]
} -returnCodes error -match glob -result {table * line 1 has 5 columns, not 4}

# Chain waveform
test wave {time from the end of the lead in microseconds} -body {
    set path [write_file [file join $scratch wave.txt] \
        "5e-06 1.07 5e-06 1.08 5e-06 0\n6.5e-06 1.09 6.5e-06 1.08 6.5e-06 1.8\n"]
    set out [file join $scratch wave.dat]
    plotdata::wave $path 5e-6 $out
    split [string trim [read_file $out]] \n
} -result {{0.00000 1.070000 1.080000 0.0000} {1.50000 1.090000 1.080000 1.8000}}

test wave-times {unequal time columns fail} -body {
    set path [write_file [file join $scratch skew.txt] "5e-06 1.07 5e-06 1.08 5e-06 0\n6e-06 1.09 7e-06 1.08 6e-06 1.8\n"]
    plotdata::wave $path 5e-6 [file join $scratch skew.dat]
} -returnCodes error -match glob -result {wave file * has unequal time columns at 6e-06 s}

# Bit-error rates
test ber {rates by corner and fade, the clean points apart as one error in their bits} -body {
    set path [write_file [file join $scratch points.csv] "mode,fade,x,bits,errors,rate
amplitude,0,1.0,20000,0,0
amplitude,0,0.5,2000,200,0.1
amplitude,1,0.5,2000,400,0.2
amplitude,1,1.0,4000,4,0.001
snr,0,4,2000,100,0.05
snr,0,8,2000,0,0
snr,1,4,2000,100,0.05
snr,1,8,2000,0,0
"]
    set out [file join $scratch ber.dat]
    plotdata::ber amplitude $out [list tt=$path]
    list [split [string trim [read_file $out]] \n] [split [string trim [read_file [file join $scratch ber_bounds.dat]]] \n]
} -result {{{# tt fade 0} {0.5 1.0000e-01 200 2000} {} {} {# tt fade 1} {0.5 2.0000e-01 400 2000} {1.0 1.0000e-03 4 4000}} {{# tt fade 0} {1.0 5.0000e-05 0 20000} {} {} {# tt fade 1}}}

test ber-missing {a point file without the faded SNR points fails} -body {
    set path [write_file [file join $scratch short.csv] "mode,fade,x,bits,errors,rate
snr,0,4,2000,100,0.05
snr,0,6,2000,10,0.005
"]
    plotdata::ber snr [file join $scratch short.dat] [list tt=$path]
} -returnCodes error -match glob -result {point file * has no snr points with fade 1}

test ber-item {an argument that is not CORNER=POINTS fails} -body {
    plotdata::ber snr [file join $scratch item.dat] [list points.csv]
} -returnCodes error -result {'points.csv' is not CORNER=POINTS}

# Tables and labels
test table {a table is copied once its columns are checked} -body {
    set path [write_file [file join $scratch transfer.txt] "1900000 1.1146 1.1150\n2100000 1.0427 1.0430\n"]
    set out [file join $scratch transfer.dat]
    plotdata::copy $path 3 $out
    read_file $out
} -result "1900000 1.1146 1.1150\n2100000 1.0427 1.0430\n"

test table-garbled {a table cell that is not a number fails} -body {
    set path [write_file [file join $scratch bad.txt] "1900000 1.1146 -\n2100000 1.0427 1.0430\n"]
    plotdata::copy $path 3 [file join $scratch bad.dat]
} -returnCodes error -match glob -result {table * line 1 holds '-', not a number}

test table-short {a table of one row fails} -body {
    set path [write_file [file join $scratch one.txt] "1900000 1.1146 1.1150\n"]
    plotdata::copy $path 3 [file join $scratch one.dat]
} -returnCodes error -match glob -result {table * holds fewer than two rows}

test label {the label file names the run and its date} -body {
    set out [file join $scratch label.gp]
    plotdata::label $out "signoff sim x" 2026-12-24 {corner_title_0 "tt, fc 400 kHz"}
    read_file $out
} -result "run_label = \"signoff sim x, 2026-12-24\"\ncorner_title_0 = \"tt, fc 400 kHz\"\n"

cleanupTests
