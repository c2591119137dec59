#!/usr/bin/env tclsh
# usage: tclsh scripts/headroom_ctl.tcl OUTDIR
#
# Writes headroom_save.ctl and headroom_measure.ctl for benches/im3.sp: the least Vds - Vdsat
# over the run of the pair and tail devices of every pp_gm instance in the two sections.

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv outdir
if {$outdir eq ""} { puts stderr "usage: tclsh scripts/headroom_ctl.tcl OUTDIR"; exit 1 }

# pair (xm1, xm2) and tails (xm3, xm4) of xschem/pp_gm.sch
set devices {xm1 xm2 xm3 xm4}

set probes {}
foreach {section file} {xsection1 pp_section1.spice xsection2 pp_section2.spice} {
    set handle [open [file join $root spice $file]]
    set text [read $handle]
    close $handle
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^(x\S+)\s.*\spp_gm(\s|$)} $line -> instance]} {
            incr count
            foreach device $devices {
                lappend probes "@m.xdut.xcore.$section.[string tolower $instance].$device.msky130_fd_pr__nfet_01v8"
            }
        }
    }
    if {!$count} { puts stderr "headroom_ctl: no pp_gm instance in spice/$file"; exit 1 }
}

file mkdir $outdir
set save [open [file join $outdir headroom_save.ctl] w]
puts $save "* written by scripts/headroom_ctl.tcl"
puts $save ".control"
foreach probe $probes { puts $save "save $probe\[vds\] $probe\[vdsat\]" }
puts $save ".endc"
close $save

set measure [open [file join $outdir headroom_measure.ctl] w]
puts $measure "* written by scripts/headroom_ctl.tcl"
puts $measure ".control"
puts $measure "let headroom_least = 10"
foreach probe $probes {
    puts $measure "let headroom_device = vecmin($probe\[vds\] - $probe\[vdsat\])"
    puts $measure "if headroom_device < headroom_least"
    puts $measure "  let headroom_least = headroom_device"
    puts $measure "end"
}
puts $measure "let sat_margin_mv = 1000 * headroom_least"
puts $measure "echo \"sat_margin_mv = \$&sat_margin_mv\""
puts $measure ".endc"
close $measure
puts "headroom_ctl: [llength $probes] devices"
