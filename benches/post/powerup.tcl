# Idle swing after power-up and image rejection of the tones that follow, from benches/powerup.sp

source [file join [file dirname [info script]] common.tcl]

post {
    set log [file join [run_folder] run.log]
    set windows {}
    foreach key {swing_from swing_to plus_from plus_to minus_from minus_to} {
        dict set windows $key [measure::logged $log ${key}_s]
    }
    set figures [measure::power_up_figures [table power_up.txt] $windows 2e6]
    measure::report swing_mv [expr {1e3 * [dict get $figures swing]}]
    measure::report irr_db [dict get $figures irr_db]
    measure::report gain_db [dict get $figures gain_db]
}
