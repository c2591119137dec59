# scripts/section_wiring.tcl on a small section with a known split of kept, moved and left-out wiring

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases wiring]
set script [file join $root scripts section_wiring.tcl]
set scratch [file join $root build tests_wiring]
file mkdir $scratch

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the whole file, with its last newline
proc read_file {path} {
    return "[viewFile $path]\n"
}

proc wiring {mode first second {cell pp_section1}} {
    set out [file join $::scratch out.spice]
    file delete $out
    set status [catch {exec tclsh $::script $mode $cell $first $second $out 2>@1} message]
    if {$status} { return [list failed $message] }
    return [read_file $out]
}

proc loads_of {text} {
    lmap line [split [string trim $text] \n] {
        if {![string match cwire* $line]} continue
        set line
    }
}

# a-b twice (1 + 0.5 fF) and a-vss kept, b to the inner tap moved to vss, vdd-vss on a continuation
# line kept, inner-inner and vss-inner left out
test wiring-1 {kept, moved and left-out capacitors of a known extraction} -body {
    set text [wiring loads [file join $cases extracted.spice] [file join $cases pp_section1.spice]]
    list [regexp -inline {section [0-9.]+ fF, moved[^0-9]+[0-9.]+ fF, left out [0-9.]+ fF} $text] [loads_of $text]
} -result {{{section 35.5 fF, moved to vss from nets inside cells 4.0 fF, left out 24.0 fF}} {{cwire0 a b 1.5f} {cwire1 a vss 2f} {cwire2 b vss 4f} {cwire3 vdd vss 32f}}}

test wiring-2 {the loads go inside pp_section1, before its .ends} -body {
    write_file [file join $scratch loads.spice] [wiring loads [file join $cases extracted.spice] \
        [file join $cases pp_section1.spice]]
    set text [wiring insert [file join $scratch loads.spice] [file join $cases pp_section1.spice]]
    regexp {xg a b\n\+ vdd vss pp_gm units=2\n\*[^\n]*\n.*cwire3 vdd vss 32f\n\.ends pp_section1$} [string trim $text]
} -result 1

test wiring-3 {a missing extraction fails} -body {
    lindex [wiring loads [file join $cases nosuch.spice] [file join $cases pp_section1.spice]] 0
} -result failed

test wiring-4 {a capacitor line without a value fails} -body {
    write_file [file join $scratch garbled.spice] ".subckt pp_section1 a b vdd vss\nC0 a b\n.ends\n"
    set result [wiring loads [file join $scratch garbled.spice] [file join $cases pp_section1.spice]]
    list [lindex $result 0] [string match "*unparsed capacitor line*" [lindex $result 1]]
} -result {failed 1}

test wiring-5 {a negative or non-numeric capacitance fails} -body {
    set results {}
    foreach value {-1e-15 1fF} {
        write_file [file join $scratch garbled.spice] ".subckt pp_section1 a b vdd vss\nC0 a b $value\n.ends\n"
        lappend results [lindex [wiring loads [file join $scratch garbled.spice] [file join $cases pp_section1.spice]] 0]
    }
    set results
} -result {failed failed}

test wiring-6 {an extraction of another cell fails} -body {
    write_file [file join $scratch other.spice] ".subckt pp_section2 a b vdd vss\nC0 a b 1e-15\n.ends\n"
    lindex [wiring loads [file join $scratch other.spice] [file join $cases pp_section1.spice]] 0
} -result failed

test wiring-7 {an extraction with no wiring capacitors fails} -body {
    write_file [file join $scratch bare.spice] ".subckt pp_section1 a b vdd vss\nX0 a b vss vss nfet w=1 l=1\n.ends\n"
    lindex [wiring loads [file join $scratch bare.spice] [file join $cases pp_section1.spice]] 0
} -result failed

test wiring-8 {insert refuses an unparsed line and a schematic without pp_section1} -body {
    write_file [file join $scratch loads.spice] "* loads\ncwire0 a b 1.5f\nrwire0 a b 10\n"
    set first [lindex [wiring insert [file join $scratch loads.spice] [file join $cases pp_section1.spice]] 0]
    write_file [file join $scratch loads.spice] "* loads\ncwire0 a b 1.5f\n"
    write_file [file join $scratch other.spice] ".subckt pp_section2 a b vdd vss\n.ends\n"
    list $first [lindex [wiring insert [file join $scratch loads.spice] [file join $scratch other.spice]] 0]
} -result {failed failed}

foreach cell {pp_section1 pp_section2} {
    test wiring-9-$cell "the committed loads of $cell are what the generator gives from the present extraction" -body {
        set extracted [file join $root build extracted $cell.spice]
        if {![file exists $extracted]} { error "no $extracted: run make core first" }
        expr {[wiring loads $extracted [file join $root spice $cell.spice] $cell] eq \
            [read_file [file join $root spice ${cell}_wiring.spice]]}
    } -result 1

    test wiring-10-$cell "the decks' $cell carries every committed load" -body {
        set wired [read_file [file join $root build netlist ${cell}_wired.spice]]
        set committed [loads_of [read_file [file join $root spice ${cell}_wiring.spice]]]
        list [expr {[llength $committed] > 50}] [expr {[loads_of $wired] eq $committed}]
    } -result {1 1}
}

cleanupTests
if {$::tcltest::numTests(Failed)} { exit 1 }
