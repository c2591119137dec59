# Known-answer tests of the testmode measurement on synthetic sequencer runs

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]

::tcltest::configure -tmpdir [file join $root build tests_testmode]
file mkdir [file join $root build tests_testmode]

proc scratch {} {
    set folder [file join [::tcltest::temporaryDirectory] run[clock microseconds]]
    file mkdir $folder
    return $folder
}

proc post_figures {folder} {
    return [exec tclsh [file join $::root benches post testmode.tcl] $folder]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { error "no figure $name" }
    return $value
}

# A run of three modes of 5 us from 0.2 us, each strobed for its second half, on a 5 ns grid with
# 20 mV I/Q tones at +2 MHz. Each mode gives the I and Q outputs a gain, a phase and an offset in
# volts; edits override single entries (a level of a pin in a mode, strobe windows, settling).
proc testmode_table {path {edits {}}} {
    set setup {
        normal {gain_i 0.95 gain_q 0.95 offset_i 0 offset_q 0 xcouple 0 short 0}
        lowpass {gain_i 0.063 gain_q 0.063 offset_i 0 offset_q 0 xcouple 1 short 0}
        shorted {gain_i 1e-4 gain_q 1e-4 offset_i 0 offset_q 0 xcouple 0 short 1}
        strobe {0.2e-6 5.2e-6 10.2e-6}
        settle_tau 0
        error_at -1
        end 15.3e-6
    }
    foreach {key value} $edits { dict set setup {*}$key $value }
    set handle [open $path w]
    puts $handle " time out_i out_q in_i in_q strobe_level busy_level error_level xcouple_level short_level"
    set omega [expr {2 * acos(-1) * 2e6}]
    set end [dict get $setup end]
    set tau [dict get $setup settle_tau]
    for {set i 0} {$i * 5e-9 <= $end + 1e-12} {incr i} {
        set t [expr {$i * 5e-9}]
        set index [expr {$t < 0.2e-6 ? 0 : min(2, int(($t - 0.2e-6) / 5e-6))}]
        set mode [lindex {normal lowpass shorted} $index]
        set start [expr {0.2e-6 + 5e-6 * $index}]
        set strobe 0.0
        foreach begin [dict get $setup strobe] {
            if {$t >= $begin + 2.5e-6 && $t < $begin + 5e-6} { set strobe 1.8 }
        }
        set busy [expr {$t >= 0.2e-6 && $t < 15.2e-6 ? 1.8 : 0.0}]
        set error [expr {[dict get $setup error_at] >= 0 && abs($t - [dict get $setup error_at]) < 10e-9 ? 1.8 : 0.0}]
        set settling [expr {$tau > 0 ? 1 + 4 * exp(-($t - $start) / $tau) : 1}]
        set values [list $t]
        foreach channel {i q} shift {0 90} {
            set gain [expr {[dict get $setup $mode gain_$channel] * $settling}]
            lappend values [expr {[dict get $setup $mode offset_$channel] +
                0.02 * $gain * cos($omega * $t - ($shift + 30) * acos(-1) / 180)}]
        }
        lappend values [expr {0.02 * cos($omega * $t)}] [expr {0.02 * sin($omega * $t)}] $strobe $busy $error
        foreach pin {xcouple short} {
            lappend values [expr {$t >= 0.2e-6 && [dict get $setup $mode $pin] ? 1.8 : 0.0}]
        }
        puts $handle " [join $values { }]"
    }
    close $handle
}

proc run {{edits {}}} {
    set folder [scratch]
    testmode_table [file join $folder testmode.txt] $edits
    return [post_figures $folder]
}

test testmode-1 {gains and offsets of a known run} -body {
    set result [run {{normal gain_i} 0.891 {lowpass gain_i} 0.0631 {lowpass gain_q} 0.0595
        {shorted offset_i} 0.0042 {shorted offset_q} -0.0013}]
    list [format %.2f [figure $result gain_db]] [format %.2f [figure $result lowpass_gain_i_db]] \
        [format %.2f [figure $result lowpass_gain_q_db]] [format %.3f [figure $result gain_match_db]] \
        [format %.2f [figure $result offset_i_mv]] [format %.2f [figure $result offset_q_mv]] \
        [format %.2f [figure $result offset_mv]]
} -result {-1.00 -24.00 -24.51 0.510 4.20 -1.30 4.20}

test testmode-2 {gain match in the other order} -body {
    format %.3f [figure [run {{lowpass gain_i} 0.0595 {lowpass gain_q} 0.0631}] gain_match_db]
} -result 0.510

test testmode-3 {worst offset, Q worse and negative} -body {
    format %.2f [figure [run {{shorted offset_i} 0.003 {shorted offset_q} -0.0071}] offset_mv]
} -result 7.10

test testmode-4 {worst offset, I worse and negative} -body {
    format %.2f [figure [run {{shorted offset_i} -0.0071 {shorted offset_q} 0.003}] offset_mv]
} -result 7.10

test testmode-5 {the passband gain is read in the first window, not in the others} -body {
    format %.2f [figure [run {{normal gain_i} 0.5 {lowpass gain_i} 0.03 {lowpass gain_q} 0.03}] gain_db]
} -result -6.02

test testmode-6 {the cross-coupling left on fails} -body {
    run {{lowpass gain_i} 0.95 {lowpass gain_q} 0.95 {lowpass xcouple} 0}
} -returnCodes error -match glob -result {*xcouple pin is 0 during the lowpass strobe*}

test testmode-7 {lowpass gains near the normal ones fail even with the pin high} -body {
    run {{lowpass gain_i} 0.95 {lowpass gain_q} 0.95}
} -returnCodes error -match glob -result {*xcouple_off does not act*}

test testmode-8 {a tone through unshorted inputs fails} -body {
    run {{shorted gain_i} 0.95 {shorted gain_q} 0.95}
} -returnCodes error -match glob -result {*inputs_short is not taken*}

test testmode-9 {an inputs_short pin low in the shorted window fails} -body {
    run {{shorted short} 0}
} -returnCodes error -match glob -result {*short pin is 0 during the shorted strobe*}

test testmode-10 {a mode still settling in its window fails} -body {
    run {settle_tau 1.2e-6}
} -returnCodes error -match glob -result {*hold_cycles too short*}

test testmode-11 {a missing strobe window fails} -body {
    run {strobe {0.2e-6 5.2e-6}}
} -returnCodes error -match glob -result {*2 strobe windows*}

test testmode-12 {a raised error fails} -body {
    run {error_at 7e-6}
} -returnCodes error -match glob -result {*error was raised*}

test testmode-13 {a run cut off with the strobe high fails} -body {
    run {end 14e-6}
} -returnCodes error -match glob -result {*still high at the end*}

test testmode-14 {a missing table fails} -body {
    post_figures [scratch]
} -returnCodes error -match glob -result {*missing table*}

test testmode-15 {a garbled number fails} -body {
    set folder [scratch]
    set path [file join $folder testmode.txt]
    testmode_table $path
    set handle [open $path a]
    puts $handle " 15.4e-6 0.1 0.1 0.0 0.0 0.0 0.0 0.0 0.0 nan"
    close $handle
    post_figures $folder
} -returnCodes error -match glob -result {*is not a number*}

test windows-1 {two high intervals with interpolated edges} -body {
    set windows [measure::high_windows {0 1 2 3 4 5 6} {0 0 2 2 0 2 0} 1.0]
    lmap window $windows { lmap t $window { format %.2f $t } }
} -result {{1.50 3.50} {4.50 5.50}}

test windows-2 {a signal high at the start fails} -body {
    measure::high_windows {0 1 2} {2 0 0} 1.0
} -returnCodes error -match glob -result {*high at the start*}

test periods-1 {the most whole periods inside a window} -body {
    set time {}
    for {set i 0} {$i <= 1000} {incr i} { lappend time [expr {$i * 1e-8}] }
    measure::whole_periods $time 1.05e-6 8.9e-6 1e6
} -result {105 805 7}

proc make_output {args} {
    set code [catch {exec make -s -C $::root {*}$args 2>@1} output]
    return [list $code $output]
}

test make-1 {make testmode runs the testmode bench at tt with the sequencer compiled in, and keeps its log} -body {
    lassign [make_output -n -W rtl/pp_sequencer.sv testmode] code output
    list $code [string match "*iverilog -g2012 -o build/testmode/pp_testmode_cosim.vvp*rtl/pp_sequencer.sv*" $output] \
        [string match "*signoff sim testmode/testmode.toml testmode --corner tt*tee runs/testmode.log*" $output]
} -result {0 1 1}

test make-3 {make testmode-faults runs every mode-not-taken patch and keeps its log} -body {
    lassign [make_output -n -W rtl/pp_sequencer.sv testmode-faults] code output
    list $code [string match "*testmode_inputs_short_not_taken.patch*testmode_normal_not_taken.patch*testmode_xcouple_off_not_taken.patch*" $output] \
        [string match "*tee runs/testmode_faults.log*" $output]
} -result {0 1 1}

test make-2 {make datasheet simulates, then plots} -body {
    lassign [make_output -n datasheet] code output
    list $code [string match "*datasheet.tcl simulate*datasheet.tcl plot*" $output]
} -result {0 1}

test datasheet-1 {the datasheet script refuses an unknown step} -body {
    exec tclsh [file join $::root scripts datasheet.tcl] plots
} -returnCodes error -match glob -result {*usage*}

foreach folder [glob -nocomplain -directory [file join $root build tests_testmode] run*] { file delete -force $folder }
cleanupTests
file delete -force [file join $root build tests_testmode]
if {$::tcltest::numTests(Failed)} { exit 1 }
