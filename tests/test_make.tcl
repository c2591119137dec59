# The make targets refuse a wrong kit or corner with a clear message

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

proc make_output {args} {
    set code [catch {exec make -s -C $::root {*}$args 2>@1} output]
    return [list $code $output]
}

test kit-1 {an unknown kit stops make} -body {
    lassign [make_output -n netlist KIT=nokit] code output
    list $code [string match "*unknown kit 'nokit'*sky130*" $output]
} -result {1 1}

test corner-1 {an unknown corner stops make} -body {
    lassign [make_output -n sim BENCH=filter CORNER=nokit] code output
    list $code [string match "*unknown corner 'nokit'*tt ss ff*" $output]
} -result {1 1}

test corner-2 {a known corner passes the check} -body {
    lassign [make_output -n sim BENCH=filter CORNER=ss] code output
    list $code [string match "*signoff sim*--corner ss*" $output]
} -result {0 1}

test bench-1 {an unknown bench stops make sim} -body {
    lassign [make_output sim BENCH=nobench] code output
    list $code [string match "*BENCH must be one of*filter*" $output]
} -result {1 1}

test typ-1 {make sim-typ runs the AC filter bench with its 16-code sweep and the tone bench at tt, from the drawing} -body {
    lassign [make_output -n sim-typ] code output
    list $code [string match "*signoff sim signoff/phonepolyphase.toml filter filter_tone --corner tt --samples 0 -j 2 --at trim_sweep=1*" $output] \
        [string match "*signoff extract*" $output]
} -result {0 1 0}

test jobs-1 {make test hands its run count to signoff, and a given JOBS wins} -body {
    lassign [make_output -n test JOBS=3] code output
    list $code [regexp -- {signoff run -j 3 } $output]
} -result {0 1}

test jobs-2 {the run count is a whole number from 1 to the core count} -body {
    lassign [make_output -n test] code output
    regexp -- {signoff run -j (\d+) } $output -> jobs
    expr {$jobs >= 1 && $jobs <= [exec nproc]}
} -result 1

test mc-1 {make mc-long takes its sample count and cores from make variables} -body {
    lassign [make_output -n mc-long MC_SAMPLES=4 MC_CORES=2] code output
    list $code [string match "*filter offset --corner tt,ss --samples 4 -j 2*" $output] \
        [string match "*mc_long.tcl build/mc_long/spec 4 runs/mc_long.log*" $output]
} -result {0 1 1}

test mc-2 {make mc-long runs 100 samples unless told otherwise} -body {
    lassign [make_output -n mc-long] code output
    list $code [string match "*--samples 100 -j 3*" $output]
} -result {0 1}

test breakdown-1 {make noise-breakdown defaults to the noise row's ss at 85 C} -body {
    lassign [make_output -n noise-breakdown] code output
    list $code [string match "*signoff sim breakdown/noise_breakdown.toml*--corner ss --at temp=85*" $output]
} -result {0 1}

test breakdown-2 {a corner alone runs at that corner's own temperature} -body {
    lassign [make_output -n noise-breakdown CORNER=ff] code output
    list $code [string match "*--corner ff *" $output] [string match "*temp=*" $output]
} -result {0 1 0}

test breakdown-3 {a temperature that is not whole degrees stops make noise-breakdown} -body {
    lassign [make_output noise-breakdown TEMP=hot] code output
    list $code [string match "*TEMP must be whole degrees C*" $output]
} -result {1 1}

test breakdown-4 {a temperature outside the specification's range stops make noise-breakdown} -body {
    lassign [make_output noise-breakdown CORNER=ss TEMP=125] code output
    list $code [string match "*TEMP must lie from -40 to 85 C*" $output]
} -result {1 1}

test breakdown-5 {an unknown corner stops make noise-breakdown} -body {
    lassign [make_output -n noise-breakdown CORNER=nokit] code output
    list $code [string match "*unknown corner 'nokit'*" $output]
} -result {1 1}

test config-1 {CI signs off every configuration in signoff/ and none of the files they include} -body {
    lassign [make_output -s list-configs] code output
    set configs [lsort [split [string trim $output]]]
    list $code [expr {"signoff/phonepolyphase.toml" in $configs}] [expr {"signoff/crossings.toml" in $configs}] \
        [lsearch -glob $configs *limits*] [lsearch $configs signoff/corners.toml]
} -result {0 1 1 -1 -1}

test nodesets-1 {make nodesets runs the fixture at the corners of benches/op/nodesets.toml and fits them} -body {
    lassign [make_output -n nodesets] code output
    list $code \
        [string match "*nodesets.toml nodesets --corner tt_1v71_cold,tt_1v89_cold,tt_1v80_room,tt_1v71_hot,tt_1v89_hot*" $output] \
        [string match "*scripts/nodesets.tcl build/sim/nodesets/spec/nodesets spice/pp_section1.spice*benches/lib/filter_nodesets.sp benches/lib/core_nodesets.sp*" $output]
} -result {0 1 1}

cleanupTests
if {$::tcltest::numTests(Failed)} { exit 1 }
