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

# W and L of a MOS instance in a committed schematic
proc device_size {sheet name} {
    if {![regexp "name=$name\nL=(\\S+)\nW=(\\S+)\n" [committed $sheet] -> length width]} {
        error "no device $name in $sheet"
    }
    return [list $width $length]
}

test generated-4 {the vbn copy of the test mux uses the device of the vbn diode in pp_bias} -body {
    set diode [device_size pp_bias.sch M6]
    list [expr {[device_size pp_testmux.sch MC1] eq $diode}] [expr {[device_size pp_testmux.sch MC5] eq $diode}]
} -result {1 1}

cleanupTests
if {$::tcltest::numTests(Failed)} { exit 1 }
