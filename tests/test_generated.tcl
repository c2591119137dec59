# The committed schematics are what their generators type out

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

proc committed {name} {
    set handle [open [file join $::root xschem $name]]
    set text [read $handle]
    close $handle
    return $text
}

test generated-1 {xschem/pp_gm.sch equals the output of scripts/draw_gm.tcl} -body {
    expr {[exec tclsh [file join $root scripts draw_gm.tcl]] eq [string trimright [committed pp_gm.sch] \n]}
} -result 1

test generated-2 {xschem/pp_bias.sch equals the output of scripts/draw_bias.tcl} -body {
    expr {[exec tclsh [file join $root scripts draw_bias.tcl]] eq [string trimright [committed pp_bias.sch] \n]}
} -result 1

test generated-3 {the bias generator refuses an unknown parameter} -body {
    list [catch {exec tclsh [file join $root scripts draw_bias.tcl] nosuch=1} output] \
        [string match "*unknown argument*" $output]
} -result {1 1}

cleanupTests
if {$::tcltest::numTests(Failed)} { exit 1 }
