# Known-answer tests of the tone fit that the sequencer bench measures with

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases tone]
set fit_script [file join $root benches sequencer tone_fit.py]

::tcltest::configure -tmpdir [file join $root build tests]
file mkdir [file join $root build tests]

set pi [expr {acos(-1)}]

# samples of amplitude cos(2 pi f t + phase) + offset on I and Q, phases in degrees
proc tone_file {frequency count step i_tone q_tone} {
    set path [file join [::tcltest::temporaryDirectory] tone[clock microseconds].txt]
    set handle [open $path w]
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$n * $step}]
        set line [list $t]
        foreach tone [list $i_tone $q_tone] {
            lassign $tone amplitude phase offset
            lappend line [expr {$amplitude * cos(2 * $::pi * $frequency * $t + $phase * $::pi / 180) + $offset}]
        }
        puts $handle [join $line " "]
    }
    close $handle
    return $path
}

proc fit {frequency path} {
    set output [exec python3 $::fit_script $frequency $path 2>@1]
    set result [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unread line '$line'"
        }
        dict set result $name $value
    }
    return $result
}

proc rounded {result names digits} {
    lmap name $names {format %.${digits}f [dict get $result $name]}
}

# the +2 MHz test tone of the bench, 20 mV on I (cos) and Q (sin), over 8 periods at 50 MHz
test fit-1 {the bench's tone reads 20 mV, Q 90 degrees behind I, no offset} -body {
    set result [fit 2e6 [tone_file 2e6 200 20e-9 {0.02 0 0} {0.02 -90 0}]]
    list {*}[rounded $result {amplitude_i amplitude_q offset_i offset_q} 6] \
        {*}[rounded $result {phase_i_deg phase_q_deg} 3]
} -result {0.020000 0.020000 0.000000 0.000000 0.000 -90.000}

test fit-2 {amplitude, phase and offset of a known tone} -body {
    set result [fit 2e6 [tone_file 2e6 200 20e-9 {0.013 30 0.004} {0.011 -60 -0.0025}]]
    list {*}[rounded $result {amplitude_i offset_i amplitude_q offset_q} 6] \
        {*}[rounded $result {phase_i_deg phase_q_deg} 3]
} -result {0.013000 0.004000 0.011000 -0.002500 30.000 -60.000}

test fit-3 {twice the amplitude reads twice} -body {
    set small [fit 2e6 [tone_file 2e6 200 20e-9 {0.02 0 0} {0.02 -90 0}]]
    set large [fit 2e6 [tone_file 2e6 200 20e-9 {0.04 0 0} {0.04 -90 0}]]
    format %.6f [expr {[dict get $large amplitude_i] / [dict get $small amplitude_i]}]
} -result 2.000000

test fit-4 {a part of a period and an offset larger than the tone} -body {
    set result [fit 2e6 [tone_file 2e6 83 20e-9 {0.001 -135 0.012} {0.001 135 -0.012}]]
    list {*}[rounded $result {amplitude_i offset_i amplitude_q offset_q} 6] \
        {*}[rounded $result {phase_i_deg phase_q_deg} 3]
} -result {0.001000 0.012000 0.001000 -0.012000 -135.000 135.000}

test fit-5 {no tone reads zero amplitude and the offset} -body {
    rounded [fit 2e6 [tone_file 2e6 200 20e-9 {0 0 0.0057} {0 0 -0.0031}]] \
        {amplitude_i offset_i amplitude_q offset_q} 6
} -result {0.000000 0.005700 0.000000 -0.003100}

test fit-6 {a tone at another frequency is not read as the test tone} -body {
    set result [fit 2e6 [tone_file 3e6 200 20e-9 {0.02 0 0} {0.02 -90 0}]]
    expr {[dict get $result amplitude_i] < 1e-4}
} -result 1

test rotation-1 {the +2 MHz tone turns positive} -body {
    rounded [fit 2e6 [tone_file 2e6 200 20e-9 {0.02 0 0} {0.02 -90 0}]] {positive negative} 6
} -result {0.020000 0.000000}

test rotation-2 {a swapped sign on Q turns negative} -body {
    rounded [fit 2e6 [tone_file 2e6 200 20e-9 {0.02 0 0} {0.02 90 0}]] {positive negative} 6
} -result {0.000000 0.020000}

test rotation-3 {I and Q swapped turn negative} -body {
    rounded [fit 2e6 [tone_file 2e6 200 20e-9 {0.02 -90 0} {0.02 0 0}]] {positive negative} 6
} -result {0.000000 0.020000}

test rotation-4 {equal real channels in phase split evenly} -body {
    rounded [fit 2e6 [tone_file 2e6 200 20e-9 {0.02 0 0} {0.02 0 0}]] {positive negative} 6
} -result {0.014142 0.014142}

test garbled-1 {a garbled number fails} -body {
    fit 2e6 [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:5: not a line of time, I and Q*}

test garbled-2 {a line without Q fails} -body {
    fit 2e6 [file join $cases short_line.txt]
} -returnCodes error -match glob -result {*short_line.txt:2: not a line*}

test garbled-3 {too few samples fail} -body {
    fit 2e6 [file join $cases too_few.txt]
} -returnCodes error -match glob -result {*3 samples, at least 8 are needed*}

test garbled-4 {a sample that is not a number fails} -body {
    fit 2e6 [file join $cases not_a_number.txt]
} -returnCodes error -match glob -result {*not a finite number*}

test garbled-5 {samples shorter than a period fail} -body {
    fit 2e6 [tone_file 2e6 20 20e-9 {0.02 0 0} {0.02 -90 0}]
} -returnCodes error -match glob -result {*less than one period*}

test garbled-6 {a missing file fails} -body {
    fit 2e6 [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*No such file*}

test garbled-7 {a frequency that is not a number fails} -body {
    fit 2MHz [tone_file 2e6 200 20e-9 {0.02 0 0} {0.02 -90 0}]
} -returnCodes error -match glob -result {*could not convert*}

foreach path [glob -nocomplain -directory [::tcltest::temporaryDirectory] tone*.txt] {
    file delete $path
}
cleanupTests
