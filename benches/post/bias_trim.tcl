# Trim curve of the bias alone from the 16 codes that benches/bias_trim.sp prints

source [file join [file dirname [info script]] common.tcl]

post {
    set steps [measure::trim_steps [measure::by_code [file join [run_folder] run.log] gm_us]]
    measure::report gm_ratio [dict get $steps ratio]
    measure::report gm_step_max_pct [dict get $steps step_max_pct]
    measure::report gm_step_min_pct [dict get $steps step_min_pct]
}
