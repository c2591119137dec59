# Worst differential output offset of I and Q, mean over the last microsecond

source [file join [file dirname [info script]] common.tcl]

post {
    set run [table offset.txt]
    set time [measure::column $run time]
    set offset_i [measure::mean $time [measure::column $run out_i]]
    set offset_q [measure::mean $time [measure::column $run out_q]]
    measure::report offset_i_mv [expr {1e3 * $offset_i}]
    measure::report offset_q_mv [expr {1e3 * $offset_q}]
    measure::report offset_mv [expr {1e3 * [measure::worst_abs $offset_i $offset_q]}]
}
