#!/usr/bin/env tclsh
# Known-answer tests of benches/lib/double_injection.ctl, run from any folder.

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set pi [expr {acos(-1)}]

# run one case, return its printed figures and exit status
proc run_case {name} {
    set deck [file join tests cases double_injection_$name.sp]
    set status 0
    if {[catch {exec ngspice -b $deck 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            error "ngspice did not run: $output"
        }
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return [dict create status $status figures $figures output $output]
}

# loop of two real poles, sign +1 for negative feedback
proc loop_at {loop f} {
    dict with loop {
        set a0 [expr {$sign * $gm1 * $r1 * $gm2 * $r2 * $rin / ($r2 + $rin)}]
        set f1 [expr {1.0 / (2 * $::pi * $r1 * $c1)}]
        set f2 [expr {1.0 / (2 * $::pi * $r2 * $rin / ($r2 + $rin) * ($c2 + $cin))}]
    }
    set x1 [expr {$f / $f1}]
    set x2 [expr {$f / $f2}]
    set magnitude [expr {abs($a0) / sqrt((1 + $x1 * $x1) * (1 + $x2 * $x2))}]
    set phase [expr {-(atan($x1) + atan($x2)) * 180 / $::pi}]
    if {$a0 < 0} { set phase [expr {$phase - 180}] }
    return [list $magnitude $phase]
}

# expected gain at 1 kHz and phase margin, by bisection on |T| = 1
proc expected {loop} {
    lassign [loop_at $loop 1e3] magnitude
    set gain_db [expr {20 * log10($magnitude)}]
    set low 3.0
    set high 9.0
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2}]
        lassign [loop_at $loop [expr {10 ** $middle}]] magnitude
        if {$magnitude > 1} { set low $middle } else { set high $middle }
    }
    lassign [loop_at $loop [expr {10 ** $low}]] magnitude phase
    return [list $gain_db [expr {180 + $phase}] [expr {10 ** $low / 1e6}]]
}

# component values as in the decks
set two_pole [dict create gm1 1e-4 r1 100e3 c1 15.915e-12 gm2 1e-3 r2 20e3 rin 20e3 \
    c2 1e-12 cin 0.5915e-12 sign 1]
set high_gain [dict merge $two_pole [dict create c1 159.15e-12 gm2 1e-2 c2 4e-12 cin 1.3052e-12]]
set positive [dict merge $two_pole [dict create sign -1]]

proc check_case {name loop} {
    lassign [expected $loop] gain_db margin_deg unity_mhz
    set result [run_case $name]
    set figures [dict get $result figures]
    set problems {}
    if {[dict get $result status] != 0} { lappend problems "exit status [dict get $result status]" }
    foreach {key want tolerance} [list loop_gain_db $gain_db 0.2 phase_margin_deg $margin_deg 1.0 \
            unity_gain_mhz $unity_mhz [expr {0.02 * $unity_mhz}]] {
        if {![dict exists $figures $key]} {
            lappend problems "$key not printed"
        } elseif {abs([dict get $figures $key] - $want) > $tolerance} {
            lappend problems [format "%s = %g, expected %.4g" $key [dict get $figures $key] $want]
        }
    }
    return [join $problems "; "]
}

test two_pole {gain 100 (40 dB), about 52 degrees, unequal source and load impedances} -body {
    check_case two_pole $two_pole
} -result {}

test high_gain {gain 1000 (60 dB), about 31 degrees} -body {
    check_case high_gain $high_gain
} -result {}

test positive_feedback {the same loop made non-inverting reads a negative margin} -body {
    set failures [check_case positive $positive]
    set margin [dict get [run_case positive] figures phase_margin_deg]
    list $failures [expr {$margin < 0}]
} -result {{} 1}

test expected_values {the hand figures themselves, so that a wrong formula in this file shows} -body {
    lassign [expected $two_pole] gain_db margin_deg
    list [format %.2f $gain_db] [expr {abs($margin_deg - 52.56) < 0.1}]
} -result {40.00 1}

test missing_vector {a deck without di_iy fails and prints no figure} -body {
    set result [run_case missing]
    list [expr {[dict get $result status] != 0}] [dict size [dict get $result figures]] \
        [regexp {double_injection: error: vector di_iy} [dict get $result output]]
} -result {1 0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
