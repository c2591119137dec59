# Known answer of sat_margin_mv: the measure that scripts/headroom_ctl.tcl writes for the im3 bench, run
# in ngspice on a typed table of Vds and Vdsat for every probe it names

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

::tcltest::configure -tmpdir [file join $root build tests_margin]
file mkdir [file join $root build tests_margin]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# the probe files generated from the test extraction in tests/cases/headroom, and the probes in order
set generated [file join [::tcltest::temporaryDirectory] ctl]
if {[catch {exec tclsh [file join $root scripts headroom_ctl.tcl] $generated \
        [file join $root tests cases headroom extracted.spice] [file join $root tests cases headroom] 2>@1} message]} {
    error "headroom_ctl failed: $message"
}
set probes [regexp -all -inline {@m\.\S+?\.msky130_fd_pr__nfet_01v8(?=\[vds\])} \
    [read_file [file join $generated headroom_save.ctl]]]
if {[llength $probes] < 2} { error "headroom_ctl named [llength $probes] probes" }

# A transient table of three points: every probe at Vds 0.5 V and Vdsat 0.1 V (400 mV of margin),
# except those in special, each with its own Vds points and Vdsat. Probes in missing are left out.
proc margin_run {special {missing {}}} {
    set folder [file join [::tcltest::temporaryDirectory] run[clock microseconds]]
    file mkdir $folder
    set names {}
    set columns {}
    foreach probe $::probes {
        if {$probe in $missing} { continue }
        set vds {0.5 0.5 0.5}
        set vdsat 0.1
        if {[dict exists $special $probe]} { lassign [dict get $special $probe] vds vdsat }
        lappend names "$probe\[vds\]" "$probe\[vdsat\]"
        lappend columns $vds [lrepeat 3 $vdsat]
    }
    set raw "Title: headroom known answer\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    append raw "No. Variables: [expr {[llength $names] + 1}]\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n"
    set index 1
    foreach name $names {
        append raw "\t$index\t$name\tvoltage\n"
        incr index
    }
    append raw "Values:\n"
    for {set point 0} {$point < 3} {incr point} {
        append raw "$point\t[expr {$point * 1e-6}]\n"
        foreach column $columns { append raw "\t[lindex $column $point]\n" }
    }
    write_file [file join $folder table.raw] $raw
    write_file [file join $folder deck.sp] [join [list "headroom measure on a typed table" "r1 a 0 1" \
        ".control" "op" "load table.raw" ".endc" ".include [file join $::generated headroom_measure.ctl]" ".end" ""] \n]
    set code [catch {exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"} output options]
    if {$code} { set code [lindex [dict get $options -errorcode] end] }
    set margin none
    regexp -line {^sat_margin_mv = (\S+)$} $output -> margin
    return [list $code $margin [regexp -line {^Error} $output]]
}

set first [lindex $probes 0]
set second [lindex $probes 1]
set last [lindex $probes end]

# least of |Vds| - Vdsat: 0.4 - 0.2, 0.29 - 0.2 and 0.35 - 0.2 V give 90 mV at the second point
test margin-1 {the least margin of the first probe, its Vds negative at the worst point} -body {
    margin_run [dict create $first {{0.4 -0.29 0.35} 0.2}]
} -result {0 90 0}

test margin-2 {the least margin of the last probe} -body {
    margin_run [dict create $last {{0.4 -0.29 0.35} 0.2}]
} -result {0 90 0}

test margin-3 {two close margins, the first probe worse} -body {
    margin_run [dict create $first {{0.3 0.3 0.3} 0.21} $last {{0.3 0.3 0.3} 0.205}]
} -result {0 90 0}

test margin-4 {two close margins, the last probe worse} -body {
    margin_run [dict create $first {{0.3 0.3 0.3} 0.205} $last {{0.3 0.3 0.3} 0.21}]
} -result {0 90 0}

test margin-5 {a device out of saturation reads negative} -body {
    margin_run [dict create $second {{0.15 0.12 0.18} 0.17}]
} -result {0 -50 0}

# Listed miss: ngspice prints an error for the missing probe but goes on, exits 0 and prints the margin
# of the probes that are left. Only signoff's rule that any ngspice error voids a run catches it; the
# measure itself should refuse.
test margin-6 {listed miss: a probe missing from the run gives an error line, exit 0 and a margin of the rest} -body {
    margin_run [dict create $first {{0.3 0.3 0.3} 0.25}] [list $first]
} -result {0 400 1}

foreach folder [glob -nocomplain -directory [file join $root build tests_margin] run*] { file delete -force $folder }
cleanupTests
file delete -force [file join $root build tests_margin]
if {$::tcltest::numTests(Failed)} { exit 1 }
