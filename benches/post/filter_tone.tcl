# Image rejection and gain of benches/filter_tone.sp by 20 mV tones and by AC at the same code

source [file join [file dirname [info script]] common.tcl]

post {
    set tone [measure::tone_figures [table tone_plus.txt] [table tone_minus.txt] 2e6]
    set ac [measure::ac_figures [table ac_plus.txt] [table ac_minus.txt] 2e6]
    measure::report irr_tone_db [dict get $tone irr_db]
    measure::report irr_ac_db [dict get $ac irr_db]
    measure::report irr_method_diff_db [expr {abs([dict get $tone irr_db] - [dict get $ac irr_db])}]
    measure::report gain_tone_db [dict get $tone gain_db]
    measure::report gain_ac_db [dict get $ac gain_db]
}
