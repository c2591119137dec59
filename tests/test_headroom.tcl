# Tests of the headroom probe generator

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases headroom]
set out [file join $root build tests headroom]

proc generate {extracted} {
    file delete -force $::out
    set status [catch {exec tclsh [file join $::root scripts headroom_ctl.tcl] $::out $extracted $::cases 2>@1} output]
    return [list $status $output]
}

proc saved {} {
    set handle [open [file join $::out headroom_save.ctl]]
    set text [read $handle]
    close $handle
    return [regexp -all -inline {@m\.\S+?\.msky130_fd_pr__nfet_01v8(?=\[vds\])} $text]
}

test headroom-1 {every pair and common tail device of section 1, either way round, no trim switch on the tail net, and the section 2 cells} -body {
    lassign [generate [file join $cases extracted.spice]] status output
    set probes [saved]
    list $status [llength $probes] \
        [llength [lsearch -all $probes @m.xdut.xcore.xsection1.*]] \
        [lsearch -exact $probes @m.xdut.xcore.xsection1.x5.msky130_fd_pr__nfet_01v8] \
        [lsearch -exact $probes @m.xdut.xcore.xsection1.x12.msky130_fd_pr__nfet_01v8] \
        [lsearch -exact $probes @m.xdut.xcore.xsection1.x8.msky130_fd_pr__nfet_01v8] \
        [lsearch -exact $probes @m.xdut.xcore.xsection1.x15.msky130_fd_pr__nfet_01v8] \
        [lsearch -exact $probes @m.xdut.xcore.xsection2.xgc.xm3.msky130_fd_pr__nfet_01v8]
} -result {0 15 12 5 11 -1 -1 14}

test headroom-2 {the measure takes the magnitude of Vds, so a swapped device is not read negative} -body {
    generate [file join $cases extracted.spice]
    set handle [open [file join $out headroom_measure.ctl]]
    set text [read $handle]
    close $handle
    list [regexp -all {vecmin\(abs\(@m\.\S+\[vds\]\) - @m\.\S+\[vdsat\]\)} $text] \
        [string match {*sat_margin_mv = 1000 \* headroom_least*} $text]
} -result {15 1}

test headroom-3 {a unit missing from the extraction fails} -body {
    set handle [open [file join $cases extracted.spice]]
    set text [read $handle]
    close $handle
    file mkdir [file join $root build tests]
    set short [file join $root build tests headroom_short.spice]
    set handle [open $short w]
    puts -nonewline $handle [regsub {X6 [^\n]*\n} $text {}]
    close $handle
    lassign [generate $short] status output
    list $status [string match "*7 pair and tail devices of xga*expected 8*" $output]
} -result {1 1}

test headroom-4 {a missing extraction fails} -body {
    lassign [generate [file join $cases no_such.spice]] status output
    list $status [string match "*cannot read*" $output]
} -result {1 1}

cleanupTests
if {$::tcltest::numTests(Failed)} { exit 1 }
