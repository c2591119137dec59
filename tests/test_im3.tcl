# Known answer of the IM3 bench: benches/im3.sp with its own tone sources, trim search, transient and
# post-processing, around an ideal complex filter followed by a known cubic (tests/cases/im3_ideal.sp)

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]

::tcltest::configure -tmpdir [file join $root build tests_im3]
file mkdir [file join $root build tests_im3]

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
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

proc scratch {} {
    set folder [file join [::tcltest::temporaryDirectory] run[clock microseconds]]
    file mkdir $folder
    file link -symbolic [file join $folder benches] [file join $::root benches]
    file link -symbolic [file join $folder tests] [file join $::root tests]
    return $folder
}

# The bench deck with the ideal filter in place of the fixture and without the headroom probes, which
# name transistors. bench_edits change benches/im3.sp, tone_edits benches/lib/tone_sources.sp (inlined).
proc im3_run {{bench_edits {}} {tone_edits {}}} {
    set folder [scratch]
    set edits [list ".include benches/lib/filter_fixture.sp" ".include tests/cases/im3_ideal.sp" \
        ".include build/bench/headroom_save.ctl\n" "" ".include build/bench/headroom_measure.ctl\n" ""]
    lappend edits {*}$bench_edits
    if {[llength $tone_edits]} {
        lappend edits ".include benches/lib/tone_sources.sp" \
            [edit_text [read_file [file join $::root benches lib tone_sources.sp]] $tone_edits]
    }
    write_file [file join $folder deck.sp] [edit_text [read_file [file join $::root benches im3.sp]] $edits]
    set code [catch {exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"} output options]
    if {$code} { set code [lindex [dict get $options -errorcode] end] }
    set post_code [catch {exec tclsh [file join $::root benches post im3.tcl] $folder 2>@1} post_output]
    return [dict create code $code output $output folder $folder post_code $post_code post $post_output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { error "no figure $name in:\n$output" }
    return $value
}

# amplitudes of out_i at the tones and products of a run
proc out_i_tones {folder} {
    set table [measure::read_table [file join $folder im3.txt]]
    set time [measure::column $table time]
    set values [measure::column $table out_i]
    set tones {}
    foreach frequency {1.9e6 2.1e6 1.7e6 2.3e6} { lappend tones [measure::amplitude $time $values $frequency] }
    return $tones
}

source [file join $root tests cases complex_ideal_gain.tcl]

# Two tones of amplitude A reach the cubic as B1 = A |H(1.9 MHz)| and B2 = A |H(2.1 MHz)|, and
# y = x + a3 x^3 gives
#   fundamentals  B1 (1 + a3 (3/4 B1^2 + 3/2 B2^2))  and  B2 (1 + a3 (3/4 B2^2 + 3/2 B1^2))
#   products      3/4 a3 B1^2 B2 at 1.7 MHz  and  3/4 a3 B1 B2^2 at 2.3 MHz
# so for B1 = B2 = B, IM3 over the fundamental is (3/4) a3 B^2 / (1 + (9/4) a3 B^2). The cubic follows
# the filter, so the products are not filtered again.
proc im3_expected {amplitude a3} {
    set b1 [expr {$amplitude * [ideal_gain 1.9e6]}]
    set b2 [expr {$amplitude * [ideal_gain 2.1e6]}]
    set tone_low [expr {$b1 * (1 + $a3 * (0.75 * $b1 * $b1 + 1.5 * $b2 * $b2))}]
    set tone_high [expr {$b2 * (1 + $a3 * (0.75 * $b2 * $b2 + 1.5 * $b1 * $b1))}]
    set product_low [expr {0.75 * $a3 * $b1 * $b1 * $b2}]
    set product_high [expr {0.75 * $a3 * $b1 * $b2 * $b2}]
    return [list $tone_low $tone_high $product_low $product_high \
        [expr {20 * log10(max($product_low, $product_high) / min($tone_low, $tone_high))}]]
}

# the specification's IM3 tones are 70 mV peak differential each; the case's cubic is 4 V^-2
set expected [im3_expected 0.070 4.0]

# The bench's transient (5 ns steps, default tolerances) reads this case 0.03 dB under the hand value,
# and 0.001 dB under it with 1 ns steps, so 0.05 dB is allowed.
test im3-known-1 {the bench's stimulus reads the hand-computed IM3 and tone levels} -body {
    set run [im3_run]
    lassign [out_i_tones [dict get $run folder]] tone_low tone_high
    list [dict get $run code] [dict get $run post_code] [figure [dict get $run output] trim_code] \
        [expr {abs([figure [dict get $run post] im3_dbc] - [lindex $expected 4]) < 0.05}] \
        [expr {abs($tone_low / [lindex $expected 0] - 1) < 1e-3}] \
        [expr {abs($tone_high / [lindex $expected 1] - 1) < 1e-3}]
} -result {0 0 9 1 1 1}

test im3-known-2 {a tone amplitude of 35 mV reads 12 dB under the known answer} -body {
    set run [im3_run {"tone_amplitude=70m" "tone_amplitude=35m"}]
    format %.0f [expr {[figure [dict get $run post] im3_dbc] - [lindex $expected 4]}]
} -result -12

test im3-known-3 {the second tone's Q phase swapped puts it at -f, and the post-processing refuses it} -body {
    set run [im3_run {} {"tone_q_p vcm dc 0 sin(0 {second_tone*tone_amplitude/2} {second_frequency} 0 0 {q_phase})"
        "tone_q_p vcm dc 0 sin(0 {second_tone*tone_amplitude/2} {second_frequency} 0 0 {q_phase+180})"
        "tone_q_n vcm dc 0 sin(0 {second_tone*tone_amplitude/2} {second_frequency} 0 0 {q_phase+180})"
        "tone_q_n vcm dc 0 sin(0 {second_tone*tone_amplitude/2} {second_frequency} 0 0 {q_phase})"}]
    lassign [out_i_tones [dict get $run folder]] tone_low tone_high
    list [dict get $run post_code] [string match "*differ by more than 6 dB*" [dict get $run post]] \
        [regexp -line {^im3_dbc = } [dict get $run post]] [expr {$tone_high < 0.1 * [lindex $expected 1]}]
} -result {1 1 0 1}

test im3-known-4 {both tones at -f read far under the known answer and their levels} -body {
    set run [im3_run {"q_phase=0" "q_phase=180"}]
    lassign [out_i_tones [dict get $run folder]] tone_low tone_high
    list [expr {[figure [dict get $run post] im3_dbc] < [lindex $expected 4] - 40}] \
        [expr {$tone_low < 0.1 * [lindex $expected 0]}]
} -result {1 1}

test im3-post-1 {a missing table fails and prints no figure} -body {
    set folder [scratch]
    set code [catch {exec tclsh [file join $root benches post im3.tcl] $folder 2>@1} output]
    list $code [string match "*missing table*" $output] [regexp -line {^im3_dbc = } $output]
} -result {1 1 0}

test im3-post-2 {a garbled table fails and prints no figure} -body {
    set folder [scratch]
    file copy [file join $root tests cases im3 garbled.txt] [file join $folder im3.txt]
    set code [catch {exec tclsh [file join $root benches post im3.tcl] $folder 2>@1} output]
    list $code [string match "*'2.9e-0.2' is not a number*" $output] [regexp -line {^im3_dbc = } $output]
} -result {1 1 0}

test im3-post-3 {a table with no rows fails and prints no figure} -body {
    set folder [scratch]
    file copy [file join $root tests cases im3 header_only.txt] [file join $folder im3.txt]
    set code [catch {exec tclsh [file join $root benches post im3.tcl] $folder 2>@1} output]
    list $code [string match "*no data rows*" $output] [regexp -line {^im3_dbc = } $output]
} -result {1 1 0}

foreach folder [glob -nocomplain -directory [file join $root build tests_im3] run*] { file delete -force $folder }
cleanupTests
file delete -force [file join $root build tests_im3]
if {$::tcltest::numTests(Failed)} { exit 1 }
