# pp_section1 layout: gm rows of I and Q, their CMFB amplifiers and test switches, and the
# common-centroid MIM array between the rows. Device sizes come from build/netlist, the
# connections from spice/pp_section1.spice.

set root [file normalize [file join [file dirname [info script]] ..]]
set outdir $root/build/layout
file mkdir $outdir
cd $outdir
file delete {*}[glob -nocomplain *.mag *.ext]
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
    label $name c $layer
}

# netlists
# Continuation lines are joined and quoted expressions dropped, then W, L, nf and mult are read
# by name. A mult of 'units' is one device a unit, '2*units' two; a W or L may be an expression of units.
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
            if {[regexp "\\s$key=(?:'(\[^'\]*)'|(\[0-9.eE+-\]+))" $line -> quoted value]} {
                dict set device $field [expr {$quoted ne "" ? $quoted : $value}]
            }
        }
        if {[regexp {\smult=(\d+)} $line -> value]} {
            dict set device mult $value
        } elseif {[regexp {\smult='((?:\d+\*)?units)'} $line -> value]} {
            dict set device mult $value
        }
        set devices [dict get $cells $name devices]
        lappend devices $device
        dict set cells $name devices $devices
    }
    return $cells
}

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
        dict set params w $w
        dict set params nf $nf
        dict set params l $l
        dict set params botc 0
        dict set params viagl 100
    } elseif {[string match *res_high_po* $model]} {
        dict set params l $l
        dict set params guard 0
    } else {
        # Magic counts metal4 over metal3 inside a MIM as wiring, though capm shields it, so the
        # top contact covers a tenth of the plate only.
        dict set params w $w
        dict set params l $l
        dict set params ccov 10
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
        # source and drain strips from left to right, the gate pads above them, the ring on the left
        lassign [bbox [lsearch -all -inline -regexp $rects {^(nmos|pmos) }]] gx1 gy1 gx2 gy2
        set gate {}
        set ring {}
        set strips {}
        foreach r $metal1 {
            lassign $r layer a b c d
            set xc [expr {($a + $c) / 2}]
            set yc [expr {($b + $d) / 2}]
            if {$xc < $gx1 - 0.4} {
                lappend ring $r
            } elseif {$yc > $gy2 && $xc > $gx1 && $xc < $gx2} {
                lappend gate $r
            } elseif {$yc >= $gy1 && $yc <= $gy2} {
                lappend strips $r
            }
        }
        set groups {}
        set reach -1e9
        foreach r [lsort -real -index 1 $strips] {
            if {[lindex $r 1] > $reach + 0.01} { lappend groups {} }
            lset groups end [concat [lindex $groups end] [list $r]]
            set reach [expr {max($reach, [lindex $r 3])}]
        }
        if {[llength $groups] != $nf + 1 || $gate eq {} || $ring eq {}} {
            error "$def: [llength $groups] source and drain strips for $nf fingers"
        }
        dict set geometry terminals gate [bbox $gate]
        dict set geometry terminals ring [bbox $ring]
        dict set geometry terminals strips [lmap group $groups { bbox $group }]
    } elseif {[string match *cap_mim* $model]} {
        lassign [bbox [lsearch -all -inline -regexp $rects {^(mimcap|mimcapcontact) }]] cx1 cy1 cx2 cy2
        set top {}
        set bottom {}
        foreach r [lsearch -all -inline -regexp $rects {^(metal4|via3|mimcapcontact) }] {
            if {([lindex $r 1] + [lindex $r 3]) / 2 > $cx2} { lappend bottom $r } else { lappend top $r }
        }
        dict set geometry terminals top [bbox $top]
        dict set geometry terminals bottom [bbox $bottom]
        dict set geometry terminals plate [bbox [lsearch -all -inline -regexp $rects {^(metal3|via3) }]]
        dict set geometry terminals capm [list $cx1 $cy1 $cx2 $cy2]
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
# An entry is {model w l nf nets}: nets are {strips gate bulk} for a transistor, with one net for
# each source and drain strip from the left, and {top bottom} for a resistor.
proc draw_strip {name entries} {
    foreach entry $entries {
        lassign $entry model w l nf
        device $model $w $l $nf
    }
    load $name
    set x 0.0
    set base 1.0
    set pins {}
    set height 0.0
    foreach entry $entries {
        lassign $entry model w l nf nets
        set geometry [device $model $w $l $nf]
        lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
        set ox [expr {$x - $ex1}]
        set oy [expr {$base - $ey1}]
        place [dict get $geometry def] $ox $oy
        set right [expr {$ex2 + $ox + 0.5}]
        set jog [expr {$ey2 + $oy + 0.5}]
        set terminals [dict get $geometry terminals]
        if {[string match *fet* $model]} {
            lassign $nets strips gate bulk
            set down [list [dict get $terminals ring] $bulk]
            foreach box [dict get $terminals strips] net $strips { lappend down $box $net }
            set gate_box [dict get $terminals gate]
            lassign $gate_box a b c d
            rect metal1 [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c + $ox}] [expr {$d + $oy}]
            set up [list $gate_box $gate]
        } else {
            lassign $nets top bottom
            set down [list [dict get $terminals bottom] $bottom]
            set up [list [dict get $terminals top] $top]
        }
        foreach {box net} $down {
            lassign $box a b c d
            set xc [expr {($a + $c) / 2 + $ox}]
            lane $xc 0 [expr {($b + $d) / 2 + $oy}]
            lappend pins [list $xc $net]
        }
        foreach {box net} $up {
            lassign $box a b c d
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

# the devices of one cell as drawn
# Copies of a transistor and neighbours of equal size, gate and bulk that share a source or drain
# become the fingers of one device (the two loads of pp_gm, its two tail units, the CMFB sinks).
proc cell_entries {cell units} {
    global cells
    set entries {}
    foreach device [dict get $cells $cell devices] {
        set count [dict get $device mult]
        if {[string match *units $count]} { set count [expr [string map [list units $units] $count]] }
        foreach field {w l} {
            set size [expr [string map [list units $units] [dict get $device $field]]]
            dict set device $field [format %.3f $size]
        }
        set model [dict get $device model]
        lassign [dict get $device nets] drain gate source bulk
        for {set i 0} {$i < $count} {incr i} {
            if {![string match *fet* $model]} {
                lappend entries [list $model [dict get $device w] [dict get $device l] 1 \
                    [list $drain $gate]]
                continue
            }
            set size [list $model [dict get $device w] [dict get $device l]]
            if {[llength $entries] > 0} {
                lassign [lindex $entries end] last_model last_w last_l last_nf last_nets
                lassign $last_nets strips last_gate last_bulk
                if {[list $last_model $last_w $last_l] eq $size && $last_gate eq $gate \
                        && $last_bulk eq $bulk} {
                    if {$last_nf == 1 && [lindex $strips 0] in [list $drain $source]} {
                        set strips [lreverse $strips]
                    }
                    set end [lindex $strips end]
                    if {$end eq $source || $end eq $drain} {
                        lappend strips [expr {$end eq $source ? $drain : $source}]
                        lset entries end [list {*}$size [expr {$last_nf + 1}] \
                            [list $strips $gate $bulk]]
                        continue
                    }
                }
            }
            lappend entries [list {*}$size 1 [list [list $drain $source] $gate $bulk]]
        }
    }
    return $entries
}

# rows
# A row is a line of cells over a bank of horizontal metal2 straps, one a net. Each zone is one
# instance of the section (a pp_gm group, a pp_cmfb, a pp_tgate) and maps the pins of its cells to
# the section's nets; a net of one zone alone reuses the strap heights of other zones. The shared
# nets stand above the zones' own straps, the node nets first: their lanes are the shortest, and
# they keep 2 um from their neighbours.
proc strap_style {net} {
    if {$net in {vdd vss}} { return {2.0 0.4} }
    if {[string match n1_* $net]} { return {0.4 2.0} }
    return {0.4 0.4}
}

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

    # strap order: shared nets, the nets of more than one zone, then each zone's own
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

    # strap heights
    set style {}
    dict for {net index} $tracks {
        lassign [strap_style $net] width gap
        if {[dict exists $style $index]} {
            lassign [dict get $style $index] other_width other_gap
            set width [expr {max($width, $other_width)}]
            set gap [expr {max($gap, $other_gap)}]
        }
        dict set style $index [list $width $gap]
    }
    set edge -0.6
    set ys {}
    for {set index 0} {$index < $depth} {incr index} {
        lassign [dict get $style $index] width gap
        lappend ys [expr {$edge - $gap - $width / 2}]
        set edge [expr {$edge - $gap - $width}]
    }
    set bottom [expr {$edge - 2.0}]

    # lanes down to the straps, then the straps
    set spans {}
    foreach pin $placed {
        lassign $pin px net
        set y [lindex $ys [dict get $tracks $net]]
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
    foreach net $shared {
        if {![dict exists $spans $net]} { dict set spans $net [list $left $left] }
    }
    dict for {net span} $spans {
        lassign $span a b
        if {$net in $shared} { set a $left }
        set y [lindex $ys [dict get $tracks $net]]
        set half [expr {[lindex [strap_style $net] 0] / 2}]
        rect metal2 [expr {$a - 0.4}] [expr {$y - $half}] [expr {$b + 0.4}] [expr {$y + $half}]
        dict set straps $net [list $y [expr {$a - 0.4}] [expr {$b + 0.4}]]
    }
    set ::row($name) [dict create width $x height $height depth $bottom straps $straps]
    return $::row($name)
}

# node capacitors
# Units of 1I and 1Q stand in columns, I Q I Q ... Q I Q I, so that each channel is symmetric
# about the centre. Inside a channel every unit has a partner at the point mirrored through the centre:
# A (top p, bottom n) and B (top n, bottom p) pairs are alike, a grounded pair is one p and one n,
# and slots left over are dummy pairs. A ring of dummies surrounds the array; dummies are shorted
# plates. Each column has its top-plate lines in the channel to its left (p on metal4, reached
# directly, and n on metal4 2.4 um further, reached over p in metal5) and its bottom-plate lines in
# the channel to its right (p on metal3, reached directly, then vss and n, reached under it in
# metal2, so that vss stands between p and n). The lines of I columns leave the array at its top and
# those of Q columns at its bottom, on metal3.
proc mim_counts {} {
    global section
    set counts {}
    foreach instance [dict get $section devices] {
        set model [dict get $instance model]
        if {![string match *cap_mim* $model]} continue
        lassign [dict get $instance nets] top bottom
        set channel [expr {[string match *_i_* $top] ? "i" : "q"}]
        set kind [expr {$bottom eq "vss" ? "g" : ([string match *_p $top] ? "a" : "b")}]
        dict incr counts $channel.$kind [dict get $instance mult]
        dict set counts size [list [dict get $instance w] [dict get $instance l]]
    }
    return $counts
}

# bottom plate of a unit to its line in the channel on its right: slot 0 (p) directly on metal3,
# slots 1 (vss) and 2 (n) under the nearer lines in metal2
proc bottom_plate {right_edge yc slot} {
    set line [expr {$right_edge + 1.9 + 1.2 * $slot}]
    if {$slot == 0} {
        rect metal3 [expr {$right_edge - 0.6}] [expr {$yc - 0.3}] [expr {$line + 0.3}] [expr {$yc + 0.3}]
    } else {
        set via [expr {$right_edge + 0.6}]
        rect metal3 [expr {$right_edge - 0.6}] [expr {$yc - 0.3}] $via [expr {$yc + 0.3}]
        via2 $via $yc
        via2 $line $yc
        rect metal2 $via [expr {$yc - 0.2}] $line [expr {$yc + 0.2}]
    }
    return $line
}

proc draw_mim_array {name columns rows} {
    set counts [mim_counts]
    lassign [dict get $counts size] w l
    set unit [device sky130_fd_pr__cap_mim_m3_1 $w $l]
    set terminals [dict get $unit terminals]
    lassign [dict get $terminals plate] px1 py1 px2 py2
    lassign [dict get $terminals top] tx1 ty1 tx2 ty2
    lassign [dict get $terminals bottom] bx1 by1 bx2 by2
    lassign [dict get $terminals capm] cx1 cy1 cx2 cy2
    set channel 14.0
    set pitch_x [expr {$px2 - $px1 + $channel}]
    set pitch_y [expr {$py2 - $py1 + 1.2}]
    set ncols [llength $columns]

    # slots of each channel, paired through the centre
    set kinds {}
    foreach chan {i q} {
        set pairs {}
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $ncols} {incr c} {
                if {[lindex $columns $c] ne $chan} continue
                set mr [expr {$rows - 1 - $r}]
                set mc [expr {$ncols - 1 - $c}]
                if {$r * $ncols + $c < $mr * $ncols + $mc} { lappend pairs [list $r $c $mr $mc] }
            }
        }
        # an odd floating half leaves one A and one B unit, which then form a pair of their own
        set odd_a [expr {[dict get $counts $chan.a] % 2}]
        if {$odd_a != [dict get $counts $chan.b] % 2} { error "mim array: unequal floating halves" }
        set left [dict create a [expr {[dict get $counts $chan.a] / 2}] \
            b [expr {[dict get $counts $chan.b] / 2}] g [expr {[dict get $counts $chan.g] / 2}] ab $odd_a]
        set total [expr {[dict get $left a] + [dict get $left b] + [dict get $left g] + $odd_a}]
        if {$total > [llength $pairs]} { error "mim array: $total pairs do not fit in [llength $pairs]" }
        set flip 0
        set index 0
        foreach pair $pairs {
            lassign $pair r c mr mc
            # the kind furthest behind its share of the slots so far
            set best d
            set lag -1e9
            foreach kind {a b g ab} {
                set pairs_of_kind [expr {$kind eq "ab" ? $odd_a : [dict get $counts $chan.$kind] / 2}]
                set share [expr {double($pairs_of_kind) / [llength $pairs]}]
                set used [expr {$pairs_of_kind - [dict get $left $kind]}]
                set behind [expr {$share * ($index + 1) - $used}]
                if {[dict get $left $kind] > 0 && $behind > $lag} { set best $kind; set lag $behind }
            }
            incr index
            if {$best ne "d"} { dict incr left $best -1 }
            if {$best eq "g"} {
                set first [expr {$flip ? "gn" : "gp"}]
                set second [expr {$flip ? "gp" : "gn"}]
                set flip [expr {!$flip}]
            } elseif {$best eq "ab"} {
                set first a
                set second b
            } else {
                set first $best
                set second $best
            }
            dict set kinds $r,$c [list $chan $first]
            dict set kinds $mr,$mc [list $chan $second]
        }
    }

    load $name
    set exits {}
    set lines {}
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $ncols} {incr c} {
            set x0 [expr {$c * $pitch_x - $px1}]
            set y0 [expr {$r * $pitch_y - $py1}]
            place [dict get $unit def] $x0 $y0
            set yc [expr {$y0 + ($ty1 + $ty2) / 2}]
            # dummies: plates shorted and on vss, because a floating plate leaves the operating
            # point without a DC path
            if {![dict exists $kinds $r,$c] || [lindex [dict get $kinds $r,$c] 1] eq "d"} {
                rect metal4 [expr {$x0 + $tx2 - 0.3}] [expr {$y0 + $by1}] \
                    [expr {$x0 + $bx1 + 0.05}] [expr {$y0 + $by2}]
                set chan [lindex $columns [expr {min(max($c, 0), $ncols - 1)}]]
                set line [bottom_plate [expr {$x0 + $px2}] $yc 1]
                dict lappend lines [list $line metal3 vss $chan] $yc
                continue
            }
            lassign [dict get $kinds $r,$c] chan kind
            set p n1_${chan}_p
            set n n1_${chan}_n
            switch $kind {
                a  { set top $p; set bottom $n }
                b  { set top $n; set bottom $p }
                gp { set top $p; set bottom vss }
                gn { set top $n; set bottom vss }
            }
            set left_edge [expr {$x0 + $px1}]
            set right_edge [expr {$x0 + $px2}]

            # top plate to the lines on the left
            set near [expr {$left_edge - 3.2}]
            set far [expr {$left_edge - 7.2}]
            if {$top eq $p} {
                rect metal4 $near [expr {$yc - 0.3}] [expr {$x0 + $tx1 + 1.0}] [expr {$yc + 0.3}]
                dict lappend lines [list $near metal4 $p $chan] $yc
            } else {
                set via [expr {$left_edge - 0.9}]
                rect metal4 $via [expr {$yc - 0.3}] [expr {$x0 + $tx1 + 1.0}] [expr {$yc + 0.3}]
                via4 $via $yc
                via4 $far $yc
                rect metal5 $far [expr {$yc - 0.8}] $via [expr {$yc + 0.8}]
                dict lappend lines [list $far metal4 $n $chan] $yc
            }

            # bottom plate to the lines on the right
            set line [bottom_plate $right_edge $yc [lsearch -exact [list $p vss $n] $bottom]]
            dict lappend lines [list $line metal3 $bottom $chan] $yc
        }
    }

    # lines, from their last unit to the edge of the array, then one via down to metal3
    set array_top [expr {($rows + 1) * $pitch_y}]
    set array_bottom [expr {-$pitch_y}]
    dict for {key ys} $lines {
        lassign $key x layer net chan
        set half [expr {$layer eq "metal4" ? 0.8 : 0.3}]
        if {$chan eq "i"} {
            set from [expr {[tcl::mathfunc::min {*}$ys] - 0.8}]
            set to $array_top
        } else {
            set from [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
            set to $array_bottom
        }
        rect $layer [expr {$x - $half}] $from [expr {$x + $half}] $to
        if {$layer eq "metal4"} { via3 $x [expr {$to - ($chan eq "i" ? 0.5 : -0.5)}] }
        rect metal3 [expr {$x - 0.3}] [expr {min($to, $to - ($chan eq "i" ? 1.0 : -1.0))}] \
            [expr {$x + 0.3}] [expr {max($to, $to - ($chan eq "i" ? 1.0 : -1.0))}]
        lappend exits [list $x $to $net $chan]
    }
    set ::mim [dict create exits $exits left [expr {-$pitch_x - 1}] \
        right [expr {($ncols + 1) * $pitch_x}] top $array_top bottom $array_bottom]
    return $::mim
}

# a strap of row I or row Q in the coordinates of pp_section1
proc strap_at {chan net} {
    global row row_i_y row_q_y
    lassign [dict get $row(row_$chan) straps $net] y x1 x2
    if {$chan eq "i"} { return [list [expr {$row_i_y + $y}] $x1 $x2] }
    return [list [expr {$row_q_y - $y}] $x1 $x2]
}

# pp_section1 itself
# Magic returns 0 after an error in its script, so every failure leaves through exit 1.
if {[catch {
    set cells {}
    foreach cell {pp_gm pp_cmfb pp_tgate} {
        set cells [dict merge $cells [read_subckts $root/build/netlist/$cell.spice]]
    }
    set section [dict get [read_subckts $root/spice/pp_section1.spice] pp_section1]

    set gm [dict create]
    set cmfb_units 1
    foreach instance [dict get $section instances] {
        lassign $instance inst cell nets params
        dict set gm $inst [dict create cell $cell nets $nets params $params]
        if {$cell eq "pp_cmfb"} { set cmfb_units [dict get $params units] }
    }

    # every device is generated before any is placed
    set cell_lists [dict create pp_gm_unit [cell_entries pp_gm 1] pp_tgate [cell_entries pp_tgate 1] \
        pp_cmfb_$cmfb_units [cell_entries pp_cmfb $cmfb_units]]
    dict for {name entries} $cell_lists {
        foreach entry $entries {
            lassign $entry model w l nf
            device $model $w $l $nf
        }
    }
    set counts [mim_counts]
    device sky130_fd_pr__cap_mim_m3_1 {*}[dict get $counts size]
    dict for {name entries} $cell_lists {
        draw_strip $name $entries
        puts [format "%s: %d devices, %.1f um x %.1f um" $name [llength $entries] \
            [dict get $strip($name) width] [dict get $strip($name) height]]
    }

    # rows, I above the capacitors and Q below them, mirrored
    set row_order {
        i {xshunt_x_qp xseries_x_qp xshunt_x_qn xseries_x_qn xgx_i xgdamp_i xgback_i xgin_i
           xseries_in_ip xshunt_in_ip xseries_in_in xshunt_in_in xcmfb_i}
        q {xshunt_x_ip xseries_x_ip xshunt_x_in xseries_x_in xgx_q xgdamp_q xgback_q xgin_q
           xseries_in_qp xshunt_in_qp xseries_in_qn xshunt_in_qn xcmfb_q}
    }
    set top_nets {vbp vbn trim0 trim1 trim2 trim3 inputs_short xcouple_off vcm vdd vss}
    set node_nets {n1_i_p n1_i_n n1_q_p n1_q_n}
    set trunk_nets [concat $top_nets $node_nets]
    set trunk_pitch 1.2
    set left [expr {-2.0 - [llength $trunk_nets] * $trunk_pitch}]

    foreach {chan order} $row_order {
        set zones {}
        foreach inst $order {
            set cell [dict get $gm $inst cell]
            set ports [dict get $cells $cell ports]
            set netmap {}
            foreach port $ports net [dict get $gm $inst nets] { dict set netmap $port $net }
            switch $cell {
                pp_gm   { lappend zones [list $inst pp_gm_unit [dict get $gm $inst params units] $netmap] }
                pp_cmfb { lappend zones [list $inst pp_cmfb_$cmfb_units 1 $netmap] }
                default { lappend zones [list $inst $cell 1 $netmap] }
            }
        }
        set other [expr {$chan eq "i" ? "q" : "i"}]
        set own_first [list n1_${chan}_p n1_${chan}_n n1_${other}_p n1_${other}_n]
        draw_row row_$chan $zones [concat $own_first $top_nets] $left
    }

    # capacitor columns I Q I Q ... mirrored about the centre, few rows so that the rows stay close
    set half_columns 10
    set columns {}
    for {set c 0} {$c < $half_columns} {incr c} { lappend columns [expr {$c % 2 ? "q" : "i"}] }
    set columns [concat $columns [lreverse $columns]]
    set units [expr {[dict get $counts i.a] + [dict get $counts i.b] + [dict get $counts i.g]}]
    set rows [expr {int(ceil(double($units) / $half_columns))}]
    draw_mim_array mim_array $columns $rows

    load pp_section1
    set gap 4.0
    set array_x [expr {2.0 - [dict get $mim left]}]
    set row_i_y [expr {[dict get $mim top] + $gap - [dict get $row(row_i) depth]}]
    set row_q_y [expr {[dict get $mim bottom] - $gap + [dict get $row(row_q) depth]}]
    place row_i 0 $row_i_y
    place mim_array $array_x 0
    place row_q 0 $row_q_y v

    # capacitor lines up to row I and down to row Q
    foreach exit [dict get $mim exits] {
        lassign $exit x y net chan
        set x [expr {$x + $array_x}]
        set target [lindex [strap_at $chan $net] 0]
        rect metal3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $target
        via2 $x $target
    }

    # trunks joining the rows, on metal3 left of everything
    set index 0
    foreach net $trunk_nets {
        set x [expr {-2.0 - $index * $trunk_pitch}]
        set y_i [lindex [strap_at i $net] 0]
        set y_q [lindex [strap_at q $net] 0]
        rect metal3 [expr {$x - 0.3}] $y_q [expr {$x + 0.3}] $y_i
        via2 $x $y_i
        via2 $x $y_q
        port_label $net metal3 [expr {$x - 0.3}] -1.0 [expr {$x + 0.3}] 1.0
        incr index
    }

    # the other ports, at the left end of their straps
    foreach port [dict get $section ports] {
        if {$port in $trunk_nets} continue
        set chan [expr {[string match *_i_* $port] ? "i" : "q"}]
        lassign [strap_at $chan $port] y x1 x2
        port_label $port metal2 $x1 [expr {$y - 0.2}] [expr {$x1 + 0.8}] [expr {$y + 0.2}]
    }

    # GDS first: a DRC run before the write loses the resistors' RPM layer
    select top cell
    cif ostyle gdsii
    gds write $root/build/layout/pp_section1.gds
    set size [box size]
    puts [format "pp_section1: %.1f um x %.1f um, GDS in build/layout/pp_section1.gds" \
        [expr {[lindex $size 0] / 200.0}] [expr {[lindex $size 1] / 200.0}]]

    drc on
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "pp_section1: $errors Magic DRC errors"
    if {$errors != 0} {
        puts [drc listall why]
        error "Magic DRC is not clean"
    }
} message]} {
    puts stderr "pp_section1: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
