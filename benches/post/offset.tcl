# Worst differential output offset of I and Q, mean over the last microsecond, and the share of a
# step on the pins that reaches the outputs with the inputs shorted

source [file join [file dirname [info script]] common.tcl]

# An unshorted filter passes 3 to 8 % of a DC step, because its DC gain sits about 25 dB below
# the passband; shorted inputs pass nothing measurable.
set through_limit_pct 0.5

post {
    set run [table offset.txt]
    set step [table offset_step.txt]
    set time [measure::column $run time]
    set step_time [measure::column $step time]
    foreach channel {i q} {
        set offset_$channel [measure::mean $time [measure::column $run out_$channel]]
        set through_$channel [measure::through_pct \
            [set offset_$channel] [measure::mean $step_time [measure::column $step out_$channel]] \
            [measure::mean $time [measure::column $run pins_$channel]] \
            [measure::mean $step_time [measure::column $step pins_$channel]]]
    }
    measure::report offset_i_mv [expr {1e3 * $offset_i}]
    measure::report offset_q_mv [expr {1e3 * $offset_q}]
    measure::report short_through_i_pct $through_i
    measure::report short_through_q_pct $through_q
    set through [measure::worst_abs $through_i $through_q]
    measure::report short_through_pct $through
    if {$through > $through_limit_pct} {
        measure::fail "[format %.1f $through] % of a step on the pins reaches the outputs: inputs_short is not taken"
    }
    measure::report offset_mv [expr {1e3 * [measure::worst_abs $offset_i $offset_q]}]
}
