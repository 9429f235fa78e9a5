# ngspice run helper tests

package require tcltest
namespace import ::tcltest::*
file mkdir [file join [pwd] build tests]
configure -tmpdir [file join [pwd] build tests] {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools spicerun.tcl]

set log [join {
    "Circuit: pohdem model bench"
    "tfall               =  6.793701e-07"
    "pulse_ns = 100.022"
    "trigger_count = 4"
    "  trigger_ns =  24.3166  "
    "width = 1.5e3"
    "Note: Simulation executed from .control section"
} \n]

# Figures
test figures-known {each figure is read once, spaces and exponents allowed} -body {
    spicerun::figures $log {pulse_ns trigger_ns trigger_count width}
} -result {pulse_ns 100.022 trigger_ns 24.3166 trigger_count 4.0 width 1500.0}

test figures-whole-name {a name is not found inside a longer one} -body {
    spicerun::figures "trigger_ns = 24.3\n" {ns}
} -returnCodes error -result {no figure ns in the log}

test figures-missing {a figure that is not printed fails} -body {
    spicerun::figures $log {pulse_ns fc_khz}
} -returnCodes error -result {no figure fc_khz in the log}

test figures-garbled {a value that is not a number fails} -body {
    spicerun::figures "pulse_ns = 1.2.3\n" {pulse_ns}
} -returnCodes error -result {figure pulse_ns is not a number: '1.2.3'}

test figures-nan {nan is not a number} -body {
    spicerun::figures "pulse_ns = nan\n" {pulse_ns}
} -returnCodes error -result {figure pulse_ns is not a number: 'nan'}

test figures-twice {a figure printed twice fails, even with the same value} -body {
    spicerun::figures "pulse_ns = 100\npulse_ns = 100\n" {pulse_ns}
} -returnCodes error -result {figure pulse_ns is printed 2 times}

test figures-dot {a dot in a name is not a wildcard} -body {
    spicerun::figures "pulseXns = 100\n" {pulse.ns}
} -returnCodes error -result {no figure pulse.ns in the log}

# Log checks
test log-clean {a clean log passes} -body {
    spicerun::check_log $log
} -result {}

test log-error {an ngspice error fails with its line} -body {
    spicerun::check_log "Circuit: x\nError: no such vector v(y)\n"
} -returnCodes error -result {log line 2: Error: no such vector v(y)}

test log-fallback {an operating point found by the transient fallback fails} -body {
    spicerun::check_log "Warning: gmin stepping failed\nNote: Transient op started\n"
} -returnCodes error -result {log line 2: Note: Transient op started}

test log-timestep {a transient that stops on its time step fails} -body {
    spicerun::check_log "doAnalyses: TRAN:  Timestep too small; time = 1e-07\n"
} -returnCodes error -match glob -result {log line 1: doAnalyses: TRAN:  Timestep too small*}

test log-names {figure names that hold err are not errors} -body {
    spicerun::check_log "gain_err_pct = 1.0\nthr_err_mv = 0.1\nerror_pct = 2\n"
} -result {}

# Decks
test deck-text {includes are made absolute and control lines framed} -body {
    spicerun::deck "Title" {/a/header.spice /b/cells.spice} {"set num_threads=1" "op"}
} -result "Title\n.include /a/header.spice\n.include /b/cells.spice\n.control\nset num_threads=1\nop\n.endc\n.end\n"

# Runs of a small deck without the kit
test run-known {a divider gives its known voltage} -setup {
    set folder [file join [temporaryDirectory] spicerun_known]
    file mkdir $folder
} -body {
    set text "Divider\nV1 a 0 1.2\nR1 a b 3k\nR2 b 0 1k\n.control\nop\nlet vb = v(b)\necho \"vb_v = \$&vb\"\n.endc\n.end\n"
    set output [spicerun::run $folder divider $text]
    format %.6f [dict get [spicerun::figures $output vb_v] vb_v]
} -cleanup {
    file delete -force $folder
} -result 0.300000

test run-error {a deck with an unknown vector fails} -setup {
    set folder [file join [temporaryDirectory] spicerun_error]
    file mkdir $folder
} -body {
    set text "Divider\nV1 a 0 1.2\nR1 a b 3k\nR2 b 0 1k\n.control\nop\nlet vb = v(nosuch)\n.endc\n.end\n"
    spicerun::run $folder broken $text
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {broken: log line *}

test run-no-folder {a missing run folder fails} -body {
    spicerun::run /nonexistent/folder divider "Divider\n.end\n"
} -returnCodes error -match glob -result {*nonexistent*}

# Environment
test environment-missing {without signoff's variables the run fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    spicerun::environment
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set: run this through signoff}

test environment-unreadable {a header that cannot be read fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    set ::env(SIGNOFF_HEADER) /nonexistent/header.spice
    set ::env(SIGNOFF_NETLIST) [makeFile "* cells\n" cells.spice]
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_CORNER) tt
} -body {
    spicerun::environment
} -cleanup {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
} -returnCodes error -result {the header /nonexistent/header.spice cannot be read}

test environment-vdd {a supply that is not a number fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    set ::env(SIGNOFF_HEADER) [makeFile "* header\n" header.spice]
    set ::env(SIGNOFF_NETLIST) [makeFile "* cells\n" cells.spice]
    set ::env(SIGNOFF_VDD) 1.8V
    set ::env(SIGNOFF_CORNER) tt
} -body {
    spicerun::environment
} -cleanup {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_VDD is not a supply voltage: '1.8V'}

test environment-known {the folder, files, supply and corner are returned} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    set ::env(SIGNOFF_HEADER) [makeFile "* header\n" header.spice]
    set ::env(SIGNOFF_NETLIST) [makeFile "* cells\n" cells.spice]
    set ::env(SIGNOFF_VDD) 1.62
    set ::env(SIGNOFF_CORNER) ss_cold
} -body {
    set result [spicerun::environment]
    list [dict get $result vdd] [dict get $result corner] [file tail [dict get $result netlist]]
} -cleanup {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
} -result {1.62 ss_cold cells.spice}

cleanupTests
