# The lower loop gain and phase margin of the two CMFB loops, their control voltages and CM errors

source [file join [file dirname [info script]] common.tcl]

post {
    set loops [table cmfb_loops.txt]
    if {[llength [measure::column $loops loop]] != 2} { measure::fail "expected two loops" }
    foreach figure {loop_gain_db phase_margin_deg ctl_v cm_error_mv} {
        foreach number [measure::column $loops loop] value [measure::column $loops $figure] {
            measure::report ${figure}_node$number $value
        }
    }
    measure::report loop_gain_db [measure::lowest {*}[measure::column $loops loop_gain_db]]
    measure::report phase_margin_deg [measure::lowest {*}[measure::column $loops phase_margin_deg]]
    measure::report cm_error_mv [measure::worst_abs {*}[measure::column $loops cm_error_mv]]
}
