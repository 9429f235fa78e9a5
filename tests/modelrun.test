# Model run helper tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools modelrun.tcl]
set scratch [makeDirectory modelrun_scratch]

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A stand-in for the model binary that prints its text and exits with a code
proc stand_in {name text code} {
    set path [write_file $name "#!/bin/sh\ncat <<'END'\n$text\nEND\nexit $code\n"]
    file attributes $path -permissions 0755
    return $path
}

# DATA rows of a pattern at 1.2 us latency, 8.333 us bits from a 5 us lead
proc data_file {name bits} {
    set period [expr {1 / 120e3}]
    set level 0
    set text "0 0\n"
    for {set index 0} {$index < [string length $bits]} {incr index} {
        set bit [string index $bits $index]
        if {$bit != $level} {
            set t [expr {5e-6 + $index * $period + 1.2e-6}]
            append text "$t [expr {$level * 1.8}]\n[expr {$t + 2e-9}] [expr {$bit * 1.8}]\n"
            set level $bit
        }
    }
    append text "[expr {5e-6 + [string length $bits] * $period + 3e-6}] [expr {$level * 1.8}]\n"
    return [write_file $name $text]
}

set stimulus [write_file stimulus.spice "* GFSK stimulus\n* pattern bits=101011100010 rate=120e3 lead=5e-6 deviation=100e3 fade=0 end=1.08e-4\n"]

# Parameter files
test params {name = value lines with comments and blank lines} -body {
    set path [write_file params.txt "# tt\nvdd = 1.8\n\npulse_ns = 100.3  # one-shot\n"]
    modelrun::read_params $path
} -result {vdd 1.8 pulse_ns 100.3}

test params-garbled {a value that is not a number fails} -body {
    modelrun::read_params [write_file garbled.txt "vdd = 1.8\npulse_ns = wide\n"]
} -returnCodes error -match glob -result {*line 2 is not a name and a number: 'pulse_ns = wide'}

test params-twice {a name given twice fails} -body {
    modelrun::read_params [write_file twice.txt "vdd = 1.8\nvdd = 1.62\n"]
} -returnCodes error -match glob -result {*gives vdd twice}

test params-empty {a file with no parameter fails} -body {
    modelrun::read_params [write_file empty.txt "# nothing\n"]
} -returnCodes error -match glob -result {*holds no parameter}

test params-missing {a missing file fails} -body {
    modelrun::read_params [file join $scratch none.txt]
} -returnCodes error -match glob -result {parameter file * cannot be read}

# Figures
test figure {a figure among other lines} -body {
    modelrun::figure "run done\nnoise_nv = 19.6\nnoise_bw_mhz = 20.1\n" noise_bw_mhz
} -result 20.1

test figure-none {a figure left out fails} -body {
    modelrun::figure "noise_nv = 19.6\n" noise_bw_mhz
} -returnCodes error -result {output has no noise_bw_mhz}

test figure-twice {a figure given twice fails} -body {
    modelrun::figure "noise_nv = 19.6\nnoise_nv = 19.7\n" noise_nv
} -returnCodes error -result {output gives noise_nv 2 times}

test figure-garbled {a figure that is not a number fails} -body {
    modelrun::figure "noise_nv = nan\n" noise_nv
} -returnCodes error -result {output gives noise_nv as 'nan', not a number}

# Merged parameters
test merge {the noise figures join the bench's parameters} -body {
    set params [write_file bench.txt "vdd = 1.8\npulse_ns = 100\n"]
    set log [write_file noise.log "noise_nv = 19.628\nother = 1\nnoise_bw_mhz = 20.055\n"]
    set out [file join $scratch merged.txt]
    modelrun::merge_noise $params $log $out
    modelrun::read_params $out
} -result {vdd 1.8 pulse_ns 100 noise_nv 19.628 noise_bw_mhz 20.055}

test merge-twice {a bench file that already has noise fails} -body {
    set params [write_file bench2.txt "vdd = 1.8\nnoise_nv = 5\n"]
    set log [write_file noise2.log "noise_nv = 19.628\nnoise_bw_mhz = 20.055\n"]
    modelrun::merge_noise $params $log [file join $scratch merged2.txt]
} -returnCodes error -match glob -result {*already gives noise_nv}

test merge-no-bandwidth {a noise log without the bandwidth fails} -body {
    set params [write_file bench3.txt "vdd = 1.8\n"]
    set log [write_file noise3.log "noise_nv = 19.628\n"]
    modelrun::merge_noise $params $log [file join $scratch merged3.txt]
} -returnCodes error -match glob -result {noise log * has no noise_bw_mhz}

# Model runs
test model {a run's output comes back} -body {
    modelrun::model [stand_in good.sh "overdrive_mv = 20.5" 0] {+amp=0.002}
} -result {overdrive_mv = 20.5}

test model-exit {a run that exits non-zero fails with its last line} -body {
    modelrun::model [stand_in bad.sh "params.txt: no key pulse_ns" 1] {+amp=0.002}
} -returnCodes error -match glob -result {model run bad.sh +amp=0.002 failed: params.txt: no key pulse_ns}

test model-error-word {a run that prints an error fails} -body {
    modelrun::model [stand_in word.sh "Error: stimulus short" 0] {}
} -returnCodes error -match glob -result {*printed an error}

test model-missing {a model that is not built fails} -body {
    modelrun::model [file join $scratch no_model] {}
} -returnCodes error -match glob -result {model * is not built (make model)}

# Bit errors through the project's counter
test errors-clean {the right DATA has no error and its latency} -body {
    dict get [modelrun::bit_errors $stimulus [data_file clean.txt 101011100010] 1.8]
} -result {bits 12 errors 0 latency_us 1.2010}

test errors-wrong {two flipped bits are two errors} -body {
    dict get [modelrun::bit_errors $stimulus [data_file wrong.txt 101011101000] 1.8] errors
} -result 2

test errors-stuck {DATA stuck low still has its wrong bits counted} -body {
    set path [write_file stuck.txt "0 0\n1.2e-4 0\n"]
    dict get [modelrun::bit_errors $stimulus $path 1.8]
} -result {bits 12 errors 6 latency_us {}}

test errors-garbled {a garbled DATA file fails} -body {
    modelrun::bit_errors $stimulus [write_file garbled_data.txt "0 0\n1e-6 high\n"] 1.8
} -returnCodes error -match glob -result {bit counter failed on *line 2 is not a time and a value*}

cleanupTests
