# IM3 of the two-tone run: the worst in-band product of I and Q over the weaker tone

source [file join [file dirname [info script]] common.tcl]

post {
    set run [table im3.txt]
    set time [measure::column $run time]
    set worst {}
    foreach channel {out_i out_q} {
        set values [measure::column $run $channel]
        set tones {}
        foreach frequency {1.9e6 2.1e6 1.7e6 2.3e6} {
            lappend tones [measure::amplitude $time $values $frequency]
        }

        # Both tones lie in the passband, so a tone 6 dB below the other was driven at -f.
        lassign $tones tone_low tone_high
        if {min($tone_low, $tone_high) < 0.5 * max($tone_low, $tone_high)} {
            measure::fail [format "%s tones of %.3g and %.3g V differ by more than 6 dB: is one tone at -f?" \
                $channel $tone_low $tone_high]
        }
        lappend worst [measure::im3_dbc {*}$tones]
    }
    measure::report im3_dbc [::tcl::mathfunc::max {*}$worst]
}
