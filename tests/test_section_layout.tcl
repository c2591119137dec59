# Known answers of scripts/section_layout.tcl: MIM centroids from a typed flat.ext and two small GDS
# files of labels, and node wiring from tests/cases/layout/netlist.spice

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts section_layout.tcl]
set netlist [file join $root tests cases layout netlist.spice]

::tcltest::configure -tmpdir [file join $root build tests_section_layout]
file mkdir [file join $root build tests_section_layout]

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

# GDS records of labels only, which is all that the script reads
proc record {type datatype body} {
    if {[string length $body] % 2} { append body "\0" }
    return [binary format Sucuc [expr {4 + [string length $body]}] $type $datatype]$body
}

proc gds_file {path structure labels} {
    set data [record 0 2 [binary format S 600]]
    append data [record 1 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [record 2 6 lib]
    append data [record 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [record 6 6 $structure]
    foreach label $labels {
        lassign $label name x y
        append data [record 12 0 ""]
        append data [record 13 2 [binary format S 70]]
        append data [record 22 2 [binary format S 5]]
        append data [record 16 3 [binary format II $x $y]]
        append data [record 25 6 $name]
        append data [record 17 0 ""]
    }
    append data [record 7 0 ""]
    append data [record 4 0 ""]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# A 5 x 5 array on a 10 um pitch (2000 units of 0.005 um) centred on (2, 2), dummies where no unit is
# placed. Offsets from the centre: ia 0, ib 10 um, igp 20 um, ign 10 um (y), qa two units averaging
# to 20 um, qb 14.1421 um, qgp 28.2843 um, qgn 22.3607 um.
set nets {n1_i_p n1_i_n n1_q_p n1_q_n vss}
set placed {
    ia {2 2} ib {3 2} igp {4 2} ign {2 1}
    qa {{1 0} {3 0}} qb {{3 3}} qgp {{0 0}} qgn {{3 4}}
}
set terminals {
    ia {n1_i_p n1_i_n} ib {n1_i_n n1_i_p} igp {n1_i_p vss} ign {n1_i_n vss}
    qa {n1_q_p n1_q_n} qb {n1_q_n n1_q_p} qgp {n1_q_p vss} qgn {n1_q_n vss}
}

proc ext_text {placed {order {}}} {
    set cells {}
    dict for {group positions} $placed {
        if {[llength [lindex $positions 0]] == 1} { set positions [list $positions] }
        foreach position $positions { dict set cells $position $group }
    }
    set lines {}
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            if {[dict exists $cells "$i $j"]} {
                lassign [dict get $::terminals [dict get $cells "$i $j"]] top bottom
            } else {
                lassign {vss vss} top bottom
            }
            set top label[lsearch $::nets $top]x
            set bottom label[lsearch $::nets $bottom]x
            set x [expr {$i * 2000 + 500}]
            set y [expr {$j * 2000 - 700}]
            lappend lines "device csubckt sky130_fd_pr__cap_mim_m3_1 $x $y [expr {$x + 1}] [expr {$y + 1}] w=2380 l=2380 \"None\" \"$top\" 4896 0 \"$bottom\" 0 6791520,10784"
        }
    }
    if {$order eq "reversed"} { set lines [lreverse $lines] }
    return "timestamp 1\nversion 8.3\ntech sky130A\nstyle ngspice()\nscale 1000 1 500000\n[join $lines \n]\nnode \"label4x\" 1 0 0 0 m1\n"
}

proc case_files {name ext_text {labels {}} {flat_labels {}}} {
    set folder [file join [::tcltest::temporaryDirectory] $name]
    file mkdir $folder
    write_file [file join $folder flat.ext] $ext_text
    if {$labels eq ""} {
        set index 0
        foreach net $::nets {
            lappend labels [list $net [expr {$index * 400}] -100]
            lappend flat_labels [list label${index}x [expr {$index * 400}] -100]
            incr index
        }
    }
    gds_file [file join $folder layout.gds] pp_section1 $labels
    gds_file [file join $folder flat.gds] flat $flat_labels
    return $folder
}

proc run_case {folder {netlist ""}} {
    if {$netlist eq ""} { set netlist $::netlist }
    set output [exec tclsh $::script pp_section1 n1 [file join $folder flat.ext] \
        [file join $folder flat.gds] [file join $folder layout.gds] $netlist 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

proc run_fails {folder {netlist ""}} {
    if {$netlist eq ""} { set netlist $::netlist }
    return [catch {exec tclsh $::script pp_section1 n1 [file join $folder flat.ext] \
        [file join $folder flat.gds] [file join $folder layout.gds] $netlist 2>@1} message]
}

proc near {a b} { return [expr {abs($a - $b) < 1e-3}] }

set known [run_case [case_files known [ext_text $placed]]]

test centroid-known-1 {a centred group reads 0, one unit a pitch off reads 10 um} {
    list [near [dict get $known centroid_ia_um] 0] [near [dict get $known centroid_ib_um] 10] \
        [near [dict get $known centroid_ign_um] 10]
} {1 1 1}

test centroid-known-2 {two units average, and diagonal offsets} {
    list [dict get $known units_qa] [near [dict get $known centroid_qa_um] 20] \
        [near [dict get $known centroid_qb_um] 14.1421] [near [dict get $known centroid_qgn_um] 22.3607]
} {2 1 1 1}

test centroid-halves {the A and B halves are told apart by which plate is on p} {
    set swapped [dict replace $terminals ia {n1_i_n n1_i_p} ib {n1_i_p n1_i_n}]
    set saved $terminals
    set terminals $swapped
    set figures [run_case [case_files halves [ext_text $placed]]]
    set terminals $saved
    list [near [dict get $figures centroid_ia_um] 10] [near [dict get $figures centroid_ib_um] 0]
} {1 1}

test centroid-worst-both-orders {the worst group is found wherever it lies in the file} {
    set reversed [run_case [case_files reversed [ext_text $placed reversed]]]
    list [near [dict get $known centroid_max_um] 28.2843] [near [dict get $reversed centroid_max_um] 28.2843]
} {1 1}

test wiring-known {each node adds every capacitor that touches it, coupling included} {
    list [dict get $known wiring_n1_i_p_ff] [dict get $known wiring_n1_i_n_ff] \
        [dict get $known wiring_n1_q_p_ff] [dict get $known wiring_n1_q_n_ff] [dict get $known wiring_max_ff]
} {100.00 102.00 101.00 103.00 103.00}

test wiring-ratios-both-orders {p/n in the worse channel and I/Q on the worse side, whichever is larger} {
    set folder [file join [::tcltest::temporaryDirectory] known]
    set text [read_file $netlist]
    set swapped [file join [::tcltest::temporaryDirectory] swapped.spice]
    write_file $swapped [string map {n1_i_p n1_q_n n1_i_n n1_q_p n1_q_p n1_i_n n1_q_n n1_i_p} $text]
    set other [run_case $folder $swapped]
    list [dict get $known wiring_pn_pct] [dict get $known wiring_iq_pct] \
        [dict get $other wiring_pn_pct] [dict get $other wiring_iq_pct]
} {1.980 0.995 1.980 0.995}

test fails-missing-ext {no flat.ext} {
    set folder [case_files missing [ext_text $placed]]
    file delete [file join $folder flat.ext]
    run_fails $folder
} 1

test fails-garbled-mim {a MIM line without its terminals} {
    set text [ext_text $placed]
    regsub {("None") "label\d+x" 4896 0 "label\d+x"} $text {\1 4896} text
    run_fails [case_files garbled $text]
} 1

test fails-no-scale {device positions without a scale} {
    set text [ext_text $placed]
    regsub {scale [^\n]*\n} $text {} text
    run_fails [case_files noscale $text]
} 1

test fails-label-moved {a label of the extraction where the layout has none} {
    set labels {}
    set flat_labels {}
    set index 0
    foreach net $nets {
        lappend labels [list $net [expr {$index * 400}] -100]
        lappend flat_labels [list label${index}x [expr {$index * 400 + 10}] -100]
        incr index
    }
    run_fails [case_files moved [ext_text $placed] $labels $flat_labels]
} 1

test fails-missing-group {a group with no unit} {
    run_fails [case_files nogroup [ext_text [dict remove $placed qgn]]]
} 1

test fails-foreign-net {a unit between two nets that no group joins} {
    set saved $terminals
    set terminals [dict replace $terminals qgn {n1_i_p n1_q_n}]
    set folder [case_files foreign [ext_text $placed]]
    set terminals $saved
    run_fails $folder
} 1

test fails-garbled-capacitor {a capacitor value that is not a number} {
    set garbled [file join [::tcltest::temporaryDirectory] garbled.spice]
    write_file $garbled [string map {60f sixty} [read_file $netlist]]
    run_fails [file join [::tcltest::temporaryDirectory] known] $garbled
} 1

test fails-no-capacitors {a netlist without wiring} {
    set bare [file join [::tcltest::temporaryDirectory] bare.spice]
    write_file $bare ".subckt pp_section1 a b\n.ends\n"
    run_fails [file join [::tcltest::temporaryDirectory] known] $bare
} 1

cleanupTests
