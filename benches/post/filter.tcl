# Image rejection and passband gain from the AC runs of benches/filter.sp, supply current from its transient

source [file join [file dirname [info script]] common.tcl]

post {
    set figures [measure::ac_figures [table ac_plus.txt] [table ac_minus.txt] 2e6]
    measure::report irr_db [dict get $figures irr_db]
    measure::report gain_db [dict get $figures gain_db]
    set supply [table idd.txt]
    measure::report idd_ua [expr {1e6 * [measure::mean [measure::column $supply time] [measure::column $supply idd]]}]
}
