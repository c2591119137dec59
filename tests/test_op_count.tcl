# scripts/op_count.tcl on ngspice logs of the small circuits in tests/cases/op_count

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases op_count]
set script [file join $root scripts op_count.tcl]

::tcltest::configure -tmpdir [file join $root build tests_op_count]
file mkdir [file join $root build tests_op_count]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# runs one case in ngspice, as signoff does with both streams in one log, and returns the log's path
proc run_case {name {log_name ""}} {
    if {$log_name eq ""} { set log_name $name.log }
    set log [file join [::tcltest::temporaryDirectory] $log_name]
    catch {exec ngspice -b [file join $::cases $name.sp] > $log 2>@1}
    return $log
}

# exit code and the counts of the total row
proc count {args} {
    set code [catch {exec tclsh $::script {*}$args 2>@1} output options]
    if {$code} { set code [lindex [dict get $options -errorcode] end] }
    set totals {}
    if {[regexp -line {^total\s+(.*)$} $output -> numbers]} { set totals [regexp -all -inline {\d+} $numbers] }
    return [list $code $totals]
}

test count-1 {two points by plain Newton: none stepped, exit 0} -body {
    count [run_case direct]
} -result {0 {2 0 0 0 0 0}}

test count-2 {plain Newton skipped: one dynamic gmin stepping, exit 1} -body {
    count [run_case stepped]
} -result {1 {1 1 0 0 0 0}}

test count-3 {every rung down to the transient fallback} -body {
    count [run_case fallback]
} -result {1 {1 1 1 1 1 0}}

test count-4 {transient fallback deselected: the point fails} -body {
    count [run_case failed]
} -result {1 {1 1 1 1 0 1}}

test count-5 {a folder stands for its run.log files, which add up} -body {
    set folder [file join [::tcltest::temporaryDirectory] folder]
    file mkdir [file join $folder a] [file join $folder b]
    file copy -force [run_case direct] [file join $folder a run.log]
    file copy -force [run_case fallback] [file join $folder b run.log]
    count $folder
} -result {1 {3 1 1 1 1 0}}

test count-6 {a missing log fails} -body {
    lindex [count [file join [::tcltest::temporaryDirectory] nothere.log]] 0
} -result 2

test count-7 {a log with no analysis fails} -body {
    set log [file join [::tcltest::temporaryDirectory] empty.log]
    write_file $log "Note: No compatibility mode selected!\nCircuit: garbled\n"
    lindex [count $log] 0
} -result 2

test count-8 {a folder with no run.log fails} -body {
    set folder [file join [::tcltest::temporaryDirectory] nologs]
    file mkdir $folder
    lindex [count $folder] 0
} -result 2

test count-9 {no argument fails} -body {
    lindex [count] 0
} -result 2

foreach entry [glob -nocomplain -directory [::tcltest::temporaryDirectory] *] { file delete -force $entry }
cleanupTests
