# Image rejection, passband gain and supply current from the two tone runs of benches/filter.sp

source [file join [file dirname [info script]] common.tcl]

post {
    set plus [table tone_plus.txt]
    set minus [table tone_minus.txt]
    foreach run {plus minus} {
        set time [measure::column [set $run] time]
        foreach channel {out_i out_q in_i} {
            set amplitude($run,$channel) [measure::amplitude $time [measure::column [set $run] $channel] 2e6]
        }
    }
    measure::report irr_db [measure::image_rejection_db $amplitude(plus,out_i) $amplitude(plus,out_q) \
        $amplitude(minus,out_i) $amplitude(minus,out_q)]
    measure::report gain_db [measure::db [expr {$amplitude(plus,out_i) / $amplitude(plus,in_i)}]]
    measure::report idd_ua [expr {1e6 * [measure::mean [measure::column $plus time] [measure::column $plus idd]]}]
}
