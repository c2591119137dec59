# Passband gain, lowpass I/Q gains and shorted-input offset, read in the strobe windows of pp_sequencer

source [file join [file dirname [info script]] common.tcl]

set tone_hz 2e6

# Modes in the order that the sequencer takes them, with the levels of xcouple_off and
# inputs_short that each needs. The shorted mode leaves xcouple_off to the sequencer.
set modes {normal {0 0} lowpass {1 0} shorted {- 1}}

# With the cross-coupling off, +2 MHz lies 24 dB down the 0.5 MHz lowpass. With it on, the tone is in
# the passband.
set lowpass_drop_min_db 12.0

# An unshorted filter passes the tone at the passband gain.
set short_leakage_limit_db -40.0

# The mode changes at the clock edge that ends the strobe, and pins of unequal load cross the
# threshold in either order, so the last clock cycle of each strobe is left out.
set clock_period 20e-9

# A mode that has not settled by its strobe shows as a change between the first and last two periods.
set settle_limit_db 0.05
set drift_limit_mv 0.5

proc level_in {time values window threshold} {
    lassign [measure::span_indices $time {*}$window] first last
    set slice [lrange $values $first $last]
    set low [measure::lowest {*}$slice]
    set high [measure::highest {*}$slice]
    if {($low > $threshold) != ($high > $threshold)} { return changes }
    return [expr {$high > $threshold}]
}

# index ranges of the whole window, its first two periods and its last two
proc parts {first end periods} {
    if {$periods < 4} { measure::fail "the strobe window holds $periods periods of the tone, at least 4 are needed" }
    set two [expr {round(2 * ($end - $first) / double($periods))}]
    return [list $first $end $first [expr {$first + $two}] [expr {$end - $two}] $end]
}

proc tone_gain {time output input first end periods} {
    set gains {}
    foreach {from to} [parts $first $end $periods] {
        set t [lrange $time $from $to]
        lappend gains [expr {[measure::amplitude $t [lrange $output $from $to] $::tone_hz] /
            [measure::amplitude $t [lrange $input $from $to] $::tone_hz]}]
    }
    return $gains
}

post {
    set run [table testmode.txt]
    set time [measure::column $run time]
    set strobe [measure::column $run strobe_level]
    set threshold [expr {0.5 * [measure::highest {*}$strobe]}]
    if {$threshold < 0.4} { measure::fail "strobe never rises (highest [format %.3g [expr {2 * $threshold}]] V)" }

    # strobe windows and the modes inside them
    set windows [measure::high_windows $time $strobe $threshold]
    if {[llength $windows] != [dict size $modes]} {
        measure::fail "[llength $windows] strobe windows, one for each of the [dict size $modes] modes expected"
    }
    if {[measure::highest {*}[measure::column $run error_level]] > $threshold} { measure::fail "error was raised" }
    foreach {mode levels} $modes strobe_window $windows {
        lassign $strobe_window rise fall
        set window [list $rise [expr {$fall - $clock_period}]]
        if {[level_in $time [measure::column $run busy_level] $window $threshold] ne "1"} {
            measure::fail "busy is not high throughout the $mode strobe"
        }
        foreach pin {xcouple short} expected $levels {
            set level [level_in $time [measure::column $run ${pin}_level] $window $threshold]
            if {$level eq "changes"} { measure::fail "the $pin pin changes during the $mode strobe" }
            if {$expected ne "-" && $level != $expected} {
                measure::fail "the $pin pin is $level during the $mode strobe, $expected expected"
            }
        }
        set span($mode) [measure::whole_periods $time {*}$window $tone_hz]
    }

    # tone gains
    set out_i [measure::column $run out_i]
    set out_q [measure::column $run out_q]
    set in_i [measure::column $run in_i]
    set in_q [measure::column $run in_q]
    set settle 0.0
    foreach {name mode output input} {normal_i normal out_i in_i normal_q normal out_q in_q
        lowpass_i lowpass out_i in_i lowpass_q lowpass out_q in_q shorted_i shorted out_i in_i
        shorted_q shorted out_q in_q} {
        lassign [tone_gain $time [set $output] [set $input] {*}$span($mode)] gain($name) early late
        if {$mode ne "shorted"} {
            set settle [measure::highest $settle [expr {abs([measure::db [expr {$late / $early}]])}]]
        }
    }
    measure::report gain_db [measure::db $gain(normal_i)]
    measure::report lowpass_gain_i_db [measure::db $gain(lowpass_i)]
    measure::report lowpass_gain_q_db [measure::db $gain(lowpass_q)]
    measure::report settle_db $settle
    if {$settle > $settle_limit_db} {
        measure::fail "the tone changes by [format %.3f $settle] dB within a strobe window: hold_cycles too short"
    }
    set drop [measure::lowest [expr {[measure::db $gain(normal_i)] - [measure::db $gain(lowpass_i)]}] \
        [expr {[measure::db $gain(normal_q)] - [measure::db $gain(lowpass_q)]}]]
    if {$drop < $lowpass_drop_min_db} {
        measure::fail "the lowpass gains lie only [format %.1f $drop] dB below the normal ones: xcouple_off does not act"
    }
    measure::report gain_match_db [measure::gain_match_db $gain(lowpass_i) $gain(lowpass_q)]

    # offset with shorted inputs
    set leakage [measure::highest [measure::db [expr {$gain(shorted_i) / $gain(normal_i)}]] \
        [measure::db [expr {$gain(shorted_q) / $gain(normal_q)}]]]
    measure::report short_leakage_db $leakage
    if {$leakage > $short_leakage_limit_db} {
        measure::fail "the tone reaches the outputs at [format %.1f $leakage] dB with the inputs shorted: inputs_short is not taken"
    }
    set drift 0.0
    foreach channel {i q} {
        set means {}
        foreach {from to} [parts {*}$span(shorted)] {
            lappend means [measure::mean [lrange $time $from $to] [lrange [set out_$channel] $from $to]]
        }
        lassign $means offset($channel) early late
        set drift [measure::highest $drift [expr {1e3 * abs($late - $early)}]]
    }
    measure::report offset_i_mv [expr {1e3 * $offset(i)}]
    measure::report offset_q_mv [expr {1e3 * $offset(q)}]
    measure::report drift_mv $drift
    if {$drift > $drift_limit_mv} {
        measure::fail "the offset drifts by [format %.2f $drift] mV within the strobe window: hold_cycles too short"
    }
    measure::report offset_mv [expr {1e3 * [measure::worst_abs $offset(i) $offset(q)]}]
}
