# Passband gain with sel 3 against sel 0, from the two tone runs of benches/testpin.sp

source [file join [file dirname [info script]] common.tcl]

post {
    foreach selection {0 3} {
        set run [table tone_sel$selection.txt]
        set time [measure::column $run time]
        set output [measure::amplitude $time [measure::column $run out_i] 2e6]
        set input [measure::amplitude $time [measure::column $run in_i] 2e6]
        set gain($selection) [expr {$output / $input}]
        measure::report gain_sel${selection}_db [measure::db $gain($selection)]
    }
    measure::report gain_shift_db [measure::gain_match_db $gain(0) $gain(3)]
}
