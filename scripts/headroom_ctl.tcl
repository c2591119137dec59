#!/usr/bin/env tclsh
# usage: tclsh scripts/headroom_ctl.tcl OUTDIR EXTRACTED_SECTION1 ?SPICE_DIR?
#
# Writes headroom_save.ctl and headroom_measure.ctl for benches/im3.sp: the least Vds - Vdsat
# over the run of the pair and tail devices of every pp_gm instance in the two sections.

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv outdir extracted spice_dir
if {$outdir eq "" || $extracted eq ""} {
    puts stderr "usage: tclsh scripts/headroom_ctl.tcl OUTDIR EXTRACTED_SECTION1 ?SPICE_DIR?"
    exit 1
}
if {$spice_dir eq ""} { set spice_dir [file join $root spice] }

proc read_joined {path} {
    if {[catch {open $path} handle]} {
        puts stderr "headroom_ctl: cannot read $path"
        exit 1
    }
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    return [split $text \n]
}

# pp_gm instances of a section and their unit counts
proc gm_instances {path} {
    set instances {}
    foreach line [read_joined $path] {
        if {[regexp -nocase {^(x\S+)\s.*\spp_gm(\s|$)} $line -> instance]} {
            set units 1
            regexp -nocase {\sunits\s*=\s*(\d+)} $line -> units
            lappend instances [string tolower $instance] $units
        }
    }
    if {![llength $instances]} {
        puts stderr "headroom_ctl: no pp_gm instance in $path"
        exit 1
    }
    return $instances
}

set kit_nfet msky130_fd_pr__nfet_01v8
set probes {}

# section 1 is simulated from its layout: the pair devices are found in the extracted netlist by
# the source nets of their unit (x<instance>_sp, _sn) and the tail devices by the unit's tail net
# (x<instance>_tail) with the gate on vbn, because the bit-0 trim switches touch the tail net too.
# Magic may write drain and source either way round.
set nfets {}
foreach line [read_joined $extracted] {
    if {[regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet_01v8(\s|$)} $line -> name drain gate source]} {
        lappend nfets [string tolower $name] [string tolower $drain] [string tolower $gate] [string tolower $source]
    }
}
foreach {instance units} [gm_instances [file join $spice_dir pp_section1.spice]] {
    set found 0
    set unit_sources [list ${instance}_sp ${instance}_sn]
    set unit_tail ${instance}_tail
    foreach {name drain gate source} $nfets {
        set pair [expr {$drain in $unit_sources || $source in $unit_sources}]
        set tail [expr {($drain eq $unit_tail || $source eq $unit_tail) && [string match *vbn $gate]}]
        if {$pair || $tail} {
            lappend probes "@m.xdut.xcore.xsection1.$name.$kit_nfet"
            incr found
        }
    }
    # two pair devices and two tail devices a unit
    if {$found != 4 * $units} {
        puts stderr "headroom_ctl: $found pair and tail devices of $instance in $extracted, expected [expr {4 * $units}]"
        exit 1
    }
}

# section 2 is simulated from the schematic: pair (xm1, xm2) and common tail (xm3) of pp_gm
foreach {instance units} [gm_instances [file join $spice_dir pp_section2.spice]] {
    foreach device {xm1 xm2 xm3} {
        lappend probes "@m.xdut.xcore.xsection2.$instance.$device.$kit_nfet"
    }
}

file mkdir $outdir
set save [open [file join $outdir headroom_save.ctl] w]
puts $save "* written by scripts/headroom_ctl.tcl"
puts $save ".control"
foreach probe $probes { puts $save "save $probe\[vds\] $probe\[vdsat\]" }
puts $save ".endc"
close $save

# Vds is taken as a magnitude because an extracted device may have drain and source swapped
set measure [open [file join $outdir headroom_measure.ctl] w]
puts $measure "* written by scripts/headroom_ctl.tcl"
puts $measure ".control"
puts $measure "let headroom_least = 10"
puts $measure "let headroom_missing = 0"
foreach probe $probes {
    # A probe missing from the run leaves the let undone, so the 1e9 that it keeps marks it missing.
    puts $measure "let headroom_device = 1e9"
    puts $measure "let headroom_device = vecmin(abs($probe\[vds\]) - $probe\[vdsat\])"
    puts $measure "if headroom_device > 1e8"
    puts $measure "  let headroom_missing = headroom_missing + 1"
    puts $measure "end"
    puts $measure "if headroom_device < headroom_least"
    puts $measure "  let headroom_least = headroom_device"
    puts $measure "end"
}
puts $measure "if headroom_missing > 0"
puts $measure "  echo \"headroom: \$&headroom_missing of [llength $probes] probes are missing from the run\""
puts $measure "  quit 1"
puts $measure "end"
puts $measure "let sat_margin_mv = 1000 * headroom_least"
puts $measure "echo \"sat_margin_mv = \$&sat_margin_mv\""
puts $measure ".endc"
close $measure
puts "headroom_ctl: [llength $probes] devices"
