# Model against the transistors

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] modelrun.tcl]

namespace eval modelcheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss_cold ff_hot}
    variable binary [file join $root build model pohdem_model]

    # demod is read 0.8 us late for the filter, as the chain bench reads its eye
    variable late 0.8e-6
    variable grid_step 10e-9
    variable noise_seeds {1 2 3 4 5}
    variable noise_limit_pct 20
    variable run_lengths {4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
}

# Columns of a chain waveform: ngspice's wrdata gives a time column before every vector,
# the model's wave file one time column and a comment line
proc modelcheck::read_wave {path} {
    set rows {}
    set number 0
    set width {}
    foreach line [split [modelrun::read_text $path "wave file"] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        foreach field $fields {
            if {![modelrun::finite $field]} {
                error "wave file $path line $number holds '$field', not a number"
            }
        }
        switch -- [llength $fields] {
            6 {
                lassign $fields t demod t2 threshold t3 data
                if {$t != $t2 || $t != $t3} {
                    error "wave file $path line $number has unequal time columns"
                }
            }
            4 { lassign $fields t demod threshold data }
            default { error "wave file $path line $number has [llength $fields] columns, not 4 or 6" }
        }
        if {$width eq ""} {
            set width [llength $fields]
        } elseif {$width != [llength $fields]} {
            error "wave file $path line $number changes from $width to [llength $fields] columns"
        }
        if {[llength $rows] && $t <= [lindex $rows end 0]} {
            error "wave file $path line $number does not move on in time"
        }
        lappend rows [list $t $demod $threshold $data]
    }
    if {[llength $rows] < 2} {
        error "wave file $path holds fewer than two rows"
    }
    return $rows
}

# One column of a waveform on a uniform grid, linear between its rows
proc modelcheck::resample {rows column from to step} {
    if {$from < [lindex $rows 0 0] || $to > [lindex $rows end 0]} {
        error [format "waveform spans %.3g to %.3g s, not %.3g to %.3g s" \
            [lindex $rows 0 0] [lindex $rows end 0] $from $to]
    }
    set result {}
    set index 0
    set count [expr {int(floor(($to - $from) / $step + 1e-9))}]
    for {set point 0} {$point <= $count} {incr point} {
        set t [expr {$from + $point * $step}]
        while {[lindex $rows $index+1 0] < $t} {
            incr index
        }
        lassign [lindex $rows $index] t0
        lassign [lindex $rows $index+1] t1
        set v0 [lindex $rows $index $column]
        set v1 [lindex $rows $index+1 $column]
        lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# rms of demod's deviation from the run without noise, over a window on a uniform grid and
# at each bit centre (0.8 us late)
proc modelcheck::deviation {noisy clean from to centres} {
    variable grid_step
    set one [resample $noisy 1 $from $to $grid_step]
    set two [resample $clean 1 $from $to $grid_step]
    set sum 0.0
    foreach a $one b $two {
        set sum [expr {$sum + ($a - $b) ** 2}]
    }
    set window [expr {sqrt($sum / [llength $one])}]

    set sum 0.0
    foreach t $centres {
        set a [lindex [resample $noisy 1 $t $t 1.0] 0]
        set b [lindex [resample $clean 1 $t $t 1.0] 0]
        set sum [expr {$sum + ($a - $b) ** 2}]
    }
    set centre [expr {[llength $centres] ? sqrt($sum / [llength $centres]) : 0.0}]
    return [dict create window_mv [expr {1e3 * $window}] centre_mv [expr {1e3 * $centre}]]
}

# Pattern line of a gfsk.tcl stimulus
proc modelcheck::pattern {stimulus} {
    set text [modelrun::read_text $stimulus "stimulus"]
    if {![regexp -line {^\* pattern bits=([01]+) rate=(\S+) lead=(\S+)} $text -> bits rate lead]} {
        error "stimulus $stimulus has no pattern line"
    }
    return [dict create bits $bits period [expr {1.0 / $rate}] lead $lead]
}

# Bit centres of a pattern, late for the filter, up to a time
proc modelcheck::centres {pattern stop} {
    variable late
    set result {}
    for {set index 0} {$index < [string length [dict get $pattern bits]]} {incr index} {
        set t [expr {[dict get $pattern lead] + ($index + 0.5) * [dict get $pattern period] + $late}]
        if {$t <= $stop} {
            lappend result $t
        }
    }
    return $result
}

# Bits with a run of n ones and a run of n zeros, each between alternating bits
proc modelcheck::run_bits {count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "a run length must be a whole number of bits, not '$count'"
    }
    return "10101010[string repeat 1 $count]01010101[string repeat 0 $count]10101010"
}

# Longest run before the first one received with errors
proc modelcheck::longest_clean {results} {
    set longest 0
    foreach {length errors} [lsort -stride 2 -integer -index 0 $results] {
        if {$errors > 0} {
            break
        }
        set longest $length
    }
    return $longest
}

proc modelcheck::params_of {folder corner} {
    set path [file join $folder spec model $corner model_params.txt]
    modelrun::read_params $path
    return $path
}

proc modelcheck::write_stimulus {bits out} {
    variable root
    set command [list [info nameofexecutable] [file join $root tools gfsk.tcl] -bits $bits -out $out]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "stimulus $out was not written: [modelrun::last_line $output]"
    }
}

# Latency and eye of the 12-bit pattern at 2 mV, model against the transistors
proc modelcheck::eye {params_folder chain_folder out_folder} {
    variable corners
    variable binary
    variable root
    set stimulus [file join $root build stim chain_2mv.spice]
    set rows {}
    foreach corner $corners {
        set params [params_of $params_folder $corner]
        set vdd [dict get [modelrun::read_params $params] vdd]
        set data [file join $out_folder eye_$corner.txt]
        set output [modelrun::model $binary [list +params=$params +stimulus=$stimulus +amp=0.002 +data=$data]]
        set count [modelrun::bit_errors $stimulus $data $vdd]

        set run [file join $chain_folder spec chain_2mv $corner]
        set log [modelrun::read_text [file join $run run.log] "chain log"]
        set post [modelrun::read_text [file join $run post.log] "chain bit count"]
        lappend rows [list $corner \
            [modelrun::figure $post bit_errors "chain at $corner"] [dict get $count errors] \
            [modelrun::figure $post latency_us "chain at $corner"] [dict get $count latency_us] \
            [modelrun::figure $log overdrive_mv "chain at $corner"] [modelrun::figure $output overdrive_mv "model at $corner"] \
            [modelrun::figure $log backswing_mv "chain at $corner"] [modelrun::figure $output backswing_mv "model at $corner"]]
        puts "modelcheck: eye at $corner done"
    }
    return $rows
}

# Error-free runs of equal bits at 2 mV, and the eye margin against run length
proc modelcheck::runs {params_folder out_folder} {
    variable corners
    variable binary
    variable run_lengths
    variable root
    set rows {}
    foreach length $run_lengths {
        set stimulus [file join $out_folder run_$length.spice]
        write_stimulus [run_bits $length] $stimulus
    }
    foreach corner $corners {
        set params [params_of $params_folder $corner]
        set values [modelrun::read_params $params]
        set half [expr {[dict get $values hyst_mv] / 2.0}]
        foreach length $run_lengths {
            set stimulus [file join $out_folder run_$length.spice]
            set data [file join $out_folder run_${corner}_$length.txt]
            set output [modelrun::model $binary [list +params=$params +stimulus=$stimulus +amp=0.002 +data=$data]]
            set count [modelrun::bit_errors $stimulus $data [dict get $values vdd]]
            set overdrive [modelrun::figure $output overdrive_mv "model run of $length at $corner"]
            set backswing [modelrun::figure $output backswing_mv "model run of $length at $corner"]
            lappend rows [list $corner $length [dict get $count errors] $overdrive \
                [expr {$overdrive - $half}] $backswing [expr {$half - $backswing}] \
                [modelrun::figure $output thr_travel_mv "model run of $length at $corner"]]
        }
        puts "modelcheck: runs at $corner done"
    }

    # the transistors' long-run record through the model
    set stimulus [file join $root build stim chain_long_run.spice]
    set params [params_of $params_folder ff_hot]
    set values [modelrun::read_params $params]
    set data [file join $out_folder long_run_ff_hot.txt]
    set output [modelrun::model $binary [list +params=$params +stimulus=$stimulus +amp=0.002 +data=$data]]
    set count [modelrun::bit_errors $stimulus $data [dict get $values vdd]]
    set long [dict create errors [dict get $count errors] \
        overdrive_mv [modelrun::figure $output overdrive_mv "model long run"] \
        margin_mv [expr {[modelrun::figure $output overdrive_mv "model long run"] - [dict get $values hyst_mv] / 2.0}]]
    return [dict create rows $rows long $long]
}

# Noise at demod: the chain with and without its PWL noise, and the model at the same SNR
proc modelcheck::noise {params_folder chain_folder snr out_folder} {
    variable binary
    variable noise_seeds
    variable root
    set stimulus [file join $root build stim chain_2mv.spice]
    set pattern [pattern $stimulus]
    # The chain's pattern run stops 1.5 us before the last bit ends
    set stop [expr {[dict get $pattern lead] + [string length [dict get $pattern bits]] * [dict get $pattern period] - 1.6e-6}]
    set from [expr {[dict get $pattern lead] + $modelcheck::late}]
    set centres [centres $pattern $stop]

    set runs [file join $chain_folder spec chain_noise]
    set noisy [read_wave [file join $runs tt_noise_on_1.0 wave.txt]]
    set clean [read_wave [file join $runs tt_noise_on_0.0 wave.txt]]
    set transistors [deviation $noisy $clean $from $stop $centres]

    set params [params_of $params_folder tt]
    set clean_wave [file join $out_folder noise_clean.txt]
    modelrun::model $binary [list +params=$params +stimulus=$stimulus +amp=0.002 +wave=$clean_wave]
    set clean [read_wave $clean_wave]
    set model {}
    foreach seed $noise_seeds {
        set wave [file join $out_folder noise_seed$seed.txt]
        modelrun::model $binary [list +params=$params +stimulus=$stimulus +amp=0.002 \
            +snr_db=$snr +seed=$seed +wave=$wave]
        lappend model [deviation [read_wave $wave] $clean $from $stop $centres]
    }
    return [dict create transistors $transistors model $model]
}

# Mean and extremes of one figure over several results
proc modelcheck::spread {results name} {
    set values {}
    foreach result $results {
        lappend values [dict get $result $name]
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set sorted [lsort -real $values]
    return [list [expr {$sum / [llength $values]}] [lindex $sorted 0] [lindex $sorted end]]
}

# Mean demod against the IF: the transistor runs beside the model with the same parameters,
# both at the 10 mV of the model bench's tones
proc modelcheck::transfer {params_folder transfer_folder out} {
    variable binary
    set params [params_of $params_folder tt]
    set logs [glob -nocomplain -directory [file join $transfer_folder spec transfer] tt_fif_*/command.log]
    if {[llength $logs] < 3} {
        error "fewer than three transfer runs under $transfer_folder"
    }
    set points {}
    foreach log $logs {
        if {![regexp {tt_fif_([0-9.]+)} $log -> frequency]} {
            error "transfer run $log names no frequency"
        }
        set transistors [modelrun::figure [modelrun::read_text $log "transfer log"] demod_v "transfer log $log"]
        set output [modelrun::model $binary [list +params=$params +tone=1 +fif=$frequency +amp=0.01]]
        lappend points [list $frequency $transistors [modelrun::figure $output demod_mean_v "model at $frequency Hz"]]
    }
    set points [lsort -real -index 0 $points]
    set text ""
    foreach point $points {
        lassign $point frequency transistors model
        append text [format "%.0f %.6f %.6f\n" $frequency $transistors $model]
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    return $points
}

proc modelcheck::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc modelcheck::main {arguments} {
    variable noise_limit_pct
    variable corners
    if {[catch {
        set options [dict create -params {} -chain {} -noise_chain {} -snr {} -transfer {} -out {}]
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
        if {![modelrun::finite [dict get $options -snr]]} {
            error "-snr must be a number in dB"
        }
        set out [dict get $options -out]
        file mkdir $out
        set params [dict get $options -params]
        set report "# Model against the transistors, from tools/modelcheck.tcl (make datasheet)\n\n"

        puts "modelcheck: latency and eye of the 12-bit pattern at 2 mV"
        set rows {}
        foreach row [eye $params [dict get $options -chain] $out] {
            lassign $row corner errors_tr errors_model latency_tr latency_model od_tr od_model bs_tr bs_model
            lappend rows [list $corner [format %.0f $errors_tr] $errors_model [format %.3f $latency_tr] \
                [format %.3f $latency_model] [format %.2f $od_tr] [format %.2f $od_model] \
                [format %.2f $bs_tr] [format %.2f $bs_model]]
        }
        append report "## 12-bit pattern at 2 mV\n\n" [table {corner "errors, transistors" "errors, model" \
            "latency us, transistors" "latency us, model" "overdrive mV, transistors" "overdrive mV, model" \
            "backswing mV, transistors" "backswing mV, model"} $rows] "\n\n"

        puts "modelcheck: runs of equal bits at 2 mV"
        set result [runs $params $out]
        set rows {}
        foreach row [dict get $result rows] {
            lassign $row corner length errors overdrive margin backswing back_margin travel
            lappend rows [list $corner $length $errors [format %.2f $overdrive] [format %.2f $margin] \
                [format %.2f $backswing] [format %.2f $back_margin] [format %.2f $travel]]
        }
        append report "## Runs of equal bits at 2 mV, model\n\n" [table {corner "run length" errors \
            "overdrive mV" "overdrive less half the hysteresis mV" "backswing mV" \
            "half the hysteresis less the backswing mV" "threshold travel mV"} $rows] "\n\n"
        foreach corner $corners {
            set results {}
            foreach row [dict get $result rows] {
                if {[lindex $row 0] eq $corner} {
                    lappend results [lindex $row 1] [lindex $row 2]
                }
            }
            append report "Longest run received error-free at $corner: [longest_clean $results] bits\n"
        }
        set long [dict get $result long]
        append report [format "\nchain_long_run record at ff_hot through the model: %d errors, overdrive %.2f mV, margin %.2f mV\n\n" \
            [dict get $long errors] [dict get $long overdrive_mv] [dict get $long margin_mv]]

        puts "modelcheck: noise at demod at [dict get $options -snr] dB"
        set result [noise $params [dict get $options -noise_chain] [dict get $options -snr] $out]
        set transistors [dict get $result transistors]
        lassign [spread [dict get $result model] window_mv] window_mean window_low window_high
        lassign [spread [dict get $result model] centre_mv] centre_mean centre_low centre_high
        set ratio [expr {$window_mean / [dict get $transistors window_mv]}]
        set met [expr {abs($ratio - 1.0) <= $noise_limit_pct / 100.0 ? "met" : "missed"}]
        append report "## Noise at demod, tt, [dict get $options -snr] dB SNR in 300 kHz at 2 mV\n\n" \
            [table {measure transistors "model, mean of seeds" "model, least" "model, greatest"} [list \
                [list "rms over the pattern (mV)" [format %.3f [dict get $transistors window_mv]] \
                    [format %.3f $window_mean] [format %.3f $window_low] [format %.3f $window_high]] \
                [list "rms at bit centres (mV)" [format %.3f [dict get $transistors centre_mv]] \
                    [format %.3f $centre_mean] [format %.3f $centre_low] [format %.3f $centre_high]]]] \
            [format "\n\nModel over transistors, rms over the pattern: %.3f (within %d %%: %s)\n\n" $ratio $noise_limit_pct $met]

        puts "modelcheck: transfer at tt"
        set points [transfer $params [dict get $options -transfer] [file join $out transfer.dat]]
        set rows {}
        foreach point $points {
            lassign $point frequency transistors model
            lappend rows [list [format %.0f [expr {$frequency / 1e3}]] [format %.4f $transistors] [format %.4f $model] \
                [format %.2f [expr {1e3 * ($model - $transistors)}]]]
        }
        append report "## Mean demod against the IF at 10 mV, tt\n\n" [table {"IF kHz" "transistors V" "model V" \
            "model less transistors mV"} $rows] "\n"

        set channel [open [file join $out model_check.md] w]
        puts -nonewline $channel $report
        close $channel
    } message]} {
        puts stderr "modelcheck: error: $message"
        exit 1
    }
    puts $report
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    modelcheck::main $argv
}
