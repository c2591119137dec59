# Known-answer tests of the noise breakdown by device group and section

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib noise_breakdown.tcl]

::tcltest::configure -tmpdir [file join $root build tests]
file mkdir [file join $root build tests]

proc read_case {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc scratch {} {
    set folder [file join [::tcltest::temporaryDirectory] breakdown[clock microseconds]]
    file mkdir $folder
    return $folder
}

# the typed-in summary, edited by string map, as a raw file in a scratch folder
proc table_file {{edit {}}} {
    set path [file join [scratch] device_noise.raw]
    write_file $path [string map $edit [read_case noise_breakdown_table.raw]]
    return $path
}

proc shares_of {path} {
    lassign [noise_breakdown::devices [noise_breakdown::read_raw $path]] devices total
    set result {}
    dict for {name value} [noise_breakdown::shares $devices] {
        lappend result $name [format %.6f $value]
    }
    return $result
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { error "no figure $name" }
    return $value
}

# table: 25 units of power, 10 in the sinks, 4 in loads and pairs, 2 in other, 1 in each remaining group
test table-1 {every group and section share of the typed-in summary} -body {
    shares_of [table_file]
} -result [list total_v 0.000005 cmfb_sinks 40.000000 loads 16.000000 pairs 16.000000 tails 4.000000 \
    degeneration 4.000000 switches 4.000000 bias 4.000000 source 4.000000 other 8.000000 \
    section1 40.000000 section2 48.000000 outside 12.000000]

test table-2 {the parts of a device and the input-referred vectors are not counted again} -body {
    lassign [noise_breakdown::devices [noise_breakdown::read_raw [table_file]]] devices total
    list [dict size $devices] [dict exists $devices m.xdut.xcore.xsection2.xcmfb_i.xm16.msky130_fd_pr__nfet_01v8.id] \
        [dict exists $devices rsrc_ip_thermal] [expr {$total == 5e-6}]
} -result {11 0 0 1}

test table-3 {a device that matches no group goes to other, not out of the total} -body {
    list [noise_breakdown::group d.xdut.xcore.xspare.d1] [noise_breakdown::group m.xdut.xnew.xm1.x] \
        [noise_breakdown::section rsrc_ip]
} -result {other other outside}

test table-4 {trim switches of both half-ladders are not taken for pair xm1} -body {
    list [noise_breakdown::group m.xdut.xcore.xsection1.xgx_i.xmpt0.msky130_fd_pr__nfet_01v8] \
        [noise_breakdown::group m.xdut.xcore.xsection1.xgx_i.xmnt3.msky130_fd_pr__nfet_01v8] \
        [noise_breakdown::group m.xdut.xcore.xsection1.xgx_i.xm1.msky130_fd_pr__nfet_01v8]
} -result {switches switches pairs}

test table-5 {doubling one device's noise moves its share by the known amount} -body {
    # load 2 uV to 4 uV: 16 of 37 units
    dict get [shares_of [table_file [list "\t2.000000000000000e-06\n\t2.000000000000000e-06" \
        "\t4.000000000000000e-06\n\t2.000000000000000e-06"]]] loads
} -result 43.243243

test largest-1 {the largest device comes first, whichever order the file lists them in} -body {
    set first [lindex [noise_breakdown::largest [dict create a 1e-6 b 3e-6 c 2e-6] 1] 0 0]
    set second [lindex [noise_breakdown::largest [dict create b 3e-6 a 1e-6 c 2e-6] 1] 0 0]
    set third [lindex [noise_breakdown::largest [dict create a 3e-6 b 1e-6] 1] 0 0]
    list $first $second $third
} -result {b b a}

test input-1 {a missing file fails} -body {
    noise_breakdown::read_raw [file join [scratch] device_noise.raw]
} -returnCodes error -match glob -result {*missing raw file*}

test input-2 {a value that is not a number fails} -body {
    noise_breakdown::read_raw [table_file {"\t1.000000000000000e-05" "\t1.0e-0x5"}]
} -returnCodes error -match glob -result {*is not a number*}

test input-3 {a file cut short fails} -body {
    set text [read_case noise_breakdown_table.raw]
    set path [file join [scratch] device_noise.raw]
    write_file $path [string range $text 0 [expr {[string length $text] - 60}]]
    noise_breakdown::read_raw $path
} -returnCodes error -match glob -result {*numbers for 19 variables*}

test input-4 {a summary without the total fails} -body {
    noise_breakdown::devices [noise_breakdown::read_raw [table_file {"v(onoise_total)\t" "v(total)\t"}]]
} -returnCodes error -match glob -result {*no onoise_total*}

test input-5 {an empty file fails} -body {
    set path [file join [scratch] device_noise.raw]
    write_file $path ""
    noise_breakdown::read_raw $path
} -returnCodes error -match glob -result {*no Values section*}

# ngspice on a resistor divider with the bench's own control file, then the post-processing
proc run_divider {} {
    set folder [scratch]
    file link -symbolic [file join $folder benches] [file join $::root benches]
    write_file [file join $folder deck.sp] [read_case noise_breakdown_divider.sp]
    exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"
    return $folder
}

test divider-1 {ngspice's resistor noise splits 50, 25 and 25 % as 4kT/R says} -body {
    set output [exec tclsh [file join $::root benches post noise_breakdown.tcl] [run_divider]]
    list [format %.4f [figure $output share_degeneration_pct]] [format %.4f [figure $output share_cmfb_sinks_pct]] \
        [format %.4f [figure $output share_other_pct]] [format %.4f [figure $output share_section1_pct]] \
        [format %.4f [figure $output share_outside_pct]]
} -result {50.0000 25.0000 25.0000 50.0000 25.0000}

test divider-2 {the total is 4kT times 5 kOhm over 1 MHz, at the output and referred to the input} -body {
    set output [exec tclsh [file join $::root benches post noise_breakdown.tcl] [run_divider]]
    set expected [expr {sqrt(4 * 1.380649e-23 * 300.15 * 5e3 * 1e6)}]
    list [expr {abs([figure $output device_sum_uvrms] / (1e6 * $expected) - 1) < 1e-3}] \
        [expr {abs([figure $output noise_uvrms] / (1e6 * sqrt(2) * $expected / 0.5) - 1) < 1e-3}]
} -result {1 1}

test divider-3 {a device lost from the summary fails the run} -body {
    set folder [run_divider]
    set path [file join $folder device_noise.raw]
    set handle [open $path]
    set text [read $handle]
    close $handle
    write_file $path [string map [list "v(onoise_total_rstray" "v(onoise_spare_rstray"] $text]
    exec tclsh [file join $::root benches post noise_breakdown.tcl] $folder
} -returnCodes error -match glob -result {*against ngspice's total*}

test divider-4 {a missing gain table fails the run} -body {
    set folder [run_divider]
    file delete [file join $folder gain_plus.txt]
    exec tclsh [file join $::root benches post noise_breakdown.tcl] $folder
} -returnCodes error -match glob -result {*missing table*}

foreach folder [glob -nocomplain -directory [::tcltest::temporaryDirectory] breakdown*] {
    file delete -force $folder
}
cleanupTests
if {$::tcltest::numTests(Failed)} { exit 1 }
