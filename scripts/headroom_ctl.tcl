#!/usr/bin/env tclsh
# usage: tclsh scripts/headroom_ctl.tcl OUTDIR EXTRACTED_SECTION1 EXTRACTED_SECTION2 ?SPICE_DIR?
#
# Writes headroom_save.ctl and headroom_measure.ctl for benches/im3.sp: the least Vds - Vdsat over
# the run of the pair and tail devices of every pp_gm instance in the two sections (sat_margin_mv),
# and of the PMOS loads and the CMFB correction sinks and their cascodes (load_margin_mv).

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv outdir extracted1 extracted2 spice_dir
if {$outdir eq "" || $extracted1 eq "" || $extracted2 eq ""} {
    puts stderr "usage: tclsh scripts/headroom_ctl.tcl OUTDIR EXTRACTED_SECTION1 EXTRACTED_SECTION2 ?SPICE_DIR?"
    exit 1
}
if {$spice_dir eq ""} { set spice_dir [file join $root spice] }

proc fail {message} {
    puts stderr "headroom_ctl: $message"
    exit 1
}

proc read_joined {path} {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    return [split $text \n]
}

# instances of a cell in a section: name, unit count and the nets in order
proc instances {path cell} {
    set found {}
    foreach line [read_joined $path] {
        if {[regexp -nocase "^(x\\S+)\\s.*\\s${cell}(\\s|$)" $line -> instance]} {
            set units 1
            regexp -nocase {\sunits\s*=\s*(\d+)} $line -> units
            set nets [lrange [lsearch -all -inline -not -regexp [split [string tolower $line]] {^$|=}] 1 end-1]
            lappend found [string tolower $instance] $units $nets
        }
    }
    if {![llength $found]} { fail "no $cell instance in $path" }
    return $found
}

set kit_nfet msky130_fd_pr__nfet_01v8
set kit_pfet msky130_fd_pr__pfet_01v8
set pair_probes {}
set load_probes {}

# Both sections are simulated from their layouts. The pair devices are found by the source nets of
# their unit (x<instance>_sp, _sn) and the tail devices by the unit's tail net (x<instance>_tail) with
# the gate on vbn, because the bit-0 trim switches touch the tail net too. Magic may write drain and
# source either way round.
proc section_probes {section extracted schematic} {
    global kit_nfet kit_pfet pair_probes load_probes
    set prefix @m.xdut.xcore.x$section

    # extracted devices: name, drain, gate and source
    set mos {nfet {} pfet {}}
    foreach line [read_joined $extracted] {
        if {[regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__(nfet|pfet)_01v8(\s|$)} $line \
                -> name drain gate source type]} {
            dict lappend mos [string tolower $type] [string tolower $name] [string tolower $drain] \
                [string tolower $gate] [string tolower $source]
        }
    }

    set gm [instances $schematic pp_gm]
    foreach {instance units nets} $gm {
        set found 0
        set unit_sources [list ${instance}_sp ${instance}_sn]
        set unit_tail ${instance}_tail
        foreach {name drain gate source} [dict get $mos nfet] {
            set pair [expr {$drain in $unit_sources || $source in $unit_sources}]
            set tail [expr {($drain eq $unit_tail || $source eq $unit_tail) && [string match *vbn $gate]}]
            if {$pair || $tail} {
                lappend pair_probes "$prefix.$name.$kit_nfet"
                incr found
            }
        }
        # two pair devices and two tail devices a unit
        if {$found != 4 * $units} {
            fail "$found pair and tail devices of $instance in $extracted, expected [expr {4 * $units}]"
        }
    }

    # The loads are the PMOS devices with the gate on vbp between vdd and an output net of a pp_gm
    # instance. Several instances share an output net, so they are counted by net.
    set load_count {}
    foreach {instance units nets} $gm {
        foreach net [lrange $nets 2 3] { dict incr load_count $net $units }
    }
    set loads {}
    foreach {name drain gate source} [dict get $mos pfet] {
        if {$gate ne "vbp"} { continue }
        if {$source eq "vdd"} {
            set net $drain
        } elseif {$drain eq "vdd"} {
            set net $source
        } else {
            continue
        }
        if {[dict exists $load_count $net]} {
            lappend load_probes "$prefix.$name.$kit_pfet"
            dict incr loads $net
        }
    }
    dict for {net count} $load_count {
        set drawn [expr {[dict exists $loads $net] ? [dict get $loads $net] : 0}]
        if {$drawn != $count} { fail "$drawn loads on $net in $extracted, expected $count" }
    }

    # The sinks of a pp_cmfb instance, and their cascodes, are the NMOS devices on its sink nets
    # (x<instance>_sink_p, _sink_n): one cascode and one sink a side and a unit.
    foreach {instance units nets} [instances $schematic pp_cmfb] {
        set found 0
        set sink_nets [list ${instance}_sink_p ${instance}_sink_n]
        foreach {name drain gate source} [dict get $mos nfet] {
            if {$drain in $sink_nets || $source in $sink_nets} {
                lappend load_probes "$prefix.$name.$kit_nfet"
                incr found
            }
        }
        if {$found != 4 * $units} {
            fail "$found sink and cascode devices of $instance in $extracted, expected [expr {4 * $units}]"
        }
    }
}

section_probes section1 $extracted1 [file join $spice_dir pp_section1.spice]
section_probes section2 $extracted2 [file join $spice_dir pp_section2.spice]

file mkdir $outdir
set save [open [file join $outdir headroom_save.ctl] w]
puts $save "* written by scripts/headroom_ctl.tcl"
puts $save ".control"
foreach probe [concat $pair_probes $load_probes] { puts $save "save $probe\[vds\] $probe\[vdsat\]" }
puts $save ".endc"
close $save

# The least margin of a group into headroom_least. A probe missing from the run leaves the second
# let undone, so the 1e9 that it keeps marks it missing.
proc measure_group {handle probes margin} {
    puts $handle "let headroom_least = 10"
    foreach probe $probes {
        puts $handle "let headroom_device = 1e9"
        puts $handle "let headroom_device = vecmin([format $margin $probe $probe])"
        puts $handle "if headroom_device > 1e8"
        puts $handle "  let headroom_missing = headroom_missing + 1"
        puts $handle "end"
        puts $handle "if headroom_device < headroom_least"
        puts $handle "  let headroom_least = headroom_device"
        puts $handle "end"
    }
}

set total [expr {[llength $pair_probes] + [llength $load_probes]}]
set measure [open [file join $outdir headroom_measure.ctl] w]
puts $measure "* written by scripts/headroom_ctl.tcl"
puts $measure ".control"
puts $measure "let headroom_missing = 0"

# Vds is taken as a magnitude because an extracted device may have drain and source swapped
measure_group $measure $pair_probes {abs(%s[vds]) - %s[vdsat]}
puts $measure "let sat_margin_mv = 1000 * headroom_least"

# ngspice gives a PMOS Vds and Vdsat in its own polarity, positive in saturation and Vds negative when
# drain and source are swapped, so both are taken as magnitudes
measure_group $measure $load_probes {abs(%s[vds]) - abs(%s[vdsat])}
puts $measure "let load_margin_mv = 1000 * headroom_least"

puts $measure "if headroom_missing > 0"
puts $measure "  echo \"headroom: \$&headroom_missing of $total probes are missing from the run\""
puts $measure "  quit 1"
puts $measure "end"
puts $measure "echo \"sat_margin_mv = \$&sat_margin_mv\""
puts $measure "echo \"load_margin_mv = \$&load_margin_mv\""
puts $measure ".endc"
close $measure
puts "headroom_ctl: [llength $pair_probes] pair and tail devices, [llength $load_probes] loads and sinks"
