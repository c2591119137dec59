#!/usr/bin/env tclsh
# usage: tclsh scripts/netlist.tcl CELL OUTDIR
#
# xschem writes a schematic's parameters on its .subckt line only when it is
# netlisted as a child, so each leaf cell is placed once in a throw-away
# parent sheet and its own .subckt block is cut out of the parent's netlist.

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

if {[llength $argv] != 2} { fail "usage: tclsh scripts/netlist.tcl CELL OUTDIR" }
lassign $argv cell outdir
set root [file normalize [file join [file dirname [info script]] ..]]
set xschem_dir [file join $root xschem]
set symbol [file join $xschem_dir $cell.sym]
if {![file exists $symbol]} { fail "no symbol $symbol" }
if {![file exists [file join $xschem_dir $cell.sch]]} { fail "no schematic for $cell" }
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
if {![file exists $rcfile]} { fail "no xschemrc under PDK_ROOT ($rcfile)" }

# pins in symbol order
set pins {}
set handle [open $symbol]
foreach line [split [read $handle] \n] {
    if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} $line -> x1 y1 x2 y2 pin]} {
        lappend pins $pin [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }
}
close $handle
if {![llength $pins]} { fail "$symbol has no pins" }

# parent sheet
set work [file join $outdir .parent_$cell]
file mkdir $work
set parent [file join $work parent_$cell.sch]
set sheet "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
append sheet "C {$cell.sym} 0 0 0 0 {name=x1}\n"
foreach {pin x y} $pins {
    append sheet "C {iopin.sym} $x $y 0 0 {name=p_$pin lab=$pin}\n"
}
set handle [open $parent w]
puts -nonewline $handle $sheet
close $handle

set log [file join $work xschem.log]
set options "set undo_type memory; append XSCHEM_LIBRARY_PATH :$xschem_dir"
if {[catch {exec xschem --rcfile $rcfile -n -s -q -x -l $log --tcl $options \
        -o $work -N parent_$cell.spice $parent 2>@1} output]} {
    # xschem exits 10 on netlist warnings; the check below decides
    puts stderr $output
}
set netlist [file join $work parent_$cell.spice]
if {![file exists $netlist]} { fail "xschem wrote no netlist for $cell (see $log)" }
set handle [open $log]
set messages [read $handle]
close $handle
foreach line [split $messages \n] {
    if {[string match -nocase *error* $line] || [string match -nocase *missing* $line]} {
        fail "$cell: $line"
    }
}

# cut out the cell
set handle [open $netlist]
set text [read $handle]
close $handle
set block {}
set inside 0
foreach line [split $text \n] {
    if {[regexp "^\\.subckt $cell\\s" $line]} { set inside 1 }
    if {$inside} { lappend block $line }
    if {$inside && [regexp {^\.ends} $line]} { break }
}
if {![llength $block] || ![regexp {^\.ends} [lindex $block end]]} {
    fail "no complete .subckt $cell in $netlist"
}
if {[string match *IS\ MISSING* $text]} { fail "$cell: a symbol is missing" }
set handle [open [file join $outdir $cell.spice] w]
puts $handle "* $cell, netlisted from xschem/$cell.sch by scripts/netlist.tcl"
puts $handle [join $block \n]
close $handle
