# Real-number model tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools gfsk.tcl]
set model [file join $root build model pohdem_model]
set base [file join $root tests cases model_tt.txt]
set scratch [makeDirectory model_scratch]

# Build the model
puts "model: make model"
set built [expr {![catch {exec make -C $root model 2>@1} build_log]}]
if {!$built} {
    puts "model: make model failed, so every model test is skipped and counts as failed:\n$build_log"
}
testConstraint built $built

test model-build {make model builds the model} -body {
    list $built [file executable $model]
} -result {1 1}

# Run the model, and return its exit code, its output and its figures
proc run_model {arguments} {
    global model
    puts "model: pohdem_model [join $arguments]"
    set code [catch {exec $model {*}$arguments 2>@1} output]
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $code $output $figures]
}

proc figure {arguments name} {
    lassign [run_model $arguments] code output figures
    if {$code || ![dict exists $figures $name]} {
        error "no $name from the model (exit $code):\n$output"
    }
    return [dict get $figures $name]
}

# Write the base parameters with some lines replaced or added
proc parameters {name changes} {
    global base
    set channel [open $base r]
    set text [read $channel]
    close $channel
    dict for {key value} $changes {
        if {![regsub -line "^$key = .*\$" $text "$key = $value" text]} {
            append text "$key = $value\n"
        }
    }
    return [makeFile $text $name]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Tones, against (1 - 2 f tau) VDD
test tone-mean {demod's mean at 1.9 and 2.1 MHz is (1 - 2 f tau) VDD within 0.5 %} -constraints built -body {
    set result {}
    foreach frequency {1.9e6 2.1e6} {
        set expected [expr {1.8 * (1.0 - 2.0 * $frequency * 100e-9)}]
        set mean [figure [list +params=$base +tone=1 +fif=$frequency] demod_mean_v]
        lappend result [within $mean $expected [expr {0.005 * $expected}]]
    }
    set result
} -result {1 1}

test tone-substep {a pulse of 100.3 ns moves the mean by 0.3 % of 2 f tau VDD, not by a whole step} -constraints built -body {
    set wide [parameters model_wide.txt {pulse_ns 100.3}]
    set shift [expr {[figure [list +params=$base +tone=1] demod_mean_v] - [figure [list +params=$wide +tone=1] demod_mean_v]}]
    within $shift [expr {1.8 * 2.0 * 2e6 * 0.3e-9}] 0.05e-3
} -result 1

test tone-data {DATA is high for an IF above 2 MHz and low below it} -constraints built -body {
    list [figure [list +params=$base +tone=1 +fif=2.1e6] data_high_fraction] \
        [figure [list +params=$base +tone=1 +fif=1.9e6] data_high_fraction]
} -result {1.000000 0.000000}

test retrigger {a trigger within a running 300 ns pulse is ignored, so the pulses come every 500 ns} -constraints built -body {
    set long [parameters model_long.txt {pulse_ns 300}]
    within [figure [list +params=$long +tone=1] demod_mean_v] [expr {1.8 * (1.0 - 300.0 / 500.0)}] 2e-3
} -result 1

test recovery {a trigger within the recovery is ignored} -constraints built -body {
    set recovering [parameters model_recovering.txt {pulse_ns 200 recovery_ns 60}]
    set plain [parameters model_plain.txt {pulse_ns 200}]
    list [within [figure [list +params=$recovering +tone=1] demod_mean_v] [expr {1.8 * (1.0 - 200.0 / 500.0)}] 2e-3] \
        [within [figure [list +params=$plain +tone=1] demod_mean_v] [expr {1.8 * (1.0 - 200.0 / 250.0)}] 2e-3]
} -result {1 1}

# Records
set pattern_path [file join $scratch pattern.spice]
gfsk::write [gfsk::options [list -out $pattern_path]]

test pattern-errors {the 12-bit pattern at 2 mV is received without error} -constraints built -body {
    set data [file join $scratch pattern_data.txt]
    lassign [run_model [list +params=$base +stimulus=$pattern_path +data=$data]] code output
    set counted [exec [info nameofexecutable] [file join $root tools biterrors.tcl] -stimulus $pattern_path \
        -data $data -latency 1.2e-6 -vdd 1.8]
    list $code [regexp -line {^bit_errors = 0$} $counted]
} -result {0 1}

# The threshold settles on settle_fif, 2 MHz here, or on the record's own carrier
test settle-carrier {a record at 2.02 MHz settled at 2 MHz starts its threshold 7.2 mV higher} -constraints built -body {
    set levels {}
    foreach arguments [list {+fif=2.02e6 +settle_fif=2e6} {+fif=2.02e6}] {
        lassign [run_model [list +params=$base +stimulus=$pattern_path {*}$arguments]] code output
        if {$code || ![regexp {settled for \S+ us on (\S+) MHz, threshold at (\S+) V} $output -> carrier level]} {
            error "no settled threshold from the model (exit $code):\n$output"
        }
        lappend levels $carrier $level
    }
    lassign $levels nominal_carrier nominal offset_carrier offset
    list $nominal_carrier $offset_carrier [within [expr {1e3 * ($nominal - $offset)}] 7.2 0.5]
} -result {2.0000 2.0200 1}

test settle-carrier-tone {a tone with its own settling carrier fails} -constraints built -body {
    lassign [run_model [list +params=$base +tone=1 +settle_fif=1.9e6]] code output
    list $code [string match {*+settle_fif goes with a record*} $output]
} -result {1 1}

# Slow bits (100 us) and a fixed threshold make the eye known: 2 tau VDD times the deviation,
# which is 0.881 of 100 kHz at an isolated bit's centre and all of it inside a run of three.
# The lead of 100 us holds the first bit's whole Gaussian ramp.
set slow_path [file join $scratch slow.spice]
gfsk::write [gfsk::options [list -out $slow_path -bits 0001000111 -rate 10e3 -lead 100e-6]]
set fixed [parameters model_fixed.txt {fc_khz 100 thr_tau_us 1e6}]

test eye-known {overdrive at an isolated bit and backswing inside runs of equal bits} -constraints built -body {
    set period 100e-6
    set isolated [expr {[gfsk::pulse 0.0 $period 0.5] - 2.0 * [gfsk::pulse $period $period 0.5] \
        - 2.0 * [gfsk::pulse [expr {2 * $period}] $period 0.5]}]
    lassign [run_model [list +params=$fixed +stimulus=$slow_path]] code output figures
    list $code [within [dict get $figures overdrive_mv] [expr {36.0 * $isolated}] 0.1] \
        [within [dict get $figures backswing_mv] -36.0 0.1]
} -result {0 1 1}

# The run of ones steps demod at the end of the lead, 3.2 us later through the filter, and the
# record ends 1003 us after the lead
test thr-travel {the threshold travels 63 % of a step in thr_tau_us} -constraints built -body {
    set ones [file join $scratch ones.spice]
    gfsk::write [gfsk::options [list -out $ones -bits 1111111111 -rate 10e3 -lead 100e-6]]
    set tracking [parameters model_tracking.txt {fc_khz 100 thr_tau_us 999.8}]
    within [figure [list +params=$tracking +stimulus=$ones] thr_travel_mv] [expr {36.0 * (1.0 - exp(-1.0))}] 0.1
} -result 1

test wave-rows {the waveform file holds at most 200000 rows of time, demod, threshold and DATA} -constraints built -body {
    set wave [file join $scratch wave.txt]
    run_model [list +params=$fixed +stimulus=$slow_path +wave=$wave]
    set channel [open $wave r]
    set rows 0
    set garbled 0
    while {[gets $channel line] >= 0} {
        if {[string index $line 0] eq "#"} {
            continue
        }
        incr rows
        if {[llength $line] != 4} {
            incr garbled
        }
    }
    close $channel
    list [expr {$rows > 100000 && $rows <= 200000}] $garbled
} -result {1 0}

# Noise
test noise-levels {both noises have the rms that their settings give} -constraints built -body {
    set noisy [parameters model_noisy.txt {noise_nv 1000 noise_bw_mhz 10}]
    lassign [run_model [list +params=$noisy +stimulus=$slow_path +snr_db=20]] code output
    set result [list $code]
    foreach source {IF limiter} expected {0.1414 3.1623} {
        if {[regexp -line "^pohdem_model: $source noise (\\S+) mV rms over the run, (\\S+) mV set\$" $output -> measured set]} {
            lappend result [within $set $expected 1e-4] [within $measured $set [expr {0.1 * $set}]]
        } else {
            lappend result missing
        }
    }
    set result
} -result {0 1 1 1 1}

test noise-seed {a seed repeats its run and another seed changes it} -constraints built -body {
    set first [lindex [run_model [list +params=$base +stimulus=$pattern_path +snr_db=10 +seed=7]] 2]
    set again [lindex [run_model [list +params=$base +stimulus=$pattern_path +snr_db=10 +seed=7]] 2]
    set other [lindex [run_model [list +params=$base +stimulus=$pattern_path +snr_db=10 +seed=8]] 2]
    list [expr {$first eq $again}] [expr {$first ne $other}] [dict size $first]
} -result {1 1 3}

# Missing and garbled inputs
proc fails {arguments pattern} {
    lassign [run_model $arguments] code output
    list $code [regexp -- $pattern $output]
}

test params-missing {a missing parameter file fails} -constraints built -body {
    fails [list +params=[file join $scratch none.txt] +tone=1] {parameter file \S*none.txt cannot be read}
} -result {1 1}

test params-garbled-value {a value that is not a number fails} -constraints built -body {
    fails [list +params=[parameters model_volts.txt {vdd 1.8V}] +tone=1] {volts.txt line \d+: vdd is not a finite number: '1.8V'}
} -result {1 1}

test params-unknown-key {an unknown key fails} -constraints built -body {
    fails [list +params=[parameters model_unknown.txt {pulse_width 100}] +tone=1] {unknown.txt line \d+ has an unknown key 'pulse_width'}
} -result {1 1}

test params-missing-key {a missing key fails} -constraints built -body {
    set path [makeFile "vdd = 1.8\npulse_ns = 100\n" model_short.txt]
    fails [list +params=$path +tone=1] {short.txt has no trigger_ns}
} -result {1 1}

test params-garbled-line {a line without a value fails} -constraints built -body {
    set path [makeFile "vdd 1.8\n" model_noequals.txt]
    fails [list +params=$path +tone=1] {noequals.txt line 1 is not name = value}
} -result {1 1}

test params-range {a value out of range fails} -constraints built -body {
    fails [list +params=[parameters model_negative.txt {pulse_ns -100}] +tone=1] {negative.txt line \d+: pulse_ns -100 is outside}
} -result {1 1}

test plusarg-garbled {a garbled plusarg fails} -constraints built -body {
    fails [list +params=$base +tone=1 +fif=2MHz] {\+fif is not a finite number: '2MHz'}
} -result {1 1}

test stimulus-missing {a missing stimulus file fails} -constraints built -body {
    fails [list +params=$base +stimulus=[file join $scratch none.spice]] {stimulus file \S*none.spice cannot be read}
} -result {1 1}

# Write the pattern's stimulus with one change
proc garbled {name from to} {
    global pattern_path
    set channel [open $pattern_path r]
    set text [read $channel]
    close $channel
    set index [string first $from $text]
    if {$index < 0} {
        error "'$from' is not in the stimulus"
    }
    return [makeFile [string replace $text $index [expr {$index + [string length $from] - 1}] $to] $name]
}

test stimulus-garbled-number {a point that is not a number fails} -constraints built -body {
    fails [list +params=$base +stimulus=[garbled model_number.spice " 2.500000e-08 " " 2.5e-08x "]] \
        {number.spice line \d+: '2.5e-08x \S+' is not a time and a value}
} -result {1 1}

test stimulus-unclosed {a source without its closing line fails} -constraints built -body {
    fails [list +params=$base +stimulus=[garbled model_unclosed.spice "+ )\nVenvelope" "Venvelope"]] \
        {unclosed.spice line \d+: the source before it has no closing}
} -result {1 1}

test stimulus-no-pattern {a stimulus without its pattern line fails} -constraints built -body {
    fails [list +params=$base +stimulus=[garbled model_nopattern.spice "* pattern bits" "* bits"]] \
        {nopattern.spice has no pattern line}
} -result {1 1}

test stimulus-truncated {a stimulus cut short fails} -constraints built -body {
    set channel [open $pattern_path r]
    set text [read $channel 20000]
    close $channel
    set path [makeFile [string range $text 0 [string last "\n" $text]] model_truncated.spice]
    fails [list +params=$base +stimulus=$path] {truncated.spice has no complete Vphase source}
} -result {1 1}

removeDirectory model_scratch
cleanupTests
