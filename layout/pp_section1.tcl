# pp_section1 layout: gm rows of I and Q, their CMFB amplifiers and test switches, and the
# common-centroid MIM array between the rows. Device sizes come from build/netlist, the
# connections from spice/pp_section1.spice.

set root [file normalize [file join [file dirname [info script]] ..]]
set outdir $root/build/layout
file mkdir $outdir
cd $outdir
snap internal
drc off

proc um {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {def x y {orient ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell $def child 0 0 parent [um $x] [um $y]
    } else {
        getcell $def child 0 0 parent [um $x] [um $y] $orient
    }
}

# wires and vias
# Every via is drawn as its contact area with the metal above and below, sized for the kit's
# enclosure rules; lanes are 0.26 um of metal1 so that lanes 0.44 um apart keep their spacing.
set lane_width 0.26

proc lane {x y1 y2} {
    global lane_width
    set half [expr {$lane_width / 2}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# netlists
# Continuation lines are joined and quoted expressions dropped, then W, L, nf and mult are read
# by name. A mult of 'units' is one device a unit.
proc read_subckts {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set cells {}
    set name ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set ports {}
            set params {}
            foreach word $rest {
                if {[string match *=* $word]} {
                    lassign [split $word =] key value
                    dict set params $key $value
                } else {
                    lappend ports $word
                }
            }
            dict set cells $name ports $ports
            dict set cells $name params $params
            dict set cells $name devices {}
            dict set cells $name instances {}
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set name ""; continue }
        if {$name eq "" || ![regexp -nocase {^x} $line]} continue
        regsub -all {'[^']*'} $line {Q} plain
        set words [regexp -all -inline {\S+} $plain]
        set index [lsearch -glob $words sky130_fd_pr__*]
        if {$index < 0} {
            set nets {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[string match *=* $word]} {
                    lassign [split $word =] key value
                    dict set params $key $value
                } else {
                    lappend nets $word
                }
            }
            set instances [dict get $cells $name instances]
            lappend instances [list [lindex $words 0] [lindex $nets end] [lrange $nets 0 end-1] $params]
            dict set cells $name instances $instances
            continue
        }
        set device [dict create inst [lindex $words 0] model [lindex $words $index] \
            nets [lrange $words 1 [expr {$index - 1}]] w 0 l 0 nf 1 mult 1]
        foreach key {W L nf} field {w l nf} {
            if {[regexp "(?:^|\\s)$key=(\[0-9.eE+-\]+)" $line -> value]} {
                dict set device $field $value
            }
        }
        if {[regexp {\smult=(\d+)} $line -> value]} {
            dict set device mult $value
        } elseif {[regexp {\smult='units'} $line]} {
            dict set device mult units
        }
        set devices [dict get $cells $name devices]
        lappend devices $device
        dict set cells $name devices $devices
    }
    return $cells
}

set cells {}
foreach cell {pp_gm pp_cmfb pp_tgate} {
    set cells [dict merge $cells [read_subckts $root/build/netlist/$cell.spice]]
}
set section [dict get [read_subckts $root/spice/pp_section1.spice] pp_section1]

# device generators
# Each size is generated once in a scratch cell and written out, so that its terminals can be read
# from the .mag (writeall, because loading and saving a generated cell loses its RPM layer in the
# GDS). Every transistor has its own tap ring, tied on its left side to the bulk net.
set generated {}

proc mag_rects {file} {
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set scale 100.0
    set layer ""
    set rects {}
    foreach line $lines {
        if {[regexp {^magscale 1 2} $line]} { set scale 200.0 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer ne "checkpaint" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $layer [expr {$x1 / $scale}] [expr {$y1 / $scale}] \
                [expr {$x2 / $scale}] [expr {$y2 / $scale}]]
        }
    }
    return $rects
}

proc bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r layer a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc generator_params {model w l nf} {
    set params [sky130::${model}_defaults]
    if {[string match *fet* $model]} {
        dict set params w [expr {$w * $nf}]
        dict set params nf $nf
        dict set params l $l
        dict set params botc 0
        dict set params viagl 100
    } elseif {[string match *res_high_po* $model]} {
        dict set params l $l
    } else {
        dict set params w $w
        dict set params l $l
    }
    return $params
}

proc device {model w l {nf 1}} {
    global generated outdir
    set key "$model $w $l $nf"
    if {[dict exists $generated $key]} { return [dict get $generated $key] }
    set parent [cellname list self]
    load scratch_[dict size $generated]
    box 0 0 0 0
    magic::gencell sky130::$model probe {*}[generator_params $model $w $l $nf]
    select cell probe
    set def [instance list celldef]
    select clear
    writeall force $def
    load $parent
    set rects [mag_rects $outdir/$def.mag]
    set metal1 [lsearch -all -inline -regexp $rects {^(metal1|viali) }]
    set geometry [dict create def $def extent [bbox $rects] terminals {}]
    if {[string match *fet* $model]} {
        lassign [bbox [lsearch -all -inline -regexp $rects {^(nmos|pmos) }]] gx1 gy1 gx2 gy2
        set groups {gate {} left {} right {} ring {}}
        foreach r $metal1 {
            lassign $r layer a b c d
            set xc [expr {($a + $c) / 2}]
            set yc [expr {($b + $d) / 2}]
            if {$yc > $gy2 && $xc > $gx1 && $xc < $gx2} {
                dict lappend groups gate $r
            } elseif {$xc < $gx1 - 0.4} {
                dict lappend groups ring $r
            } elseif {$xc < $gx1 && $yc >= $gy1 && $yc <= $gy2} {
                dict lappend groups left $r
            } elseif {$xc > $gx2 && $xc < $gx2 + 0.4 && $yc >= $gy1 && $yc <= $gy2} {
                dict lappend groups right $r
            }
        }
        dict for {name group} $groups {
            if {[llength $group] == 0} { error "$def: no metal1 found for the $name terminal" }
            dict set geometry terminals $name [bbox $group]
        }
    } else {
        set top {}
        set bottom {}
        foreach r $metal1 {
            if {[lindex $r 2] + [lindex $r 4] > 0} { lappend top $r } else { lappend bottom $r }
        }
        dict set geometry terminals top [bbox $top]
        dict set geometry terminals bottom [bbox $bottom]
    }
    dict set generated $key $geometry
    return $geometry
}

# cells as strips of devices
# Devices stand in one line, left to right, with every terminal brought down on its own metal1
# lane to the bottom edge of the cell (y = 0). Gates and the tops of resistors are carried over
# the device in metal2 to a lane on its right. The pins are {x net} pairs for the row's straps.
proc draw_strip {name entries} {
    foreach entry $entries {
        lassign $entry model w l
        device $model $w $l
    }
    load $name
    set x 0.0
    set base 1.0
    set pins {}
    set height 0.0
    foreach entry $entries {
        lassign $entry model w l nets
        set geometry [device $model $w $l]
        lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
        set ox [expr {$x - $ex1}]
        set oy [expr {$base - $ey1}]
        place [dict get $geometry def] $ox $oy
        set right [expr {$ex2 + $ox + 0.5}]
        set jog [expr {$ey2 + $oy + 0.5}]
        set terminals [dict get $geometry terminals]
        if {[string match *fet* $model]} {
            lassign $nets drain gate source bulk
            set down [list left $drain right $source ring $bulk]
            set up [list gate $gate]
        } else {
            lassign $nets top bottom
            set down [list bottom $bottom]
            set up [list top $top]
        }
        foreach {terminal net} $down {
            lassign [dict get $terminals $terminal] a b c d
            set xc [expr {($a + $c) / 2 + $ox}]
            lane $xc 0 [expr {($b + $d) / 2 + $oy}]
            lappend pins [list $xc $net]
        }
        foreach {terminal net} $up {
            lassign [dict get $terminals $terminal] a b c d
            set xc [expr {($a + $c) / 2 + $ox}]
            lane $xc [expr {($b + $d) / 2 + $oy}] $jog
            via1 $xc $jog
            rect metal2 $xc [expr {$jog - 0.2}] $right [expr {$jog + 0.2}]
            via1 $right $jog
            lane $right 0 $jog
            lappend pins [list $right $net]
        }
        set height [expr {max($height, $jog + 0.5)}]
        set x [expr {$right + 1.1}]
    }
    set ::strip($name) [dict create width $x height $height pins $pins]
    return $::strip($name)
}

# the devices of one cell, one entry per drawn device
proc cell_entries {cell units} {
    global cells
    set entries {}
    foreach device [dict get $cells $cell devices] {
        set count [dict get $device mult]
        if {$count eq "units"} { set count $units }
        set model [string map {sky130_fd_pr__ ""} [dict get $device model]]
        set nets [dict get $device nets]
        if {[string match res_* $model]} { set nets [lrange $nets 0 1] }
        for {set i 0} {$i < $count} {incr i} {
            lappend entries [list [dict get $device model] [dict get $device w] \
                [dict get $device l] $nets]
        }
    }
    return $entries
}

# rows
# A row is a line of cells over a bank of horizontal metal2 straps, one a net. Each zone is one
# instance of the section (a pp_gm group, a pp_cmfb, a pp_tgate) and maps the pins of its cells to
# the section's nets; a net of one zone alone reuses the strap heights of other zones.
set strap_pitch 0.8
proc strap_y {index} { return [expr {-1.0 - $index * $::strap_pitch}] }

proc draw_row {name zones shared left} {
    load $name
    set x 0.0
    set placed {}
    set zone_of {}
    set height 0.0
    foreach zone $zones {
        lassign $zone label cell count netmap
        set strip $::strip($cell)
        for {set i 0} {$i < $count} {incr i} {
            place $cell $x 0
            foreach pin [dict get $strip pins] {
                lassign $pin px net
                if {[dict exists $netmap $net]} {
                    set net [dict get $netmap $net]
                } else {
                    set net $label.$net
                }
                lappend placed [list [expr {$x + $px}] $net]
                dict lappend zone_of $net $label
            }
            set x [expr {$x + [dict get $strip width]}]
        }
        set height [expr {max($height, [dict get $strip height])}]
        set x [expr {$x + 1.0}]
    }

    # strap heights: shared nets first, in the given order, then each zone's own nets
    set index 0
    set tracks {}
    foreach net $shared {
        dict set tracks $net $index
        incr index
    }
    dict for {net labels} $zone_of {
        if {![dict exists $tracks $net] && [llength [lsort -unique $labels]] > 1} {
            dict set tracks $net $index
            incr index
        }
    }
    set first_local $index
    set depth $index
    set previous ""
    dict for {net labels} $zone_of {
        if {[dict exists $tracks $net]} continue
        set label [lindex $labels 0]
        if {$label ne $previous} { set index $first_local; set previous $label }
        dict set tracks $net $index
        incr index
        set depth [expr {max($depth, $index)}]
    }

    # straps and the lanes down to them
    set spans {}
    foreach pin $placed {
        lassign $pin px net
        set y [strap_y [dict get $tracks $net]]
        lane $px 0.1 [expr {$y - 0.2}]
        via1 $px $y
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $px)}] [expr {max($b, $px)}]]
        } else {
            dict set spans $net [list $px $px]
        }
    }
    set straps {}
    dict for {net span} $spans {
        lassign $span a b
        if {$net in $shared} { set a $left }
        set y [strap_y [dict get $tracks $net]]
        rect metal2 [expr {$a - 0.4}] [expr {$y - 0.2}] [expr {$b + 0.4}] [expr {$y + 0.2}]
        dict set straps $net [list $y [expr {$a - 0.4}] [expr {$b + 0.4}]]
    }
    set ::row($name) [dict create width $x height $height depth [strap_y $depth] straps $straps]
    return $::row($name)
}
