# Model runs for the sensitivity and cross-check scripts

package require Tcl 8.6

namespace eval modelrun {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc modelrun::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

# Last line of a failed command's output, less Tcl's own note of the exit
proc modelrun::last_line {output} {
    set lines [split [string trim [regsub {\n?child process exited abnormally$} [string trim $output] ""]] \n]
    return [lindex $lines end]
}

proc modelrun::read_text {path what} {
    if {![file readable $path]} {
        error "$what $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a parameter file of name = value lines, # comments and blank lines
proc modelrun::read_params {path} {
    set values [dict create]
    set number 0
    foreach line [split [read_text $path "parameter file"] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value] || ![finite $value]} {
            error "parameter file $path line $number is not a name and a number: '$line'"
        }
        if {[dict exists $values $name]} {
            error "parameter file $path gives $name twice"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "parameter file $path holds no parameter"
    }
    return $values
}

# Take every figure of one name from a log of name = number lines; exactly one must be there
proc modelrun::figure {text name {what "output"}} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $found] == 0} {
        error "$what has no $name"
    }
    if {[llength $found] > 2} {
        error "$what gives $name [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![finite $value]} {
        error "$what gives $name as '$value', not a number"
    }
    return $value
}

# Add the limiter's noise from the noise bench's log to the model bench's parameters
proc modelrun::merge_noise {params_path noise_log out} {
    set params [read_params $params_path]
    foreach name {noise_nv noise_bw_mhz} {
        if {[dict exists $params $name]} {
            error "parameter file $params_path already gives $name"
        }
    }
    set log [read_text $noise_log "noise log"]
    set density [figure $log noise_nv "noise log $noise_log"]
    set bandwidth [figure $log noise_bw_mhz "noise log $noise_log"]
    if {$density <= 0 || $bandwidth <= 0} {
        error "noise log $noise_log gives a density or bandwidth of zero or less"
    }
    dict set params noise_nv $density
    dict set params noise_bw_mhz $bandwidth

    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel "# Model parameters from $params_path, with the limiter noise from $noise_log"
    dict for {name value} $params {
        puts $channel "$name = $value"
    }
    close $channel
    return $params
}

# Run the model with plusargs; any failure or a figure left out stops the caller
proc modelrun::model {binary arguments} {
    if {![file executable $binary]} {
        error "model $binary is not built (make model)"
    }
    if {[catch {exec $binary {*}$arguments 2>@1} output options]} {
        error "model run [file tail $binary] $arguments failed: [last_line $output]"
    }
    if {[regexp {[Ee]rror} $output]} {
        error "model run [file tail $binary] $arguments printed an error"
    }
    return $output
}

# Run the project's bit counter and return whether it stopped, and its output. A DATA that never
# switches near a pattern edge still has its bits counted, which the counter prints before it
# stops. Any other stop is an error carrying the counter's last line.
proc modelrun::run_counter {stimulus data vdd} {
    variable root
    set command [list [info nameofexecutable] [file join $root tools biterrors.tcl] \
        -stimulus $stimulus -data $data -latency 1.2e-6 -vdd $vdd]
    set failed [catch {exec {*}$command 2>@1} output]
    if {$failed && ![string match "*no DATA edge within a bit of any pattern transition*" $output]} {
        error [last_line $output]
    }
    return [list $failed $output]
}

# Count bit errors with the project's counter
proc modelrun::bit_errors {stimulus data vdd} {
    if {[catch {run_counter $stimulus $data $vdd} result]} {
        error "bit counter failed on $data: $result"
    }
    lassign $result failed output
    if {![regexp -line {^sent\s+([01]+)$} $output -> sent]} {
        error "bit counter printed no sent bits for $data"
    }
    set errors [figure $output bit_errors "bit counter on $data"]
    if {$errors < 0 || $errors != int($errors)} {
        error "bit counter gives $errors errors for $data"
    }
    set result [dict create bits [string length $sent] errors [expr {int($errors)}] latency_us {}]
    if {!$failed} {
        dict set result latency_us [figure $output latency_us "bit counter on $data"]
    }
    return $result
}
