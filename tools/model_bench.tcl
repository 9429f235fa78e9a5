# Model bench: block parameters, discriminator gain and PRBS records

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] spicerun.tcl]
source [file join [file dirname [file normalize [info script]]] modelrun.tcl]
source [file join [file dirname [file normalize [info script]]] biterrors.tcl]

namespace eval model_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # A 10 mV IF is squared from its first period and the offset loop settles within about
    # 1 us (limiter_duty_settling). The filter starts at the mean of the measured pulse, so
    # demod is averaged from 4 us, where the two halves of the window differ by under 0.6 mV.
    variable amplitude 0.01
    variable tone_stop 12e-6
    variable tone_from 4e-6
    variable tones {1.9e6 2.1e6}
    variable settle_limit_mv 1.0

    # PRBS records: 2000 bits of PRBS-9 with the carrier 20 kHz either side of 2 MHz, at 10 mV
    # without noise and the threshold settled on the offset carrier
    variable prbs_bits 2000
    variable offsets {p20k 2.02e6 m20k 1.98e6}

    # The same records at 2 mV with the limiter's own noise from .noise, the threshold settled
    # on 2 MHz, so that it must follow the offset. Printed only.
    variable noisy_amplitude 0.002
    variable noisy_seed 1

    variable param_names {vdd pulse_ns trigger_ns lim_delay_ns fc_khz hyst_mv thr_tau_us}
}

# Discriminator gain in mV per 100 kHz from demod at 1.9 and 2.1 MHz, positive because demod
# falls with frequency
proc model_bench::gain_mv {demod_low demod_high} {
    foreach value [list $demod_low $demod_high] {
        if {![spicerun::finite $value]} {
            error "demod level '$value' is not a number"
        }
    }
    return [expr {1000.0 * ($demod_low - $demod_high) / 2.0}]
}

proc model_bench::error_pct {model transistors} {
    foreach value [list $model $transistors] {
        if {![spicerun::finite $value]} {
            error "gain '$value' is not a number"
        }
    }
    if {$transistors == 0} {
        error "the transistor gain is zero"
    }
    return [expr {100.0 * ($model / $transistors - 1.0)}]
}

# Write the model's parameter file, every key of the interface in order
proc model_bench::write_params {path params} {
    variable param_names
    foreach name $param_names {
        if {![dict exists $params $name]} {
            error "parameter $name is missing"
        }
        if {![spicerun::finite [dict get $params $name]] || [dict get $params $name] <= 0} {
            error "parameter $name is '[dict get $params $name]', not a positive number"
        }
    }
    foreach name [dict keys $params] {
        if {$name ni $param_names} {
            error "parameter $name is not one of the model's"
        }
    }
    set channel [open $path.tmp w]
    puts $channel "# Pohdem model parameters, written by tools/model_bench.tcl"
    foreach name $param_names {
        puts $channel [format "%s = %.6g" $name [dict get $params $name]]
    }
    close $channel
    file rename -force $path.tmp $path
}

# Positions (from 0) of the bits received wrong
proc model_bench::failing_bits {sent received} {
    if {![regexp {^[01]+$} $sent] || ![regexp {^[01]+$} $received]} {
        error "bits must be strings of 0 and 1"
    }
    if {[string length $sent] != [string length $received]} {
        error "[string length $sent] bits sent against [string length $received] received"
    }
    set result {}
    for {set index 0} {$index < [string length $sent]} {incr index} {
        if {[string index $sent $index] ne [string index $received $index]} {
            lappend result $index
        }
    }
    return $result
}

# Widths of the high pulses of a waveform that rise after a time
proc model_bench::high_widths {points threshold from} {
    set widths {}
    set start {}
    foreach {time direction} [biterrors::crossings $points $threshold $from] {
        if {$direction} {
            set start $time
        } elseif {$start ne ""} {
            lappend widths [expr {$time - $start}]
            set start {}
        }
    }
    return $widths
}

# Mean trigger width in ns from the pulse deck's waveform
proc model_bench::trigger_ns {path vdd} {
    set widths [high_widths [biterrors::waveform $path] [expr {$vdd / 2.0}] 0.4e-6]
    if {[llength $widths] == 0} {
        error "no whole trigger from 0.4 us on in $path"
    }
    set sum 0.0
    foreach width $widths {
        set sum [expr {$sum + $width}]
    }
    return [list [expr {1e9 * $sum / [llength $widths]}] [llength $widths]]
}

# Read the bit counter's output: bits sent and received, and the errors
proc model_bench::counter_result {output} {
    if {![regexp -line {^sent\s+([01]+)$} $output -> sent]} {
        error "the bit counter printed no sent bits"
    }
    if {![regexp -line {^received\s+([01]+)$} $output -> received]} {
        error "the bit counter printed no received bits"
    }
    set errors [modelrun::figure $output bit_errors "bit counter"]
    if {$errors < 0 || $errors != int($errors)} {
        error "the bit counter gives $errors errors"
    }
    set wrong [failing_bits $sent $received]
    if {[llength $wrong] > $errors} {
        error "the bit counter gives $errors errors for [llength $wrong] bits received wrong"
    }
    return [dict create sent $sent received $received errors [expr {int($errors)}] wrong $wrong]
}

# Count a DATA record with tools/biterrors.tcl
proc model_bench::count_bits {stimulus data vdd} {
    if {[catch {modelrun::run_counter $stimulus $data $vdd} result]} {
        error "the bit counter failed on $data: $result"
    }
    return [counter_result [lindex $result 1]]
}

# Tone deck control: demod's mean over whole IF periods, in two halves as well, and the
# limiter delay over the last eight periods at both edges
proc model_bench::tone_control {frequency pulse vdd} {
    variable amplitude
    variable tone_stop
    variable tone_from
    set periods [expr {int(floor(($tone_stop - $tone_from) * $frequency))}]
    set half [expr {$periods / 2}]
    set t_half [expr {$tone_from + $half / $frequency}]
    set t_two [expr {$tone_from + 2 * $half / $frequency}]
    set t_end [expr {$tone_from + $periods / $frequency}]
    set t_delay [expr {$t_end - 8.5 / $frequency}]
    set mid [expr {$vdd / 2.0}]
    return [list \
        "set num_threads=1" \
        "alterparam fif = $frequency" \
        "alterparam amp = $amplitude" \
        "alterparam pulse_est = $pulse" \
        "reset" \
        "save xdut.demod if_in xdut.lim_out" \
        "tran 1n $tone_stop 0 2n" \
        "meas tran demod_all avg v(xdut.demod) from=$tone_from to=$t_end" \
        "meas tran demod_first avg v(xdut.demod) from=$tone_from to=$t_half" \
        "meas tran demod_second avg v(xdut.demod) from=$t_half to=$t_two" \
        "let delay_sum = 0" \
        "let delay_count = 0" \
        "let k = 1" \
        "while k <= 8" \
        "  let t_in = -1" \
        "  let t_out = -1" \
        "  meas tran t_in when v(if_in)=0 rise=\$&k td=$t_delay" \
        "  if t_in > 0" \
        "    meas tran t_out when v(xdut.lim_out)=$mid rise=1 td=\$&t_in" \
        "    if t_out > t_in" \
        "      let delay_sum = delay_sum + t_out - t_in" \
        "      let delay_count = delay_count + 1" \
        "    end" \
        "  end" \
        "  let t_in = -1" \
        "  let t_out = -1" \
        "  meas tran t_in when v(if_in)=0 fall=\$&k td=$t_delay" \
        "  if t_in > 0" \
        "    meas tran t_out when v(xdut.lim_out)=$mid fall=1 td=\$&t_in" \
        "    if t_out > t_in" \
        "      let delay_sum = delay_sum + t_out - t_in" \
        "      let delay_count = delay_count + 1" \
        "    end" \
        "  end" \
        "  let k = k + 1" \
        "end" \
        "echo \"demod_v = \$&demod_all\"" \
        "echo \"demod_first_v = \$&demod_first\"" \
        "echo \"demod_second_v = \$&demod_second\"" \
        "echo \"delay_edges = \$&delay_count\"" \
        "if delay_count > 0" \
        "  let delay = delay_sum / delay_count * 1e9" \
        "  echo \"lim_delay_ns = \$&delay\"" \
        "end"]
}

# Run one deck of bench bodies and read its figures
proc model_bench::simulate {setup name title bodies names {control {}}} {
    variable root
    puts "model: $title ($name.sp)"
    set includes [list [dict get $setup header] [dict get $setup netlist]]
    foreach body $bodies {
        lappend includes [file join $root benches $body]
    }
    set text [spicerun::deck "Pohdem model bench: $title" $includes $control]
    set log [spicerun::run [dict get $setup folder] $name $text]
    if {[catch {spicerun::figures $log $names} result]} {
        error "$name: $result"
    }
    return $result
}

# Transistor runs at the corner: the model's parameters and the discriminator gain
proc model_bench::transistors {setup} {
    variable tones
    variable settle_limit_mv
    set vdd [dict get $setup vdd]

    set trigger_file [file join [dict get $setup folder] trigger.txt]
    file delete $trigger_file
    set pulse [simulate $setup pulse "one-shot pulse and doubler trigger" model_pulse.spice {pulse_ns}]
    lassign [trigger_ns $trigger_file $vdd] trigger count
    dict set pulse trigger_ns $trigger
    puts [format "model: pulse %.3f ns, %d triggers of %.3f ns" [dict get $pulse pulse_ns] $count $trigger]
    set filter [simulate $setup filter "filter corner" model_filter.spice {fc_khz}]
    set slicer [simulate $setup slicer "slicer hysteresis and threshold mean" \
        model_slicer.spice {hyst_mv tau_us}]
    set noise [simulate $setup noise "limiter noise at rest" model_noise.spice {noise_nv noise_bw_mhz}]
    puts [format "model: limiter noise %.3f nV/rtHz at 2 MHz in %.2f MHz" \
        [dict get $noise noise_nv] [dict get $noise noise_bw_mhz]]

    set demod {}
    set delays {}
    foreach frequency $tones {
        set label [format "tone_%.0fk" [expr {$frequency / 1e3}]]
        set control [tone_control $frequency [expr {[dict get $pulse pulse_ns] * 1e-9}] $vdd]
        set tone [simulate $setup $label "transistor chain at [expr {$frequency / 1e6}] MHz" \
            model_tone.spice {demod_v demod_first_v demod_second_v lim_delay_ns delay_edges} $control]
        set drift [expr {1000.0 * ([dict get $tone demod_second_v] - [dict get $tone demod_first_v])}]
        puts [format "model: demod %.5f V at %.2f MHz, second half less first %.3f mV, limiter delay %.2f ns over %d edges" \
            [dict get $tone demod_v] [expr {$frequency / 1e6}] $drift [dict get $tone lim_delay_ns] \
            [expr {int([dict get $tone delay_edges])}]]
        if {abs($drift) > $settle_limit_mv} {
            error "$label: demod moved by $drift mV between the halves of its window, so it has not settled"
        }
        lappend demod [dict get $tone demod_v]
        lappend delays [dict get $tone lim_delay_ns]
    }

    set delay 0.0
    foreach value $delays {
        set delay [expr {$delay + $value / [llength $delays]}]
    }
    set params [dict create vdd $vdd pulse_ns [dict get $pulse pulse_ns] \
        trigger_ns [dict get $pulse trigger_ns] lim_delay_ns $delay \
        fc_khz [dict get $filter fc_khz] hyst_mv [dict get $slicer hyst_mv] \
        thr_tau_us [dict get $slicer tau_us]]
    return [dict create params $params demod $demod gain [gain_mv {*}$demod] noise $noise]
}

# Model runs: the same two tones, then the PRBS records
proc model_bench::model {setup params_file noisy_file} {
    variable root
    variable tones
    variable amplitude
    variable prbs_bits
    variable offsets
    variable noisy_amplitude
    variable noisy_seed
    set binary [file join $root build model pohdem_model]
    set folder [dict get $setup folder]

    set demod {}
    foreach frequency $tones {
        puts "model: model at [expr {$frequency / 1e6}] MHz"
        set output [modelrun::model $binary [list +params=$params_file +tone=1 \
            +fif=$frequency +amp=$amplitude]]
        lappend demod [modelrun::figure $output demod_mean_v "model at $frequency Hz"]
    }
    set result [dict create demod $demod gain [gain_mv {*}$demod]]

    puts "model: writing $prbs_bits bits of PRBS-9"
    set stimulus [file join $folder prbs9.spice]
    set command [list [info nameofexecutable] [file join $root tools gfsk.tcl] \
        -prbs $prbs_bits -out $stimulus]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "the PRBS stimulus was not written: [modelrun::last_line $output]"
    }
    foreach {label frequency} $offsets {
        puts "model: PRBS record at [expr {$frequency / 1e6}] MHz"
        set data [file join $folder data_$label.txt]
        set output [modelrun::model $binary [list +params=$params_file +stimulus=$stimulus \
            +fif=$frequency +amp=$amplitude +data=$data]]
        set margins [dict create]
        foreach name {thr_travel_mv overdrive_mv backswing_mv} {
            dict set margins $name [modelrun::figure $output $name "model record $label"]
        }
        set count [count_bits $stimulus $data [dict get $setup vdd]]
        dict set result $label [dict merge $count $margins]
    }
    foreach {label frequency} $offsets {
        puts "model: PRBS record at [expr {$frequency / 1e6}] MHz, 2 mV with the limiter's noise"
        set data [file join $folder data_noisy_$label.txt]
        set output [modelrun::model $binary [list +params=$noisy_file +stimulus=$stimulus \
            +fif=$frequency +settle_fif=2e6 +amp=$noisy_amplitude +seed=$noisy_seed +data=$data]]
        set count [count_bits $stimulus $data [dict get $setup vdd]]
        dict set result noisy_$label $count
    }
    return $result
}

proc model_bench::main {} {
    variable param_names
    variable offsets
    if {[catch {
        set setup [spicerun::environment]
        puts "model: corner [dict get $setup corner], [dict get $setup vdd] V"
        set transistors [transistors $setup]
        set params [dict get $transistors params]
        set params_file [file join [dict get $setup folder] model_params.txt]
        write_params $params_file $params
        puts "model: parameters written to $params_file"
        set noise_log [file join [dict get $setup folder] noise_params.txt]
        set channel [open $noise_log w]
        dict for {name value} [dict get $transistors noise] {
            puts $channel "$name = $value"
        }
        close $channel
        set noisy_file [file join [dict get $setup folder] model_params_noisy.txt]
        modelrun::merge_noise $params_file $noise_log $noisy_file
        set model [model $setup $params_file $noisy_file]
        set gain_tr [dict get $transistors gain]
        set gain_model [dict get $model gain]
        set gain_err [error_pct $gain_model $gain_tr]
    } message]} {
        puts stderr "model_bench: error: $message"
        exit 1
    }

    foreach name $param_names {
        puts [format "param_%s = %.6g" $name [dict get $params $name]]
    }
    puts [format "gain_tr_mv = %.4f" $gain_tr]
    puts [format "gain_model_mv = %.4f" $gain_model]
    puts [format "gain_err_pct = %.3f" $gain_err]
    puts "model: prbs_errors rows are 2000-bit records at 10 mV without noise, the threshold settled on\
        the offset carrier; prbs_noisy_errors are the same bits at 2 mV with the limiter's noise, the\
        threshold settled on 2 MHz"
    foreach {label frequency} $offsets {
        set record [dict get $model $label]
        puts "prbs_errors_$label = [dict get $record errors]"
        foreach name {thr_travel_mv overdrive_mv backswing_mv} {
            puts [format "prbs_%s_%s = %.3f" $label $name [dict get $record $name]]
        }
        if {[dict get $record errors] > 0} {
            set extra [expr {[dict get $record errors] - [llength [dict get $record wrong]]}]
            puts "model: PRBS $label bits received wrong (from 0): [dict get $record wrong],\
                and $extra DATA transitions beyond the pattern's"
        }
    }
    foreach {label frequency} $offsets {
        set record [dict get $model noisy_$label]
        puts "prbs_noisy_errors_$label = [dict get $record errors]"
        if {[dict get $record errors] > 0} {
            puts "model: noisy PRBS $label bits received wrong (from 0): [dict get $record wrong]"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    model_bench::main
}
