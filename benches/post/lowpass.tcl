# I and Q gain match of the two real lowpass channels at 100 kHz, each driven alone

source [file join [file dirname [info script]] common.tcl]

# With the cross-coupling on, a channel driven alone reaches the other one at about -7 dB here.
set leakage_limit_db -40.0

post {
    set run_i [table lowpass_i.txt]
    set run_q [table lowpass_q.txt]
    set gain_i [lindex [measure::column $run_i gain_i] 0]
    set gain_q [lindex [measure::column $run_q gain_q] 0]
    set leakage_iq [measure::leakage_db $gain_i [lindex [measure::column $run_i cross_q] 0]]
    set leakage_qi [measure::leakage_db $gain_q [lindex [measure::column $run_q cross_i] 0]]
    set leakage [measure::highest $leakage_iq $leakage_qi]
    measure::report lowpass_gain_i_db [measure::db $gain_i]
    measure::report lowpass_gain_q_db [measure::db $gain_q]
    measure::report leakage_iq_db $leakage_iq
    measure::report leakage_qi_db $leakage_qi
    measure::report leakage_db $leakage
    if {$leakage > $leakage_limit_db} {
        measure::fail "leakage between I and Q of [format %.1f $leakage] dB: the cross-coupling is not off"
    }
    measure::report gain_match_db [measure::gain_match_db $gain_i $gain_q]
}
