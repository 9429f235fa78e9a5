# Tool tests

package require tcltest

set here [file dirname [file normalize [info script]]]
set failed 0
set passed 0
foreach file [lsort [glob -directory $here *.test]] {
    puts "running [file tail $file]"
    set output [exec [info nameofexecutable] $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "no tcltest summary from [file tail $file]"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
