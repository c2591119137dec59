# I and Q gain match of the two real lowpass channels at 100 kHz

source [file join [file dirname [info script]] common.tcl]

post {
    set run [table lowpass.txt]
    set gain_i [lindex [measure::column $run gain_i] 0]
    set gain_q [lindex [measure::column $run gain_q] 0]
    measure::report lowpass_gain_i_db [measure::db $gain_i]
    measure::report lowpass_gain_q_db [measure::db $gain_q]
    measure::report gain_match_db [measure::gain_match_db $gain_i $gain_q]
}
