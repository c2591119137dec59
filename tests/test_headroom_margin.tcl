# Known answers of sat_margin_mv and load_margin_mv: the measure that scripts/headroom_ctl.tcl writes for
# the im3 bench, run in ngspice on a typed table of Vds and Vdsat for every probe it names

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
        [file join $root tests cases headroom extracted.spice] [file join $root tests cases headroom extracted2.spice] \
        [file join $root tests cases headroom] 2>@1} message]} {
    error "headroom_ctl failed: $message"
}
set probes [regexp -all -inline {@m\.\S+?\.msky130_fd_pr__[np]fet_01v8(?=\[vds\])} \
    [read_file [file join $generated headroom_save.ctl]]]

# pairs and tails, then loads and sinks, as the measure takes them
set pair_probes {}
set load_probes {}
set group pair_probes
foreach line [split [read_file [file join $generated headroom_measure.ctl]] \n] {
    if {[regexp {^let headroom_device = vecmin\(abs\((@m\.\S+?)\[vds\]\)} $line -> probe]} {
        lappend $group $probe
    } elseif {[string match "let sat_margin_mv = *" $line]} {
        set group load_probes
    }
}
if {[llength $pair_probes] < 2 || [llength $load_probes] < 2} {
    error "headroom_ctl named [llength $pair_probes] pair and [llength $load_probes] load probes"
}
if {[llength $probes] != [llength $pair_probes] + [llength $load_probes]} {
    error "headroom_ctl saved [llength $probes] probes and measured [llength $pair_probes] + [llength $load_probes]"
}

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
    set load_margin none
    regexp -line {^sat_margin_mv = (\S+)$} $output -> margin
    regexp -line {^load_margin_mv = (\S+)$} $output -> load_margin
    return [list $code $margin $load_margin [regexp -line {^Error} $output]]
}

set first [lindex $pair_probes 0]
set second [lindex $pair_probes 1]
set last [lindex $pair_probes end]

# least of |Vds| - Vdsat: 0.4 - 0.2, 0.29 - 0.2 and 0.35 - 0.2 V give 90 mV at the second point
test margin-1 {the least margin of the first probe, its Vds negative at the worst point} -body {
    margin_run [dict create $first {{0.4 -0.29 0.35} 0.2}]
} -result {0 90 400 0}

test margin-2 {the least margin of the last probe} -body {
    margin_run [dict create $last {{0.4 -0.29 0.35} 0.2}]
} -result {0 90 400 0}

test margin-3 {two close margins, the first probe worse} -body {
    margin_run [dict create $first {{0.3 0.3 0.3} 0.21} $last {{0.3 0.3 0.3} 0.205}]
} -result {0 90 400 0}

test margin-4 {two close margins, the last probe worse} -body {
    margin_run [dict create $first {{0.3 0.3 0.3} 0.205} $last {{0.3 0.3 0.3} 0.21}]
} -result {0 90 400 0}

test margin-5 {a device out of saturation reads negative} -body {
    margin_run [dict create $second {{0.15 0.12 0.18} 0.17}]
} -result {0 -50 400 0}

# ngspice only prints an error for a vector that is not in the run and goes on, so the measure counts
# the probes it could not read and quits with status 1
test margin-6 {a probe missing from the run fails the measure, with no margin of the rest} -body {
    margin_run [dict create $first {{0.3 0.3 0.3} 0.25}] [list $first]
} -result {1 none none 1}

test margin-7 {a probe missing at the end of the list fails too} -body {
    margin_run {} [list [lindex $probes end]]
} -result {1 none none 1}

# loads and sinks: the first extracted PMOS load of section 1, the last section 1 sink before the
# section 2 devices, and the last probe (a section 2 sink)
set load [lsearch -inline -glob $load_probes *xsection1.*pfet*]
set sink [lindex [lsearch -all -inline -glob $load_probes *xsection1.*nfet*] end]
set sink2 [lindex $load_probes end]
set load2 [lsearch -inline -glob $load_probes *xsection2.*pfet*]

# ngspice gives a PMOS in saturation positive Vds and Vdsat: 0.5 - 0.18, 0.3 - 0.18 and 0.4 - 0.18 V
test margin-8 {a PMOS load in ngspice's polarity} -body {
    margin_run [dict create $load {{0.5 0.3 0.4} 0.18}]
} -result {0 400 120 0}

# with drain and source swapped, or in the other polarity, Vds and Vdsat are negative: a measure that
# took Vdsat with its sign would read 0.25 + 0.15 V here
test margin-9 {a PMOS load with Vds and Vdsat negative} -body {
    margin_run [dict create $load {{-0.5 -0.25 -0.4} -0.15}]
} -result {0 400 100 0}

test margin-10 {a load and a sink, the load worse} -body {
    margin_run [dict create $load {{0.3 0.3 0.3} 0.21} $sink {{0.3 0.3 0.3} 0.205}]
} -result {0 400 90 0}

test margin-11 {a load and a sink, the sink worse} -body {
    margin_run [dict create $load {{0.3 0.3 0.3} 0.205} $sink {{0.3 0.3 0.3} 0.21}]
} -result {0 400 90 0}

test margin-12 {the section 2 load and sink, each worse in turn} -body {
    list [margin_run [dict create $load2 {{-0.3 -0.3 -0.3} -0.23} $sink2 {{0.3 0.3 0.3} 0.24}]] \
        [margin_run [dict create $load2 {{-0.3 -0.3 -0.3} -0.24} $sink2 {{0.3 0.3 0.3} 0.23}]]
} -result {{0 400 60 0} {0 400 60 0}}

test margin-13 {a pair and a load keep to their own figures, in both orders} -body {
    list [margin_run [dict create $last {{0.3 0.3 0.3} 0.15} $load {{0.3 0.3 0.3} 0.24}]] \
        [margin_run [dict create $last {{0.3 0.3 0.3} 0.24} $load {{0.3 0.3 0.3} 0.15}]]
} -result {{0 150 60 0} {0 60 150 0}}

test margin-14 {a sink out of saturation reads negative} -body {
    margin_run [dict create $sink {{0.15 0.12 0.18} 0.17}]
} -result {0 400 -50 0}

test margin-15 {a load missing from the run fails the measure} -body {
    margin_run {} [list $load]
} -result {1 none none 1}

foreach folder [glob -nocomplain -directory [file join $root build tests_margin] run*] { file delete -force $folder }
cleanupTests
file delete -force [file join $root build tests_margin]
if {$::tcltest::numTests(Failed)} { exit 1 }
