# Input-referred noise from the output noise of I and the positive-frequency gain

source [file join [file dirname [info script]] common.tcl]

post {
    set noise [table output_noise.txt]
    set gain [table gain_plus.txt]
    set output_rms [measure::band_rms [measure::column $noise frequency] \
        [measure::column $noise onoise_spectrum] 1.5e6 2.5e6]
    set gain_plus [lindex [measure::column $gain gain_plus] 0]
    measure::report noise_uvrms [expr {1e6 * [measure::input_noise $output_rms $gain_plus]}]
    measure::report gain_plus_db [measure::db $gain_plus]
}
