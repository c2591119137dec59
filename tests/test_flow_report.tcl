# Known-answer tests of the slack and violation reading of the sequencer's flow

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_report.tcl]
set cases [file join $root tests cases flow]

proc slack_of {name} {
    flowreport::corner_slack [flowreport::read_file [file join $::cases $name]]
}

test slack-1 {every group at both corners, read from a report of the flow} -body {
    set slack [slack_of slack_slow_setup_fast_hold.rpt]
    list [dict get $slack slow setup] [dict get $slack slow hold] \
        [dict get $slack fast setup] [dict get $slack fast hold]
} -result {{14.956 8.337} {3.035 0.776} {15.468 13.599} {3.578 0.105}}

test worst-1 {worst setup at slow and worst hold at fast} -body {
    set slack [slack_of slack_slow_setup_fast_hold.rpt]
    list [flowreport::worst $slack setup] [flowreport::worst $slack hold]
} -result {{8.337 slow} {0.105 fast}}

test worst-2 {worst setup at fast and worst hold at slow, groups in the other order} -body {
    set slack [slack_of slack_fast_setup_slow_hold.rpt]
    list [flowreport::worst $slack setup] [flowreport::worst $slack hold]
} -result {{7.65 fast} {0.412 slow}}

test worst-3 {negative slack keeps its sign} -body {
    set slack [slack_of slack_negative.rpt]
    list [flowreport::worst $slack setup] [flowreport::worst $slack hold]
} -result {{-1.25 slow} {-0.042 fast}}

test slack-2 {a report without the fast corner fails} -body {
    slack_of slack_no_fast_corner.rpt
} -returnCodes error -result {no setup slack at the fast corner in the slack report}

test slack-3 {a garbled slack fails} -body {
    slack_of slack_garbled.rpt
} -returnCodes error -match glob -result {unreadable line*8.3x7*}

test slack-4 {a tool error inside the report fails} -body {
    slack_of slack_tool_error.rpt
} -returnCodes error -match glob -result {unreadable line*ERROR STA-0562*}

test slack-5 {a missing report fails} -body {
    slack_of no_such_report.rpt
} -returnCodes error -match glob -result {no report *no_such_report.rpt}

test slack-6 {an empty report fails} -body {
    flowreport::corner_slack ""
} -returnCodes error -result {no setup slack at the slow corner in the slack report}

test violations-1 {a clean route reads the last count, not the first iterations} -body {
    flowreport::violations [file join $cases route_clean.log] [file join $cases drc_clean.rpt]
} -result 0

test violations-2 {three violations in the log and in the DRC report} -body {
    flowreport::violations [file join $cases route_three.log] [file join $cases drc_three.rpt]
} -result 3

test violations-3 {a log and a DRC report that disagree fail} -body {
    flowreport::violations [file join $cases route_clean.log] [file join $cases drc_three.rpt]
} -returnCodes error -match glob -result {the route log counts 0 violations and *drc_three.rpt lists 3}

test violations-4 {an unfinished route fails} -body {
    flowreport::violations [file join $cases route_unfinished.log] [file join $cases drc_clean.rpt]
} -returnCodes error -match glob -result {detailed routing did not complete*}

test violations-5 {a missing DRC report fails} -body {
    flowreport::violations [file join $cases route_clean.log] [file join $cases no_such.rpt]
} -returnCodes error -match glob -result {no report *no_such.rpt}

test violations-6 {a log without a count fails} -body {
    flowreport::violations [file join $cases slack_negative.rpt] [file join $cases drc_clean.rpt]
} -returnCodes error -match glob -result {no violation count in *}

cleanupTests
