# Run every test file and total the results

package require tcltest
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
foreach file [lsort [glob -directory $here *.test]] {
    puts "tests: [file tail $file]"
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "tests: [file tail $file] gave no totals"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    incr skipped $skip
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
