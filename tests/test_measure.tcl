# Known-answer tests of the measurements that the benches use

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

::tcltest::configure -tmpdir [file join $root build tests]
file mkdir [file join $root build tests]

proc scratch {} {
    set folder [file join [::tcltest::temporaryDirectory] run[clock microseconds]]
    file mkdir $folder
    file link -symbolic [file join $folder benches] [file join $::root benches]
    file link -symbolic [file join $folder tests] [file join $::root tests]
    return $folder
}

proc read_case {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# every edit must find its text exactly once, so that a stale edit cannot pass unnoticed
proc edit_text {text edits} {
    foreach {from to} $edits {
        set count 0
        set start 0
        while {[set index [string first $from $text $start]] >= 0} {
            incr count
            set start [expr {$index + 1}]
        }
        if {$count != 1} { error "edit '$from' found $count times" }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# ngspice on a test case from tests/cases, in a scratch folder; returns exit code and output
proc spice {case {edit {}}} {
    set folder [scratch]
    set source [file join $::root tests cases $case]
    set handle [open $source]
    set deck [read $handle]
    close $handle
    set deck [edit_text $deck $edit]
    write_file [file join $folder deck.sp] $deck
    set code [catch {exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"} output options]
    if {$code} { set code [lindex [dict get $options -errorcode] end] }
    return [list $code $output $folder]
}

proc post_figures {script folder} {
    return [exec tclsh [file join $::root benches post $script] $folder]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { error "no figure $name" }
    return $value
}

# a cosine of known amplitude and phase on an uneven time grid
proc cosine_samples {amplitude phase_deg frequency periods {offset 0.0}} {
    set time {}
    set values {}
    set span [expr {$periods / double($frequency)}]
    set count 4000
    for {set i 0} {$i <= $count} {incr i} {
        set fraction [expr {double($i) / $count}]
        set t [expr {$span * ($fraction + 0.3 * $fraction * (1 - $fraction))}]
        lappend time [expr {1e-6 + $t}]
        lappend values [expr {$offset + $amplitude * cos(2 * acos(-1) * $frequency * (1e-6 + $t) + $phase_deg * acos(-1) / 180)}]
    }
    return [list $time $values]
}

test tone-1 {amplitude and phase of a known cosine} -body {
    lassign [cosine_samples 0.3 30 2e6 4 0.05] time values
    lassign [measure::tone $time $values 2e6] amplitude phase
    list [expr {abs($amplitude - 0.3) < 3e-4}] [expr {abs($phase - 30) < 0.1}]
} -result {1 1}

test tone-2 {a tone at the other frequency reads near zero} -body {
    lassign [cosine_samples 0.3 0 1e6 2] time values
    expr {[measure::amplitude $time $values 2e6] < 1e-3}
} -result 1

test tone-3 {a window of no whole periods fails} -body {
    lassign [cosine_samples 0.3 0 2e6 3.5] time values
    measure::tone $time $values 2e6
} -returnCodes error -match glob -result {*not a whole number of periods*}

test mean-1 {time average of an offset cosine} -body {
    lassign [cosine_samples 0.2 10 2e6 2 0.7] time values
    expr {abs([measure::mean $time $values] - 0.7) < 1e-4}
} -result 1

test mean-2 {time that runs backwards fails} -body {
    measure::mean {0 2 1} {1 1 1}
} -returnCodes error -match glob -result {*does not increase*}

test irr-1 {the lower of I and Q, Q worse} -body {
    format %.3f [measure::image_rejection_db 1.0 1.0 0.01 0.02]
} -result 33.979

test irr-2 {the lower of I and Q, I worse} -body {
    format %.3f [measure::image_rejection_db 1.0 1.0 0.02 0.01]
} -result 33.979

test irr-3 {a swapped ratio reads negative} -body {
    format %.3f [measure::image_rejection_db 0.01 0.01 1.0 1.0]
} -result -40.000

test irr-4 {a zero amplitude fails} -body {
    measure::image_rejection_db 1.0 0.0 0.01 0.01
} -returnCodes error -match glob -result {*positive*}

test worst-1 {worst absolute value, negative first} -body {
    measure::worst_abs -5.0 3.0
} -result 5.0

test worst-2 {worst absolute value, negative last} -body {
    measure::worst_abs 3.0 -5.0
} -result 5.0

test worst-3 {a garbled value fails} -body {
    measure::worst_abs 3.0 nan5
} -returnCodes error -match glob -result {*not a number*}

test band-1 {white density over 1 MHz} -body {
    set frequency {}
    set density {}
    for {set f 1.0e6} {$f <= 3.0e6} {set f [expr {$f + 0.137e6}]} {
        lappend frequency $f
        lappend density 1e-8
    }
    format %.4e [measure::band_rms $frequency $density 1.5e6 2.5e6]
} -result 1.0000e-05

test band-2 {density rising linearly in power} -body {
    set frequency {}
    set density {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1.0e6 + 5e3 * $i}]
        lappend frequency $f
        lappend density [expr {sqrt(1e-16 * $f / 1e6)}]
    }
    # integral of 1e-16 f/1e6 from 1.5 to 2.5 MHz is 2e-10
    format %.4e [measure::band_rms $frequency $density 1.5e6 2.5e6]
} -result [format %.4e [expr {sqrt(2e-10)}]]

test band-3 {a band outside the data fails} -body {
    measure::band_rms {1e6 2e6} {1e-8 1e-8} 1.5e6 2.5e6
} -returnCodes error -match glob -result {*outside*}

test referral-1 {sqrt(2) times output noise over the positive-frequency gain} -body {
    format %.4e [measure::input_noise 1e-5 0.5]
} -result 2.8284e-05

test im3-1 {worst product over the weaker tone, low product worse} -body {
    format %.3f [measure::im3_dbc 1.0 0.9 0.02 0.01]
} -result -33.064

test im3-2 {worst product over the weaker tone, high product worse} -body {
    format %.3f [measure::im3_dbc 0.9 1.0 0.01 0.02]
} -result -33.064

test table-1 {a wrdata table reads by vector name} -body {
    set path [file join [scratch] good.txt]
    write_file $path " time v(a)\n 0.0 1.0\n 1e-9 2.5\n"
    measure::column [measure::read_table $path] v(a)
} -result {1.0 2.5}

test table-2 {a missing table fails} -body {
    measure::read_table /nonexistent/run/table.txt
} -returnCodes error -match glob -result {*missing table*}

test table-3 {a garbled number fails} -body {
    set path [file join [scratch] garbled.txt]
    write_file $path " time v(a)\n 0.0 1.0\n 1e-9 2.5x\n"
    measure::read_table $path
} -returnCodes error -match glob -result {*not a number*}

test table-4 {a short row fails} -body {
    set path [file join [scratch] short.txt]
    write_file $path " time v(a)\n 0.0 1.0\n 1e-9\n"
    measure::read_table $path
} -returnCodes error -match glob -result {*1 values, 2 names*}

test table-5 {a missing column fails} -body {
    set path [file join [scratch] column.txt]
    write_file $path " time v(a)\n 0.0 1.0\n"
    measure::column [measure::read_table $path] v(b)
} -returnCodes error -match glob -result {*no column*}

# parallel RLC: fc(code) = sqrt(f0^2 + (bw/2)^2), f0 and bw from C = 159.15p (1.3 - 0.04 code)
proc rlc_centre {code} {
    set c [expr {159.15e-12 * (1.3 - 0.04 * $code)}]
    set f0 [expr {1 / (2 * acos(-1) * sqrt(39.79e-6 * $c))}]
    set bw [expr {1 / (2 * acos(-1) * 1e3 * $c)}]
    return [expr {sqrt($f0 * $f0 + $bw * $bw / 4)}]
}

test trim-1 {trim search picks the code nearest the target} -body {
    lassign [spice trim_search_rlc.sp] code output
    set fc [figure $output fc_mhz]
    list $code [figure $output trim_code] [expr {abs($fc * 1e6 / [rlc_centre 8] - 1) < 1e-3}]
} -result {0 8 1}

test trim-2 {a lower target moves the code down} -body {
    lassign [spice trim_search_rlc.sp {"let fc_target = 2.1e6" "let fc_target = 1.9e6"}] code output
    list $code [figure $output trim_code]
} -result {0 3}

test trim-3 {the largest step is the last one} -body {
    lassign [spice trim_search_rlc.sp] code output
    set expected [expr {100 * ([rlc_centre 15] / [rlc_centre 14] - 1)}]
    expr {abs([figure $output fc_step_max_pct] - $expected) < 0.05}
} -result 1

test trim-4 {a response with no -3 dB edges fails the run} -body {
    lassign [spice trim_search_rlc.sp {"lp out_i_p out_i_n 39.79u" "lp out_i_p out_i_n 1e3"
        "rp out_i_p out_i_n 1k" "rp out_i_p out_i_n 1"}] code output
    list [expr {$code != 0}] [string match "*Error: trim search found no code*" $output] \
        [regexp -line {^trim_code = } $output]
} -result {1 1 0}

test trim-5 {a strict search fails when no code reaches the target} -body {
    lassign [spice trim_search_rlc.sp {"let fc_target = 2.1e6" "let fc_target = 3.0e6"
        "let trim_strict = 0" "let trim_strict = 1"}] code output
    list [expr {$code != 0}] [string match "*Error: no trim code brings fc within 5 %*" $output]
} -result {1 1}

# a table of synthetic waveforms, one column a channel, over 10 us
proc synthetic_table {path columns} {
    set text " time [dict keys $columns]\n"
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {6e-6 + 10e-6 * $i / 4000.0}]
        set row [format " %.9e" $t]
        dict for {name terms} $columns {
            set value 0.0
            foreach {amplitude frequency} $terms {
                if {$frequency == 0} {
                    set value [expr {$value + $amplitude}]
                } else {
                    set value [expr {$value + $amplitude * cos(2 * acos(-1) * $frequency * $t + 0.3)}]
                }
            }
            append row [format " %.9e" $value]
        }
        append text $row\n
    }
    write_file $path $text
}

test im3-3 {the worse channel decides, I worse} -body {
    set folder [scratch]
    synthetic_table [file join $folder im3.txt] {
        out_i {0.5 1.9e6 0.5 2.1e6 0.005 1.7e6 0.002 2.3e6}
        out_q {0.5 1.9e6 0.5 2.1e6 0.001 1.7e6 0.003 2.3e6}}
    format %.2f [figure [post_figures im3.tcl $folder] im3_dbc]
} -result -40.00

test im3-4 {the worse channel decides, Q worse} -body {
    set folder [scratch]
    synthetic_table [file join $folder im3.txt] {
        out_i {0.5 1.9e6 0.5 2.1e6 0.001 1.7e6 0.003 2.3e6}
        out_q {0.5 1.9e6 0.5 2.1e6 0.005 1.7e6 0.002 2.3e6}}
    format %.2f [figure [post_figures im3.tcl $folder] im3_dbc]
} -result -40.00

test im3-5 {a tone 6 dB under the other fails, the 1.9 MHz tone weaker} -body {
    set folder [scratch]
    synthetic_table [file join $folder im3.txt] {
        out_i {0.2 1.9e6 0.5 2.1e6 0.001 1.7e6 0.001 2.3e6}
        out_q {0.5 1.9e6 0.5 2.1e6 0.001 1.7e6 0.001 2.3e6}}
    post_figures im3.tcl $folder
} -returnCodes error -match glob -result {*out_i tones of 0.2 and 0.5 V differ by more than 6 dB*}

test im3-6 {a tone 6 dB under the other fails, the 2.1 MHz tone weaker} -body {
    set folder [scratch]
    synthetic_table [file join $folder im3.txt] {
        out_i {0.5 1.9e6 0.5 2.1e6 0.001 1.7e6 0.001 2.3e6}
        out_q {0.5 1.9e6 0.2 2.1e6 0.001 1.7e6 0.001 2.3e6}}
    post_figures im3.tcl $folder
} -returnCodes error -match glob -result {*out_q tones of 0.5 and 0.2 V differ by more than 6 dB*}

test im3-7 {tones 5 dB apart are measured over the weaker one} -body {
    set folder [scratch]
    synthetic_table [file join $folder im3.txt] {
        out_i {0.5 1.9e6 0.2812 2.1e6 0.002812 1.7e6 0.001 2.3e6}
        out_q {0.5 1.9e6 0.5 2.1e6 0.001 1.7e6 0.001 2.3e6}}
    format %.2f [figure [post_figures im3.tcl $folder] im3_dbc]
} -result -40.00

# an offset run and its pin-step run; through gives the share of the 50 mV step at each output
proc offset_tables {folder offset_i offset_q {through_i 0.0} {through_q 0.0}} {
    synthetic_table [file join $folder offset.txt] [list out_i [list $offset_i 0 0.01 2e6] \
        out_q [list $offset_q 0 0.01 2e6] pins_i {0 0} pins_q {0 0}]
    synthetic_table [file join $folder offset_step.txt] \
        [list out_i [list [expr {$offset_i + 0.05 * $through_i}] 0 0.01 2e6] \
        out_q [list [expr {$offset_q + 0.05 * $through_q}] 0 0.01 2e6] pins_i {0.05 0} pins_q {0.05 0}]
}

test offset-1 {worst absolute offset, Q worse and negative} -body {
    set folder [scratch]
    offset_tables $folder 0.003 -0.007
    format %.3f [figure [post_figures offset.tcl $folder] offset_mv]
} -result 7.000

test offset-2 {worst absolute offset, I worse and negative} -body {
    set folder [scratch]
    offset_tables $folder -0.007 0.003
    format %.3f [figure [post_figures offset.tcl $folder] offset_mv]
} -result 7.000

test offset-3 {share of the pin step at the outputs, I passing more} -body {
    set folder [scratch]
    offset_tables $folder 0.001 0.002 0.003 -0.001
    set result [post_figures offset.tcl $folder]
    list [format %.2f [figure $result short_through_i_pct]] [format %.2f [figure $result short_through_q_pct]] \
        [format %.2f [figure $result short_through_pct]]
} -result {0.30 -0.10 0.30}

test offset-4 {share of the pin step at the outputs, Q passing more and negative} -body {
    set folder [scratch]
    offset_tables $folder 0.001 0.002 0.001 -0.004
    format %.2f [figure [post_figures offset.tcl $folder] short_through_pct]
} -result 0.40

test offset-5 {a step that reaches the outputs fails: inputs_short not taken} -body {
    set folder [scratch]
    offset_tables $folder 0.001 0.002 -0.0806 -0.0335
    post_figures offset.tcl $folder
} -returnCodes error -match glob -result {*inputs_short is not taken*}

test offset-6 {a step run with no step at the pins fails} -body {
    set folder [scratch]
    offset_tables $folder 0.001 0.002
    synthetic_table [file join $folder offset_step.txt] \
        {out_i {0.001 0} out_q {0.002 0} pins_i {0 0} pins_q {0 0}}
    post_figures offset.tcl $folder
} -returnCodes error -match glob -result {*no step at the pins*}

test offset-7 {a missing step table fails} -body {
    set folder [scratch]
    offset_tables $folder 0.001 0.002
    file delete [file join $folder offset_step.txt]
    post_figures offset.tcl $folder
} -returnCodes error -match glob -result {*missing table*}

proc lowpass_tables {folder gain_i cross_q gain_q cross_i} {
    write_file [file join $folder lowpass_i.txt] " frequency gain_i cross_q\n 1e5 $gain_i $cross_q\n"
    write_file [file join $folder lowpass_q.txt] " frequency gain_q cross_i\n 1e5 $gain_q $cross_i\n"
}

test lowpass-1 {gain match in both orders} -body {
    set folder [scratch]
    lowpass_tables $folder 1.0 1e-4 0.966 1e-4
    set first [figure [post_figures lowpass.tcl $folder] gain_match_db]
    lowpass_tables $folder 0.966 1e-4 1.0 1e-4
    set second [figure [post_figures lowpass.tcl $folder] gain_match_db]
    list [format %.4f $first] [format %.4f $second]
} -result {0.3005 0.3005}

test lowpass-2 {a garbled gain fails} -body {
    set folder [scratch]
    lowpass_tables $folder 1.0 1e-4 - 1e-4
    post_figures lowpass.tcl $folder
} -returnCodes error -match glob -result {*not a number*}

test lowpass-3 {leakage is the worse direction, I into Q worse} -body {
    set folder [scratch]
    lowpass_tables $folder 1.0 1e-3 0.5 5e-5
    set result [post_figures lowpass.tcl $folder]
    list [format %.2f [figure $result leakage_iq_db]] [format %.2f [figure $result leakage_qi_db]] \
        [format %.2f [figure $result leakage_db]] [format %.3f [figure $result lowpass_gain_q_db]]
} -result {-60.00 -80.00 -60.00 -6.021}

test lowpass-4 {leakage is the worse direction, Q into I worse} -body {
    set folder [scratch]
    lowpass_tables $folder 1.0 1e-5 0.5 5e-4
    format %.2f [figure [post_figures lowpass.tcl $folder] leakage_db]
} -result -60.00

test lowpass-5 {the cross-coupling left on (about -7 dB of leakage) fails} -body {
    set folder [scratch]
    lowpass_tables $folder 0.0576 0.0245 0.0576 0.0245
    post_figures lowpass.tcl $folder
} -returnCodes error -match glob -result {*cross-coupling is not off*}

test lowpass-6 {a missing Q-alone table fails} -body {
    set folder [scratch]
    lowpass_tables $folder 1.0 1e-4 1.0 1e-4
    file delete [file join $folder lowpass_q.txt]
    post_figures lowpass.tcl $folder
} -returnCodes error -match glob -result {*missing table*}

test cmfb-1 {the lower loop gain and phase margin, node 1 lower in gain, node 2 in margin} -body {
    set folder [scratch]
    write_file [file join $folder cmfb_loops.txt] \
        "loop loop_gain_db phase_margin_deg ctl_v cm_error_mv\n1 35.0 70.0 0.61 -4.0\n2 41.0 52.0 0.64 2.0\n"
    set result [post_figures cmfb_loop.tcl $folder]
    list [figure $result loop_gain_db] [figure $result phase_margin_deg] [figure $result cm_error_mv] \
        [figure $result ctl_v_node2]
} -result {35 52 4 0.64}

test cmfb-2 {the same with the nodes exchanged} -body {
    set folder [scratch]
    write_file [file join $folder cmfb_loops.txt] \
        "loop loop_gain_db phase_margin_deg ctl_v cm_error_mv\n1 41.0 52.0 0.64 2.0\n2 35.0 70.0 0.61 -4.0\n"
    set result [post_figures cmfb_loop.tcl $folder]
    list [figure $result loop_gain_db] [figure $result phase_margin_deg] [figure $result cm_error_mv]
} -result {35 52 4}

test cmfb-3 {one loop missing fails} -body {
    set folder [scratch]
    write_file [file join $folder cmfb_loops.txt] \
        "loop loop_gain_db phase_margin_deg ctl_v cm_error_mv\n1 41.0 52.0 0.64 2.0\n"
    post_figures cmfb_loop.tcl $folder
} -returnCodes error -match glob -result {*expected two loops*}

# settle instant of the RC cases: step at 2.0005 us, tau (1k || 1M) C, 2 % after tau ln 50
proc startup_expected {tau} {
    return [expr {2.0005 + $tau * 1000.0 / 1001.0 * log(50) - 0.95}]
}

test startup-1 {start-up time is the later settling, the vbn load slower} -body {
    lassign [spice startup_rc.sp] code output
    list $code [expr {abs([figure $output startup_us] - [startup_expected 1.0]) < 0.02}] \
        [expr {abs([figure $output startup_vbp_us] - [startup_expected 0.5]) < 0.02}]
} -result {0 1 1}

test startup-2 {start-up time is the later settling, the vbp load slower} -body {
    lassign [spice startup_rc.sp {".param tau_n=1u tau_p=0.5u" ".param tau_n=0.5u tau_p=1u"}] code output
    list $code [expr {abs([figure $output startup_us] - [startup_expected 1.0]) < 0.02}] \
        [expr {abs([figure $output startup_vbn_us] - [startup_expected 0.5]) < 0.02}]
} -result {0 1 1}

test startup-3 {a current still moving at the end of the run reads the run's length after the 95 % point} -body {
    lassign [spice startup_rc.sp {".param tau_n=1u tau_p=0.5u" ".param tau_n=3u tau_p=0.5u"}] code output
    list $code [string match "*startup: load current not settled*" $output] [figure $output startup_us]
} -result {0 1 11.05}

test startup-14 {a current still ramping at the end, never inside its band, reads the run's length without a stray index} -body {
    lassign [spice startup_rc.sp {"pwl(0 0 2u 0 2.001u 1)" "pwl(0 0 12u 1.2)"
        ".param tau_n=1u tau_p=0.5u" ".param tau_n=0.01u tau_p=0.01u"}] code output
    list $code [string match "*never inside the 2 % band*" $output] [figure $output startup_us] \
        [string match "*limit*should be*" $output]
} -result {0 1 11.05 0}

test startup-4 {a bias settled before the supply reaches 95 % reads zero} -body {
    lassign [spice startup_rc.sp {"pwl(0 0 2u 0 2.001u 1)" "pwl(0 0 0.1u 0 0.101u 1)"
        ".param tau_n=1u tau_p=0.5u" ".param tau_n=0.1u tau_p=0.1u"}] code output
    list $code [figure $output startup_us]
} -result {0 0}

test startup-5 {a bias that never starts reads the run's length after the 95 % point} -body {
    lassign [spice startup_dead.sp] code output
    list $code [string match "*did not reach its started state*" $output] [figure $output startup_us]
} -result {0 1 11.05}

test startup-6 {a load current 5 % off the started state fails, 1 % off passes} -body {
    lassign [spice startup_rc.sp {"let ref_in = 1/1.001meg" "let ref_in = 1.05/1.001meg"}] code far
    lassign [spice startup_rc.sp {"let ref_ip = 1/1.001meg" "let ref_ip = 1.01/1.001meg"}] code near
    list [figure $far startup_us] [expr {abs([figure $near startup_us] - [startup_expected 1.0]) < 0.02}]
} -result {11.05 1}

test startup-7 {vbp 20 mV off the started state fails} -body {
    lassign [spice startup_rc.sp {"let ref_vbp = 1/1.001" "let ref_vbp = 1/1.001 - 20m"}] code output
    figure $output startup_us
} -result 11.05

test startup-8 {a deck that gives no started state fails} -body {
    lassign [spice startup_rc.sp {"set startup_reference" ""}] code output
    list [expr {$code != 0}] [string match "*no started state given*" $output]
} -result {1 1}

test startup-9 {the worse of two codes is reported, code 0 slower} -body {
    lassign [spice startup_codes.sp] code output
    list $code [expr {abs([figure $output startup_us] - [startup_expected 1.0]) < 0.02}] \
        [expr {abs([figure $output startup_us_code15] - [startup_expected 0.5]) < 0.02}]
} -result {0 1 1}

test startup-10 {the worse of two codes is reported, code 15 slower} -body {
    lassign [spice startup_codes.sp {"tau_code0=1u tau_code15=0.5u" "tau_code0=0.5u tau_code15=1u"}] code output
    list $code [expr {abs([figure $output startup_us] - [startup_expected 1.0]) < 0.02}] \
        [expr {abs([figure $output startup_us_code0] - [startup_expected 0.5]) < 0.02}]
} -result {0 1 1}

test startup-11 {a code that never starts is the worse, at either code} -body {
    lassign [spice startup_codes.sp {"step_code15=1" "step_code15=2u"}] code late
    lassign [spice startup_codes.sp {"step_code0=1" "step_code0=2u"}] code early
    list [figure $late startup_us] [figure $early startup_us]
} -result {11.05 11.05}

test startup-12 {a code without its start-up time fails} -body {
    lassign [spice startup_codes.sp {"alterparam trim_code=15\nreset\nrun\n.endc\n.include benches/lib/startup.ctl"
        "alterparam trim_code=15\nreset\nrun\n.endc"}] code output
    list [expr {$code != 0}] [string match "*no start-up time at code 15*" $output] \
        [regexp -line {^startup_us = } $output]
} -result {1 1 0}

test startup-13 {a deck that times one code of two fails} -body {
    lassign [spice startup_codes.sp {".control\nset startup_code = 15\nalterparam trim_code=15\nreset\nrun\n.endc\n.include benches/lib/startup.ctl\n.include benches/lib/startup_worst.ctl" ""}] code output
    list [expr {$code != 0}] [string match "*timed at 1 codes of 2*" $output] \
        [regexp -line {^startup_us = } $output]
} -result {1 1 0}

proc noise_expected {} {
    set e2 [expr {4 * 1.380649e-23 * 300.15 * 1e3}]
    set a 0.5
    set k [expr {1e-4 / (2 * acos(-1) * 15.915e-12)}]
    set total [expr {$e2 * ($a * $a * 1e6 + $k * $k * (1 / 1.5e6 - 1 / 2.5e6))}]
    return [expr {1e6 * sqrt(2) * sqrt($total) / ($a + $k / 2e6)}]
}

test noise-1 {input-referred noise of a complex summer with resistor noise on I and Q} -body {
    lassign [spice noise_known.sp] code output folder
    set result [exec tclsh [file join $::root benches post noise.tcl] $folder]
    expr {abs([figure $result noise_uvrms] / [noise_expected] - 1) < 0.01}
} -result 1

test noise-2 {a missing noise table fails} -body {
    set folder [scratch]
    write_file [file join $folder gain_plus.txt] " frequency gain_plus\n 2e6 1.0\n"
    exec tclsh [file join $::root benches post noise.tcl] $folder
} -returnCodes error -match glob -result {*missing table*}



source [file join $root tests cases complex_ideal_gain.tcl]

set ideal_irr_db [expr {20 * log10([ideal_gain 2e6] / [ideal_gain -2e6])}]
set ideal_gain_db [expr {20 * log10([ideal_gain 2e6])}]

# the AC runs' phases of Q exchanged, so that the +f run drives -f and the -f run +f
proc ac_runs_swapped {} {
    set handle [open [file join $::root benches lib ac_runs.ctl]]
    set text [read $handle]
    close $handle
    return [edit_text $text {
        "alter @vsig_q_p\[acphase\] = 90\nalter @vsig_q_n\[acphase\] = -90" "SECOND_RUN"
        "alter @vsig_q_p\[acphase\] = -90\nalter @vsig_q_n\[acphase\] = 90"
        "alter @vsig_q_p\[acphase\] = 90\nalter @vsig_q_n\[acphase\] = -90"
        "SECOND_RUN" "alter @vsig_q_p\[acphase\] = -90\nalter @vsig_q_n\[acphase\] = 90"}]
}

# an AC table of one point: each channel a magnitude and a phase in degrees
proc ac_table {path frequency channels} {
    set header " frequency"
    set row [format " %.9e" $frequency]
    foreach {name magnitude phase} $channels {
        append header " ${name}_re ${name}_im"
        set radians [expr {$phase * acos(-1) / 180}]
        append row [format " %.9e %.9e" [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
    }
    write_file $path "$header\n$row\n"
}

test filter-1 {ideal complex filter by AC: image rejection, gain, supply current and centre frequency} -body {
    lassign [spice complex_ideal.sp] code output folder
    set result [post_figures filter.tcl $folder]
    list $code [figure $output trim_code] \
        [expr {abs([figure $output fc_mhz] - 2.00347) < 1e-3}] \
        [expr {abs([figure $result irr_db] - $ideal_irr_db) < 1e-3}] \
        [expr {abs([figure $result gain_db] - $ideal_gain_db) < 1e-3}] \
        [expr {abs([figure $result idd_ua] - 1800) < 0.5}]
} -result {0 9 1 1 1 1}

test filter-2 {the Q phase of the AC runs swapped reads the image as the signal} -body {
    lassign [spice complex_ideal.sp [list ".include benches/lib/ac_runs.ctl" [ac_runs_swapped]]] code output folder
    set irr [figure [post_figures filter.tcl $folder] irr_db]
    list $code [expr {abs($irr + $ideal_irr_db) < 1e-3}]
} -result {0 1}

test filter-3 {cross-coupling of the wrong sign has no passband at +2 MHz and fails the run} -body {
    set core [edit_text [read_case complex_ideal_core.sp] {"gx_1i n1i 0" "gx_1i 0 n1i" "gx_1q 0 n1q" "gx_1q n1q 0"
        "gx_2i n2i 0" "gx_2i 0 n2i" "gx_2q 0 n2q" "gx_2q n2q 0"}]
    lassign [spice complex_ideal.sp [list ".include tests/cases/complex_ideal_core.sp" $core]] code output
    list [expr {$code != 0}] [regexp -line {^irr_db = } $output]
} -result {1 0}

test filter-4 {twice the input transconductance reads 6.02 dB more gain, half the supply load half the current} -body {
    set core [edit_text [read_case complex_ideal_core.sp] {"gin={2*g}" "gin={4*g}" "rsupply vdd 0 1k" "rsupply vdd 0 2k"}]
    lassign [spice complex_ideal.sp [list ".include tests/cases/complex_ideal_core.sp" $core]] code output folder
    set result [post_figures filter.tcl $folder]
    list $code [format %.3f [expr {[figure $result gain_db] - $ideal_gain_db}]] \
        [expr {abs([figure $result irr_db] - $ideal_irr_db) < 1e-3}] [format %.1f [figure $result idd_ua]]
} -result {0 6.021 1 900.0}

test filter-5 {a missing AC table fails} -body {
    lassign [spice complex_ideal.sp] code output folder
    file delete [file join $folder ac_minus.txt]
    post_figures filter.tcl $folder
} -returnCodes error -match glob -result {*missing table*ac_minus.txt*}

test filter-6 {a garbled AC table fails} -body {
    lassign [spice complex_ideal.sp] code output folder
    write_file [file join $folder ac_plus.txt] \
        " frequency out_i_re out_i_im out_q_re out_q_im in_i_re in_i_im\n 2.0e6 0.9 0.1 0.1 -0.9 1.0 0.0x\n"
    post_figures filter.tcl $folder
} -returnCodes error -match glob -result {*not a number*}

test filter-7 {a missing supply-current table fails} -body {
    lassign [spice complex_ideal.sp] code output folder
    file delete [file join $folder idd.txt]
    post_figures filter.tcl $folder
} -returnCodes error -match glob -result {*missing table*idd.txt*}

proc ac_figures {plus minus {frequency 2e6}} {
    set folder [scratch]
    ac_table [file join $folder plus.txt] 2e6 $plus
    ac_table [file join $folder minus.txt] $frequency $minus
    return [measure::ac_figures [measure::read_table [file join $folder plus.txt]] \
        [measure::read_table [file join $folder minus.txt]] 2e6]
}

test ac-1 {AC image rejection is the lower of I and Q, Q worse, and the gain is that of I} -body {
    set figures [ac_figures {out_i 0.9 10 out_q 0.8 -80 in_i 1.0 0} {out_i 0.009 50 out_q 0.016 -40 in_i 1.0 0}]
    list [format %.3f [dict get $figures irr_db]] [format %.3f [dict get $figures gain_db]]
} -result {33.979 -0.915}

test ac-2 {AC image rejection is the lower of I and Q, I worse} -body {
    set figures [ac_figures {out_i 0.8 10 out_q 0.9 -80 in_i 0.5 0} {out_i 0.016 50 out_q 0.009 -40 in_i 0.5 0}]
    list [format %.3f [dict get $figures irr_db]] [format %.3f [dict get $figures gain_db]]
} -result {33.979 4.082}

test ac-3 {the magnitude takes the imaginary part too} -body {
    set figures [ac_figures {out_i 1.0 90 out_q 1.0 0 in_i 1.0 -90} {out_i 0.01 -90 out_q 0.01 180 in_i 1.0 90}]
    list [format %.3f [dict get $figures irr_db]] [format %.3f [dict get $figures gain_db]]
} -result {40.000 0.000}

test ac-4 {an AC run at another frequency fails} -body {
    ac_figures {out_i 0.9 0 out_q 0.9 -90 in_i 1.0 0} {out_i 0.01 0 out_q 0.01 90 in_i 1.0 0} 2.1e6
} -returnCodes error -match glob -result {*minus run is at 2.1*e+06 Hz, not 2e6 Hz*}

test ac-5 {an AC table of two points fails} -body {
    set folder [scratch]
    set path [file join $folder plus.txt]
    write_file $path " frequency out_i_re out_i_im out_q_re out_q_im in_i_re in_i_im\n\
        2e6 1 0 0 -1 1 0\n 2.1e6 1 0 0 -1 1 0\n"
    set table [measure::read_table $path]
    measure::ac_figures $table $table 2e6
} -returnCodes error -match glob -result {*2 AC points in the plus run*}

test ac-6 {an AC table without the imaginary part of Q fails} -body {
    set folder [scratch]
    set path [file join $folder plus.txt]
    write_file $path " frequency out_i_re out_i_im out_q_re in_i_re in_i_im\n 2e6 1 0 0 1 0\n"
    set table [measure::read_table $path]
    measure::ac_figures $table $table 2e6
} -returnCodes error -match glob -result {*no column 'out_q_im'*}

test tone-bench-1 {ideal complex filter: tones and AC agree with the hand figure} -body {
    lassign [spice complex_ideal_tone.sp] code output folder
    set result [post_figures filter_tone.tcl $folder]
    list $code [figure $output trim_code] \
        [expr {abs([figure $result irr_tone_db] - $ideal_irr_db) < 0.01}] \
        [expr {abs([figure $result irr_ac_db] - $ideal_irr_db) < 1e-3}] \
        [expr {[figure $result irr_method_diff_db] < 0.01}] \
        [expr {abs([figure $result gain_tone_db] - $ideal_gain_db) < 0.01}] \
        [expr {abs([figure $result gain_ac_db] - $ideal_gain_db) < 1e-3}]
} -result {0 9 1 1 1 1 1}

test tone-bench-2 {plus and minus tone runs swapped read as negative image rejection, 72 dB from AC} -body {
    lassign [spice complex_ideal_tone.sp] code output folder
    file rename [file join $folder tone_plus.txt] [file join $folder swap.txt]
    file rename [file join $folder tone_minus.txt] [file join $folder tone_plus.txt]
    file rename [file join $folder swap.txt] [file join $folder tone_minus.txt]
    set result [post_figures filter_tone.tcl $folder]
    list [expr {abs([figure $result irr_tone_db] + $ideal_irr_db) < 0.01}] \
        [expr {abs([figure $result irr_method_diff_db] - 2 * $ideal_irr_db) < 0.01}]
} -result {1 1}

test tone-bench-3 {a missing tone table fails} -body {
    lassign [spice complex_ideal_tone.sp] code output folder
    file delete [file join $folder tone_minus.txt]
    post_figures filter_tone.tcl $folder
} -returnCodes error -match glob -result {*missing table*tone_minus.txt*}

test tone-bench-4 {a missing AC table fails the tone bench too} -body {
    lassign [spice complex_ideal_tone.sp] code output folder
    file delete [file join $folder ac_plus.txt]
    post_figures filter_tone.tcl $folder
} -returnCodes error -match glob -result {*missing table*ac_plus.txt*}

# the power-up bench on the ideal filter: the case with edits to its core and to the run's control
proc power_up {{core_edits {}} {run_edits {}}} {
    set core [edit_text [read_case complex_ideal_core.sp] $core_edits]
    set handle [open [file join $::root benches lib power_up_run.ctl]]
    set run [edit_text [read $handle] $run_edits]
    close $handle
    lassign [spice complex_ideal_power_up.sp [list ".include tests/cases/complex_ideal_core.sp" $core \
        ".include benches/lib/power_up_run.ctl" $run]] code output folder
    write_file [file join $folder run.log] $output
    return [list $code $folder]
}

# a sine of peak-to-peak volts at 1 MHz added to an output, which the 2 MHz tone windows reject
proc idle_swing {node volts} {
    return [list "v = v($node) +" "v = v($node) + [expr {$volts / 2.0}] * sin(6.283185307e6 * time) +"]
}

test power-up-1 {ideal filter powered up: no swing, and the tones read the hand figure} -body {
    lassign [power_up] code folder
    set result [post_figures powerup.tcl $folder]
    list $code [figure $result swing_mv] [expr {abs([figure $result irr_db] - $ideal_irr_db) < 0.1}] \
        [expr {abs([figure $result gain_db] - $ideal_gain_db) < 0.01}]
} -result {0 0 1 1}

test power-up-2 {a swing on either output reads its peak-to-peak value, the worse of I and Q} -body {
    lmap edits [list [concat [idle_swing n2i 6e-3] [idle_swing n2q 2e-3]] \
            [concat [idle_swing n2i 2e-3] [idle_swing n2q 4e-3]]] {
        lassign [power_up $edits] code folder
        set result [post_figures powerup.tcl $folder]
        list $code [format %.2f [figure $result swing_mv]] [expr {abs([figure $result irr_db] - $ideal_irr_db) < 0.1}]
    }
} -result {{0 6.00 1} {0 4.00 1}}

test power-up-3 {the +f and -f windows exchanged are refused as out of order} -body {
    lassign [power_up {} {"plus_from_s = $&plus_from" "minus_from_s = $&plus_from"
        "plus_to_s = $&tone_flip" "minus_to_s = $&tone_flip"
        "minus_from_s = $&minus_from" "plus_from_s = $&minus_from"
        "minus_to_s = $&tone_end" "plus_to_s = $&tone_end"}] code folder
    post_figures powerup.tcl $folder
} -returnCodes error -match glob -result {*windows of the run overlap or are out of order*}

test power-up-4 {a missing window, a missing table and a garbled table fail} -body {
    lassign [power_up {} {{echo "minus_to_s = $&tone_end"} ""}] code folder
    set missing [catch {post_figures powerup.tcl $folder} message]
    lassign [power_up] code folder
    file delete [file join $folder power_up.txt]
    set table [catch {post_figures powerup.tcl $folder}]
    lassign [power_up] code folder
    set path [file join $folder power_up.txt]
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    lset lines 9 "[lindex [lindex $lines 9] 0] 1e-3x [lrange [lindex $lines 9] 2 end]"
    write_file $path [join $lines \n]
    set garbled [catch {post_figures powerup.tcl $folder} garbled_message]
    list $missing [string match {*no minus_to_s*} $message] $table $garbled [string match {*not a number*} $garbled_message]
} -result {1 1 1 1 1}

# a power-up table of a cosine on out_i and out_q: idle swing, then +f and -f windows of 2 us
proc power_up_table {swing_i swing_q plus minus} {
    set rows {}
    for {set k 0} {$k <= 2400} {incr k} {
        set t [expr {$k * 5e-9}]
        set cosine [expr {cos(2 * acos(-1) * 2e6 * $t)}]
        if {$t <= 4e-6} {
            lassign [list [expr {$swing_i / 2 * $cosine}] [expr {$swing_q / 2 * $cosine}] 0.0] i q input
        } elseif {$t <= 8e-6} {
            lassign [list [expr {[lindex $plus 0] * $cosine}] [expr {[lindex $plus 1] * $cosine}] [expr {0.02 * $cosine}]] i q input
        } else {
            lassign [list [expr {[lindex $minus 0] * $cosine}] [expr {[lindex $minus 1] * $cosine}] [expr {0.02 * $cosine}]] i q input
        }
        lappend rows [format " %.9e %.9e %.9e %.9e" $t $i $q $input]
    }
    set path [file join [scratch] power_up.txt]
    write_file $path " time out_i out_q in_i\n[join $rows \n]\n"
    return [measure::read_table $path]
}

set power_up_windows {swing_from 0 swing_to 4e-6 plus_from 6e-6 plus_to 8e-6 minus_from 10e-6 minus_to 12e-6}

test power-up-5 {swing and image rejection from a known table, Q worse and I worse} -body {
    lmap case {{0.3 0.1 {0.02 0.02} {0.0002 0.0004}} {0.1 0.5 {0.01 0.02} {0.0002 0.0001}}} {
        lassign $case swing_i swing_q plus minus
        set figures [measure::power_up_figures [power_up_table $swing_i $swing_q $plus $minus] $power_up_windows 2e6]
        list [format %.4f [dict get $figures swing]] [format %.3f [dict get $figures irr_db]] \
            [format %.3f [dict get $figures gain_db]]
    }
} -result {{0.3000 33.979 0.000} {0.5000 33.979 -6.021}}

test power-up-6 {windows that overlap, a window past the run and a missing window fail} -body {
    set table [power_up_table 0.1 0.1 {0.02 0.02} {0.0002 0.0002}]
    list [catch {measure::power_up_figures $table [dict replace $power_up_windows plus_from 3e-6] 2e6}] \
        [catch {measure::power_up_figures $table [dict replace $power_up_windows minus_from 13e-6 minus_to 14e-6] 2e6}] \
        [catch {measure::power_up_figures $table [dict remove $power_up_windows swing_to] 2e6}]
} -result {1 1 1}

test logged-1 {a figure printed once is read, and one printed twice, garbled or missing fails} -body {
    set folder [scratch]
    write_file [file join $folder once.log] "x_s = 1e-3\nother = 2\n"
    write_file [file join $folder twice.log] "x_s = 1e-3\nx_s = 2e-3\n"
    write_file [file join $folder garbled.log] "x_s = 1e-3x\n"
    write_file [file join $folder none.log] "other = 2\n"
    list [measure::logged [file join $folder once.log] x_s] \
        {*}[lmap name {twice garbled none missing} { catch {measure::logged [file join $folder $name.log] x_s} }]
} -result {1e-3 1 1 1 1}

# tone tables of benches/testpin.sp: input 20 mV at 2 MHz, output at the given gain and phase
proc testpin_table {folder name gain phase_deg} {
    lassign [cosine_samples 0.02 30 2e6 4] time input
    lassign [cosine_samples [expr {0.02 * $gain}] [expr {30 + $phase_deg}] 2e6 4 0.001] time output
    set text "time out_i in_i\n"
    foreach t $time o $output i $input { append text "$t $o $i\n" }
    write_file [file join $folder $name] $text
}

test testpin-1 {gain shift of sel 3 lower than sel 0} -body {
    set folder [scratch]
    testpin_table $folder tone_sel0.txt 0.9 -20
    testpin_table $folder tone_sel3.txt 0.8 -35
    set result [post_figures testpin.tcl $folder]
    list [format %.3f [figure $result gain_sel0_db]] [format %.3f [figure $result gain_sel3_db]] \
        [format %.4f [figure $result gain_shift_db]]
} -result {-0.915 -1.938 1.0231}

test testpin-2 {gain shift of sel 3 higher than sel 0} -body {
    set folder [scratch]
    testpin_table $folder tone_sel0.txt 0.8 -35
    testpin_table $folder tone_sel3.txt 0.9 -20
    format %.4f [figure [post_figures testpin.tcl $folder] gain_shift_db]
} -result 1.0231

test testpin-3 {half the output at sel 3 reads 6.02 dB} -body {
    set folder [scratch]
    testpin_table $folder tone_sel0.txt 1.0 0
    testpin_table $folder tone_sel3.txt 0.5 0
    format %.3f [figure [post_figures testpin.tcl $folder] gain_shift_db]
} -result 6.021

test testpin-4 {a missing sel 3 table fails} -body {
    set folder [scratch]
    testpin_table $folder tone_sel0.txt 1.0 0
    post_figures testpin.tcl $folder
} -returnCodes error -match glob -result {*missing table*}

test testpin-5 {a garbled output sample fails} -body {
    set folder [scratch]
    testpin_table $folder tone_sel0.txt 1.0 0
    testpin_table $folder tone_sel3.txt 1.0 0
    set handle [open [file join $folder tone_sel3.txt]]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    lset lines 5 "[lindex [lindex $lines 5] 0] nan [lindex [lindex $lines 5] 2]"
    write_file [file join $folder tone_sel3.txt] [join $lines \n]
    post_figures testpin.tcl $folder
} -returnCodes error -match glob -result {*not a number*}

foreach folder [glob -nocomplain -directory [file join $root build tests] run* trim*] { file delete -force $folder }
# trim curve of the bias: 16 codes of a known geometric curve, 5 % a code
proc trim_log {values {extra ""}} {
    set path [file join [::tcltest::temporaryDirectory] trim[clock microseconds].log]
    set lines {"No. of Data Rows : 1"}
    set code 0
    foreach value $values {
        lappend lines "it_ua_code$code = 0.5" "gm_us_code$code = $value"
        incr code
    }
    write_file $path "[join $lines \n]\n$extra"
    return $path
}

set geometric [lmap code [lsearch -all [lrepeat 16 x] x] { expr {6.0 * pow(1.05, $code)} }]

test trim-1 {a curve of 5 % a code reads 5 % both ways and a ratio of 1.05 to the 15th} -body {
    set steps [measure::trim_steps [measure::by_code [trim_log $geometric] gm_us]]
    list [format %.4f [dict get $steps ratio]] [format %.4f [dict get $steps step_max_pct]] \
        [format %.4f [dict get $steps step_min_pct]]
} -result {2.0789 5.0000 5.0000}

test trim-2 {a code that falls below the one before reads a negative smallest step, wherever it lies} -body {
    set early [lreplace $geometric 2 2 [expr {[lindex $geometric 1] * 0.98}]]
    set late [lreplace $geometric 14 14 [expr {[lindex $geometric 13] * 0.98}]]
    lmap curve [list $early $late] {
        format %.4f [dict get [measure::trim_steps [measure::by_code [trim_log $curve] gm_us]] step_min_pct]
    }
} -result {-2.0000 -2.0000}

test trim-3 {a large step found at either end} -body {
    set first [lreplace $geometric 0 0 [expr {[lindex $geometric 1] / 1.2}]]
    set last [lreplace $geometric 15 15 [expr {[lindex $geometric 14] * 1.2}]]
    lmap curve [list $first $last] {
        format %.4f [dict get [measure::trim_steps [measure::by_code [trim_log $curve] gm_us]] step_max_pct]
    }
} -result {20.0000 20.0000}

test trim-4 {codes printed out of order are put in order} -body {
    set path [trim_log {}]
    set lines {}
    foreach code {3 0 15 1 2 4 5 6 7 8 9 10 11 12 13 14} { lappend lines "gm_us_code$code = [lindex $geometric $code]" }
    write_file $path [join $lines \n]
    format %.4f [dict get [measure::trim_steps [measure::by_code $path gm_us]] ratio]
} -result 2.0789

test trim-5 {a missing code, a code twice, a garbled value and a missing log fail} -body {
    set missing [trim_log [lrange $geometric 0 14]]
    set twice [trim_log $geometric "gm_us_code4 = 7.0\n"]
    set garbled [trim_log [lreplace $geometric 7 7 nan]]
    lmap path [list $missing $twice $garbled [file join [::tcltest::temporaryDirectory] none.log]] {
        catch {measure::by_code $path gm_us}
    }
} -result {1 1 1 1}

test trim-6 {the post script prints the three figures from a run folder} -body {
    set folder [file join [::tcltest::temporaryDirectory] trimrun[clock microseconds]]
    file mkdir $folder
    file copy [trim_log $geometric] [file join $folder run.log]
    set output [exec tclsh [file join $root benches post bias_trim.tcl] $folder]
    regexp -all -inline -line {^\S+ = \S+$} $output
} -result {{gm_ratio = 2.07893} {gm_step_max_pct = 5} {gm_step_min_pct = 5}}

cleanupTests
file delete -force [file join $root build tests]
if {$::tcltest::numTests(Failed)} { exit 1 }
