# Wiring loads of a drawn section for its schematic view
#
#   tclsh section_wiring.tcl loads CELL EXTRACTED SCHEMATIC OUT    capacitor lines from the extraction
#   tclsh section_wiring.tcl insert CELL WIRING SCHEMATIC OUT      the schematic with those lines inside CELL
#
# Every wiring capacitor of the extraction whose nets both exist at the level of the section is kept
# between those nets. One whose other net lies inside a cell (a ladder tap, a CMFB node) is moved to
# vss on the section's side, because the schematic view cannot reach into the cell. Capacitors between
# two inner nets, or between vss and an inner net, are left out, and their total is written in the header.

proc fail {message} {
    puts stderr "section_wiring: $message"
    exit 1
}

proc read_lines {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc write_text {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# the schematic with the wiring lines placed before its .ends
proc insert {wiring schematic out} {
    set loads {}
    foreach line [read_lines $wiring] {
        if {[string trim $line] eq "" || [string match {\**} $line]} {
            lappend loads $line
        } elseif {[regexp {^cwire\d+ \S+ \S+ [0-9.]+(e[-+]?\d+)?f$} $line]} {
            lappend loads $line
        } else {
            fail "unparsed line in $wiring: $line"
        }
    }
    if {![llength [lsearch -all -regexp $loads {^cwire}]]} { fail "no wiring capacitors in $wiring" }

    set text {}
    set inside 0
    set placed 0
    if {![file readable $schematic]} { fail "cannot read $schematic" }
    set handle [open $schematic]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    while {[llength $loads] && [string trim [lindex $loads end]] eq ""} { set loads [lrange $loads 0 end-1] }

    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $::cell} { set inside 1 }
        if {$inside && [lindex $words 0] eq ".ends"} {
            lappend text {*}$loads
            set inside 0
            set placed 1
        }
        lappend text $line
    }
    if {!$placed} { fail "no subcircuit $::cell with its .ends in $schematic" }
    write_text $out [string trimright [join $text \n] \n]
}

if {[llength $argv] != 5 || [lindex $argv 0] ni {loads insert}} {
    fail "usage: section_wiring.tcl loads CELL EXTRACTED SCHEMATIC OUT | insert CELL WIRING SCHEMATIC OUT"
}
set cell [string tolower [lindex $argv 1]]
if {[lindex $argv 0] eq "insert"} {
    insert {*}[lrange $argv 2 end]
    exit 0
}
lassign [lrange $argv 2 end] extracted schematic out

# nets of the section's own level
set level {}
set inside 0
foreach line [read_lines $schematic] {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {![llength $words] || [string match {\**} [lindex $words 0]]} { continue }
    if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $::cell} {
        set inside 1
        foreach net [lrange $words 2 end] { dict set level $net 1 }
        continue
    }
    if {[lindex $words 0] eq ".ends"} { set inside 0 }
    if {!$inside || [string match .* [lindex $words 0]]} { continue }
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} { dict set level $word 1 }
    }
}
if {![dict size $level]} { fail "no subcircuit $cell in $schematic" }

# wiring capacitors of the extraction
set found 0
set pairs {}
set kept 0.0
set moved 0.0
set dropped 0.0
foreach line [read_lines $extracted] {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {![llength $words]} { continue }
    if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $::cell} { set found 1 }
    if {![string match c* [lindex $words 0]]} { continue }
    if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]] || [lindex $words 3] < 0} {
        fail "unparsed capacitor line in $extracted: $line"
    }
    lassign $words name first second farad
    set femto [expr {$farad * 1e15}]
    set first_here [dict exists $level $first]
    set second_here [dict exists $level $second]
    if {!$first_here && $second_here} {
        lassign [list $second $first] first second
        lassign [list 1 0] first_here second_here
    }
    if {!$first_here || $first eq $second || ($first eq "vss" && !$second_here)} {
        set dropped [expr {$dropped + $femto}]
        continue
    }
    if {$second_here} {
        set kept [expr {$kept + $femto}]
    } else {
        set second vss
        set moved [expr {$moved + $femto}]
    }
    set key [lsort [list $first $second]]
    dict set pairs $key [expr {[expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}] + $femto}]
}
if {!$found} { fail "no subcircuit $cell in $extracted" }
if {![dict size $pairs]} { fail "no wiring capacitors of $cell in $extracted" }

# capacitor lines, placed inside the section by make netlist
set text [list \
    "* Wiring of the drawn $cell for its schematic view, generated by scripts/section_wiring.tcl" \
    "* from Magic's extraction of layout/pp_sections.tcl (make wiring). make netlist places these lines" \
    "* inside $cell in build/netlist/${cell}_wired.spice, which the benches include." \
    [format "* between nets of the section %.1f fF, moved to vss from nets inside cells %.1f fF, left out %.1f fF" \
        $kept $moved $dropped]]
set index 0
foreach key [lsort [dict keys $pairs]] {
    lappend text [format "cwire%d %s %s %.4gf" $index {*}$key [dict get $pairs $key]]
    incr index
}
write_text $out [join $text \n]
