# Tests of the headroom probe generator

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases headroom]
set out [file join $root build tests headroom]

proc generate {extracted {extracted2 ""}} {
    if {$extracted2 eq ""} { set extracted2 [file join $::cases extracted2.spice] }
    file delete -force $::out
    set status [catch {exec tclsh [file join $::root scripts headroom_ctl.tcl] $::out $extracted $extracted2 \
        $::cases 2>@1} output]
    return [list $status $output]
}

# the probes measured into one figure, in order
proc measured {figure} {
    set handle [open [file join $::out headroom_measure.ctl]]
    set text [read $handle]
    close $handle
    set probes {}
    foreach line [split $text \n] {
        if {[regexp {^let headroom_device = vecmin\(abs\((@m\.\S+?)\[vds\]\)} $line -> probe]} {
            lappend probes $probe
        } elseif {[string match "let $figure = *" $line]} {
            return $probes
        } elseif {[string match "let *_margin_mv = *" $line]} {
            set probes {}
        }
    }
    error "no $figure in headroom_measure.ctl"
}

proc saved {} {
    set handle [open [file join $::out headroom_save.ctl]]
    set text [read $handle]
    close $handle
    return [regexp -all -inline {@m\.\S+?\.msky130_fd_pr__[np]fet_01v8(?=\[vds\])} $text]
}

# the case netlists with one line taken out, in a folder of their own
proc without {file pattern} {
    set folder [file join $::root build tests headroom_cases]
    file delete -force $folder
    file mkdir $folder
    foreach name {extracted.spice extracted2.spice pp_section1.spice pp_section2.spice} {
        set handle [open [file join $::cases $name]]
        set text [read $handle]
        close $handle
        if {$name eq $file} {
            if {[regsub -all $pattern $text {} text] != 1} { error "$pattern is not in $name exactly once" }
        }
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}

proc generate_from {folder} {
    file delete -force $::out
    set status [catch {exec tclsh [file join $::root scripts headroom_ctl.tcl] $::out \
        [file join $folder extracted.spice] [file join $folder extracted2.spice] $folder 2>@1} output]
    return [list $status $output]
}

test headroom-1 {every pair and common tail device of both sections, either way round, no trim switch on the tail net} -body {
    lassign [generate [file join $cases extracted.spice]] status output
    set probes [measured sat_margin_mv]
    list $status [llength $probes] \
        [llength [lsearch -all $probes @m.xdut.xcore.xsection1.*]] \
        [lsearch -exact $probes @m.xdut.xcore.xsection1.x5.msky130_fd_pr__nfet_01v8] \
        [lsearch -exact $probes @m.xdut.xcore.xsection1.x12.msky130_fd_pr__nfet_01v8] \
        [lsearch -exact $probes @m.xdut.xcore.xsection1.x8.msky130_fd_pr__nfet_01v8] \
        [lsearch -exact $probes @m.xdut.xcore.xsection1.x15.msky130_fd_pr__nfet_01v8] \
        [lsearch -exact $probes @m.xdut.xcore.xsection2.x3.msky130_fd_pr__nfet_01v8] \
        [lsearch -exact $probes @m.xdut.xcore.xsection2.x4.msky130_fd_pr__nfet_01v8]
} -result {0 16 12 5 11 -1 -1 15 -1}

test headroom-2 {the measure takes the magnitude of Vds, so a swapped device is not read negative, and of a load's Vdsat} -body {
    generate [file join $cases extracted.spice]
    set handle [open [file join $out headroom_measure.ctl]]
    set text [read $handle]
    close $handle
    list [regexp -all {vecmin\(abs\(@m\.\S+\[vds\]\) - @m\.\S+\[vdsat\]\)} $text] \
        [string match {*sat_margin_mv = 1000 \* headroom_least*} $text] \
        [regexp -all {vecmin\(abs\(@m\.\S+\[vds\]\) - abs\(@m\.\S+\[vdsat\]\)\)} $text] \
        [string match {*load_margin_mv = 1000 \* headroom_least*} $text]
} -result {16 1 20 1}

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

test headroom-5 {the loads on the output nets either way round and the sinks and cascodes of both sections, no bias copy, switch or diode} -body {
    lassign [generate [file join $cases extracted.spice]] status output
    set probes [measured load_margin_mv]
    set names {}
    foreach probe $probes {
        regexp {^@m\.xdut\.xcore\.xsection(\d)\.(\S+)\.msky130_fd_pr__([np])fet_01v8$} $probe -> section name type
        lappend names $section.$name.$type
    }
    list $status [llength [saved]] $names
} -result {0 36 {1.x13.p 1.x16.p 1.x17.p 1.x18.p 1.x19.p 1.x20.p 1.x24.n 1.x25.n 1.x26.n 1.x27.n 1.x28.n 1.x29.n 1.x30.n 1.x31.n 2.x5.p 2.x6.p 2.x7.n 2.x8.n 2.x9.n 2.x10.n}}

test headroom-6 {a load missing from the extraction fails} -body {
    lassign [generate_from [without extracted.spice {X19 [^\n]*\n\+[^\n]*\n}]] status output
    list $status [string match "*2 loads on b_n in *expected 3*" $output]
} -result {1 1}

test headroom-7 {a sink missing from the extraction fails} -body {
    lassign [generate_from [without extracted.spice {X30 [^\n]*\n}]] status output
    list $status [string match "*7 sink and cascode devices of xcm in *expected 8*" $output]
} -result {1 1}

test headroom-9 {a sink of section 2 missing from its extraction fails} -body {
    lassign [generate_from [without extracted2.spice {X10 [^\n]*\n}]] status output
    list $status [string match "*3 sink and cascode devices of xcd in *extracted2.spice, expected 4*" $output]
} -result {1 1}

test headroom-8 {a section 2 without its CMFB fails} -body {
    lassign [generate_from [without pp_section2.spice {xcd [^\n]*\n}]] status output
    list $status [string match "*no pp_cmfb instance in *pp_section2.spice*" $output]
} -result {1 1}

cleanupTests
if {$::tcltest::numTests(Failed)} { exit 1 }
