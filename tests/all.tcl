# Runs every tests/test_*.tcl and prints one closing count

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $folder test_*.tcl]] {
    puts "--- [file tail $file]"
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$status && !$fail} {
            puts "[file tail $file] exited with an error after its tests"
            incr failed
        }
    } else {
        puts "[file tail $file] ran no tests or crashed"
        incr failed
    }
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
