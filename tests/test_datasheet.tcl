# Known-answer tests of the data that scripts/datasheet.tcl plots

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts datasheet.tcl]

# a corner-run line of the filter bench with fc = base + step x code
proc filter_line {corner base step {skip -1} {label ""}} {
    set fields {}
    for {set code 0} {$code < 16} {incr code} {
        if {$code != $skip} { lappend fields "fc_mhz_code$code=[expr {$base + $step * $code}]" }
    }
    lappend fields trim_code=9 fc_mhz=2.0
    return "filter $corner$label: [join $fields {, }]"
}

test trim-1 {fc by code at tt, ss and ff, whatever the order of the lines} -body {
    set log [join [list [filter_line ff 1.9 0.1] "offset tt: trim_code=9" [filter_line tt 1.5 0.05] \
        [filter_line ss 1.2 0.06]] \n]
    set rows [trim_rows $log]
    list [llength $rows] [lmap value [lindex $rows 9] { format %.2f $value }]
} -result {16 {9.00 1.95 1.74 2.80}}

test trim-5 {the lines of a run with the full trim sweep, as make corners writes them} -body {
    set log [join [list [filter_line tt 1.5 0.05 -1 " trim_sweep=1.0"] [filter_line ss 1.2 0.06 -1 " trim_sweep=1.0"] \
        [filter_line ff 1.9 0.1 -1 " trim_sweep=1.0"]] \n]
    lmap value [lindex [trim_rows $log] 2] { format %.2f $value }
} -result {2.00 1.60 1.32 2.10}

test trim-6 {a line of another parameter is not read as the filter line} -body {
    trim_rows [join [list [filter_line tt 1.5 0.05 -1 " q_phase=180"] [filter_line ss 1.2 0.06] [filter_line ff 1.9 0.1]] \n]
} -returnCodes error -match glob -result {*no filter line at tt*}

test trim-2 {a missing code fails} -body {
    trim_rows [join [list [filter_line tt 1.5 0.05] [filter_line ss 1.2 0.06 7] [filter_line ff 1.9 0.1]] \n]
} -returnCodes error -match glob -result {*no fc_mhz_code7 at ss*}

test trim-3 {code 1 is not read from code 10 or later} -body {
    trim_rows [join [list [filter_line tt 1.5 0.05 1] [filter_line ss 1.2 0.06] [filter_line ff 1.9 0.1]] \n]
} -returnCodes error -match glob -result {*no fc_mhz_code1 at tt*}

test trim-4 {a missing corner fails} -body {
    trim_rows [join [list [filter_line tt 1.5 0.05] [filter_line ff 1.9 0.1]] \n]
} -returnCodes error -match glob -result {*no filter line at ss*}

set mc_log {Mismatch runs of the filter and offset benches, 100 samples a corner, schematic
figure     corner   runs failed       mean      sigma      worst    yield
irr_db     tt        100      0      35.00      0.5        33.2   100.0%
irr_db     ss        100      0      34.00      0.25       33.9   100.0%
offset_mv  tt        100      0      2.161      1.189      5.164   100.0%
}

test mismatch-1 {mean and 3 sigma of each corner, and its worst sample} -body {
    mismatch_rows $mc_log
} -result {{0 tt 35.00 33.5 36.5 33.2 100} {1 ss 34.00 33.25 34.75 33.9 100}}

test mismatch-2 {a log with one corner fails} -body {
    mismatch_rows [join [lrange [split $mc_log \n] 0 2] \n]
} -returnCodes error -match glob -result {*two corners*}

test mismatch-3 {a garbled sigma fails} -body {
    mismatch_rows [string map {0.25 x.25} $mc_log]
} -returnCodes error -match glob -result {*not a number*}

set breakdown {group           % power
cmfb_sinks         4.94
loads             35.87
pairs             22.83
section1          39.82
section2          60.00
outside            0.18
total           121.98 uVrms at the output, 198.02 uVrms at the input

largest devices (% power)
  2.10  loads        m.xdut.x1
}

test breakdown-1 {device groups without the sections and the device list} -body {
    breakdown_rows $breakdown
} -result {{cmfb_sinks 4.94} {loads 35.87} {pairs 22.83}}

test breakdown-2 {a garbled share fails} -body {
    breakdown_rows [string map {22.83 22,83} $breakdown]
} -returnCodes error -match glob -result {*not a share of group pairs*}

test breakdown-3 {a breakdown without groups fails} -body {
    breakdown_rows "group           % power\n"
} -returnCodes error -match glob -result {*no device groups*}

test spectrum-1 {two tones of known amplitude in their bins, nothing between} -body {
    set time {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {6e-6 + $i * 5e-9}]
        lappend time $t
        lappend values [expr {0.1 * cos(2 * acos(-1) * 1.9e6 * $t) + 0.001 * sin(2 * acos(-1) * 2.3e6 * $t)}]
    }
    set rows [spectrum_rows $time $values 1e5 40]
    list [llength $rows] [format %.1f [lindex $rows 18 1]] [format %.1f [lindex $rows 22 1]] \
        [expr {[lindex $rows 19 1] < -150}] [format %.1f [lindex $rows 18 0]]
} -result {40 -20.0 -60.0 1 1.9}

test noise-1 {input-referred density is sqrt(2) times the output over the passband gain} -body {
    set rows [noise_rows {frequency {1.5e6 2.5e6} onoise_spectrum {1e-7 2e-7}} 0.5]
    lmap row $rows { lmap value $row { format %.1f $value } }
} -result {{1.5 282.8} {2.5 565.7}}

test noise-2 {a gain of zero fails} -body {
    noise_rows {frequency {1.5e6} onoise_spectrum {1e-7}} 0
} -returnCodes error -match glob -result {*positive*}

test response-1 {the -f sweep lies on negative frequencies, running up to the +f sweep} -body {
    response_rows {frequency {1e5 2e6} gain_db {-20 -0.3}} {frequency {1e5 2e6} gain_db {-21 -36}}
} -result {{-2.0 -36} {-0.1 -21} {0.1 -20} {2.0 -0.3}}

cleanupTests
if {$::tcltest::numTests(Failed)} { exit 1 }
