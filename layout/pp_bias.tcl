# pp_bias layout with its placement and straps written out for this circuit (make layout-bias)

set root [file normalize [file join [file dirname [info script]] ..]]
set workdir $root/build/layout/pp_bias
file mkdir $workdir
cd $workdir
file delete {*}[glob -nocomplain *.mag *.ext]
snap internal
drc off
source $root/layout/drawing.tcl

# wires and vias
# Straps are 0.4 um of metal2 on a 0.8 um pitch, jumpers and trunks 0.6 um of metal3 on 1.2 um.
proc via1 {x y {along v}} {
    if {$along eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    } else {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc m1v {x y1 y2} { rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
proc m1h {y x1 x2} { rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}] }
proc m2h {y x1 x2} { rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}] }
proc m2v {x y1 y2} { rect metal2 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}] }
proc m3v {x y1 y2} { rect metal3 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.3}] }
proc m3h {y x1 x2} { rect metal3 [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.3}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.3}] }

# metal3 jumper from metal2 at y1 to metal2 at y2
proc jumper {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    m3v $x $y1 $y2
}

proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# tap ring on the centre line x1 y1 x2 y2: 0.41 um of tap, contacts, li and metal1
# Contacts stop short of the corners so that each side's cut array stays a plain rectangle.
proc ring {kind x1 y1 x2 y2} {
    set tap [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cut [expr {$kind eq "p" ? "psc" : "nsc"}]
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        set vertical [expr {$a == $c}]
        set g 0.205
        rect $tap [expr {$a - $g}] [expr {$b - $g}] [expr {$c + $g}] [expr {$d + $g}]
        rect li [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
        rect metal1 [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
        if {$vertical} {
            rect $cut [expr {$a - 0.085}] [expr {$b + 0.5}] [expr {$c + 0.085}] [expr {$d - 0.5}]
            rect mcon [expr {$a - 0.085}] [expr {$b + 0.5}] [expr {$c + 0.085}] [expr {$d - 0.5}]
        } else {
            rect $cut [expr {$a + 0.5}] [expr {$b - 0.085}] [expr {$c - 0.5}] [expr {$d + 0.085}]
            rect mcon [expr {$a + 0.5}] [expr {$b - 0.085}] [expr {$c - 0.5}] [expr {$d + 0.085}]
        }
    }
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    }
}

# kit devices
# Each variant is generated once in a scratch cell and written out before it is placed, because a
# generated cell that is loaded and saved again loses its RPM layer in the GDS.
set generated {}
set extent {}

proc device {model args} {
    global generated extent
    set key [list $model {*}$args]
    if {[dict exists $generated $key]} { return [dict get $generated $key] }
    select clear
    load scratch_[dict size $generated]
    box 0 0 0 0
    set params [sky130::${model}_defaults]
    foreach {name value} $args { dict set params $name $value }
    magic::gencell sky130::$model probe {*}$params
    select cell probe
    set def [instance list celldef]
    select clear
    writeall force $def
    if {[string match *fet* $model]} {
        load $def
        box -100000 -100000 100000 100000
        select area [expr {[string match *nfet* $model] ? "ndiff" : "pdiff"}]
        dict set extent $def [lmap value [select bbox] { expr {$value / 200.0} }]
        select clear
    }
    load pp_bias
    dict set generated $key $def
    return $def
}

# A single-finger transistor of the kit generator without its guard ring has its source and
# drain strips 0.23 um wide at +-(l/2 + 0.145) over the whole width, and its gate pad 0.23 um high
# at w/2 + 0.275 (nfet) or w/2 + 0.32 (pfet) from its centre. The generator centres its bounding
# box, so a device with a pad on one side only sits off its origin; it is placed by its diffusion.
proc mos {kind w l x y {pads top}} {
    global extent
    set model [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set topc [expr {$pads in {top both}}]
    set botc [expr {$pads in {bottom both}}]
    set def [device $model w $w l $l nf 1 guard 0 topc $topc botc $botc]
    lassign [dict get $extent $def] x1 y1 x2 y2
    place $def [expr {$x - ($x1 + $x2) / 2.0}] [expr {$y - ($y1 + $y2) / 2.0}]
    set offset [expr {$kind eq "n" ? 0.275 : 0.32}]
    set side [expr {$pads eq "bottom" ? -1 : 1}]
    return [dict create left [expr {$x - $l / 2.0 - 0.145}] right [expr {$x + $l / 2.0 + 0.145}] \
        top [expr {$y + $w / 2.0}] bottom [expr {$y - $w / 2.0}] \
        pad [expr {$y + $side * ($w / 2.0 + $offset)}] \
        half [expr {max($l / 2.0 - 0.02, 0.145)}] x $x]
}

# A row of transistors with their pads on one side, their diffusions level at edge on that side,
# and their source and drain strips brought to the straps on the other. Each unit is {name kind
# w l left right gate}. Straps maps a net to the height of its metal2 strap; the rail is the ring
# side that takes sources on it directly. Units of one gate net in a row share a metal1 gate line,
# and the gate of a group reaches its strap through a metal3 jumper at the first unit. Returns
# name and terminals of each unit.
proc mos_row {units x0 edge pads straps rail rail_y {gap 0.6} {jog 0.6}} {
    set side [expr {$pads eq "top" ? 1 : -1}]
    set x $x0
    set placed {}
    foreach unit $units {
        lassign $unit name kind w l left right gate
        set half [expr {$l / 2.0 + 0.29}]
        set xc [expr {round(($x + $half) * 200.0) / 200.0}]
        set yc [expr {round(($edge - $side * $w / 2.0) * 200.0) / 200.0}]
        set terminals [mos $kind $w $l $xc $yc $pads]
        lappend placed $name [dict merge $terminals [dict create unit $unit jumper [expr {$xc + $jog}]]]
        set x [expr {$xc + $half + $gap}]
    }

    set previous {}
    foreach {name terminals} $placed {
        lassign [dict get $terminals unit] name kind w l left right gate
        set far [expr {$pads eq "top" ? [dict get $terminals bottom] : [dict get $terminals top]}]
        foreach net [list $left $right] strip [list [dict get $terminals left] [dict get $terminals right]] {
            if {$net eq $rail} {
                m1v $strip [expr {min($far, $rail_y)}] [expr {max($far, $rail_y)}]
            } else {
                set y [dict get $straps $net]
                m1v $strip [expr {min($far, $y)}] [expr {max($far, $y)}]
                via1 $strip $y
            }
        }

        # gate
        set pad [dict get $terminals pad]
        set xc [dict get $terminals x]
        set half [dict get $terminals half]
        if {$gate eq $rail} {
            # dummy: gate pad tied to both strips, which are on the rail
            set inner [expr {$pad - $side * 0.115}]
            set near [expr {$pads eq "top" ? [dict get $terminals top] : [dict get $terminals bottom]}]
            rect metal1 [expr {[dict get $terminals left] - 0.115}] [expr {$near - $side * 0.3}] \
                [expr {[dict get $terminals right] + 0.115}] [expr {$pad + $side * 0.115}]
            set previous {}
            continue
        }
        if {[llength $previous] && [lindex $previous 0] eq $gate} {
            rect metal1 [lindex $previous 1] [expr {$pad - 0.115}] $xc [expr {$pad + 0.115}]
        } else {
            set top [expr {$pad + $side * 0.5}]
            m1v $xc $pad $top
            via1 $xc $top
            set x3 [expr {$xc + $jog}]
            m2h $top $xc $x3
            jumper $x3 $top [dict get $straps $gate]
        }
        set previous [list $gate $xc]
    }
    return $placed
}

proc strap_span {placed nets} {
    set xs {}
    foreach {name terminals} $placed {
        lassign [dict get $terminals unit] name kind w l left right gate
        if {$left in $nets} { lappend xs [dict get $terminals left] }
        if {$right in $nets} { lappend xs [dict get $terminals right] }
        if {$gate in $nets} { lappend xs [dict get $terminals jumper] }
    }
    return $xs
}

proc row_extent {placed} {
    set x1 1e9
    set x2 -1e9
    foreach {name terminals} $placed {
        lassign [dict get $terminals unit] name kind w l
        set x1 [expr {min($x1, [dict get $terminals x] - $l / 2.0 - 0.29)}]
        set x2 [expr {max($x2, [dict get $terminals x] + $l / 2.0 + 0.29)}]
    }
    return [list $x1 $x2]
}

# a net's strap from the trunk bank (or its first pin) to its last pin
proc strap {y xs {from ""}} {
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$from ne ""} { set x1 [expr {min($x1, $from)}]; set x2 [expr {max($x2, $from)}] }
    m2h $y $x1 $x2
}

if {[catch {
    load pp_bias

    # trunk bank between the divider column and the transistor column: vcm nearest the divider
    set trunk_nets {vcm vg ng nd rtop}
    set column_x 44.0
    foreach net $trunk_nets index {0 1 2 3 4} {
        set trunk($net) [expr {36.0 + 1.2 * $index}]
    }

    # --- loop resistor row with its trim switches
    # 62 units of res_high_po_0p69 in one line between two dummies. String a fills the left half
    # and string b the right half in mirror image, so each part of the resistor (fixed 16 + 16,
    # trim segments of 8, 4, 2 and 1 a string) is symmetric about the centre, and the two strings
    # in parallel cancel a linear gradient to first order. Every chain runs along adjacent units.
    # 0.48 um between bodies, the spacing that the kit generator uses inside its own arrays
    set pitch 1.17
    set resistor [device sky130_fd_pr__res_high_po_0p69 l 2.07 guard 0]
    set rx0 [expr {$column_x + 2.0}]
    set yr 4.0
    for {set k 0} {$k < 64} {incr k} {
        set rx($k) [expr {$rx0 + $k * $pitch}]
        place $resistor $rx($k) $yr
    }
    set head_top [expr {$yr + 2.8}]
    set head_bottom [expr {$yr - 2.8}]
    set a_side {fixed 16 trim8 8 trim4 4 trim2 2 trim1 1}

    # serpentine links: a chain starts on top of its first unit, so an even chain ends on top
    proc link {y k1 k2} {
        global rx
        rect metal1 [expr {$rx($k1) - 0.295}] [expr {$y - 0.3}] [expr {$rx($k2) + 0.295}] [expr {$y + 0.3}]
    }
    set k 1
    foreach {segment count} $a_side {
        for {set i 0} {$i < $count - 1} {incr i} {
            set j [expr {$k + $i}]
            set y [expr {$i % 2 ? $head_top : $head_bottom}]
            link $y $j [expr {$j + 1}]
            link $y [expr {63 - $j - 1}] [expr {63 - $j}]
        }
        incr k $count
    }
    # node links where one segment meets the next, on top: s8, s4, s2, and s1 across the centre
    foreach j {16 24 28} {
        link $head_top $j [expr {$j + 1}]
        link $head_top [expr {62 - $j}] [expr {63 - $j}]
    }
    link $head_top 30 33
    link $head_bottom 31 32

    # switches stacked over the centre, turned so that their 20 um width lies along the row; each
    # shares its upper node with the switch above
    set xc [expr {($rx(31) + $rx(32)) / 2.0}]
    set switch [device sky130_fd_pr__nfet_01v8 w 20 l 0.15 nf 1 guard 0 topc 1 botc 1]
    set switch_nets {{MT0 s1 vss} {MT1 s2 s1} {MT2 s4 s2} {MT3 s8 s4}}
    set index 0
    foreach entry $switch_nets {
        set ys($index) [expr {$yr + 4.4 + 1.2 * $index}]
        place $switch $xc $ys($index) 90
        incr index
    }
    # merged node lines between neighbouring switches
    for {set index 1} {$index < 4} {incr index} {
        set line_y([lindex $switch_nets $index 2]) [expr {$ys($index) - 0.6}]
        rect metal1 [expr {$xc - 9.9}] [expr {$ys([expr {$index - 1}]) + 0.105}] \
            [expr {$xc + 9.9}] [expr {$ys($index) - 0.105}]
    }

    # node stubs from the links up to their lines
    foreach {net offset} {s1 0 s2 3.51 s4 8.19} {
        foreach sign {-1 1} {
            set x [expr {$xc + $sign * $offset}]
            via1 $x $head_top
            m2v $x $head_top $line_y($net)
            via1 $x $line_y($net)
            if {$offset == 0} break
        }
    }
    set s8_y [expr {$ys(3) + 1.2}]
    via1 $xc [expr {$ys(3) + 0.22}] h
    m2v $xc [expr {$ys(3) + 0.22}] $s8_y
    m2h $s8_y [expr {$xc - 17.55}] [expr {$xc + 17.55}]
    foreach sign {-1 1} {
        set x [expr {$xc + $sign * 17.55}]
        via1 $x $head_top
        m2v $x $head_top $s8_y
    }
    set rtop_y [expr {$s8_y + 0.8}]
    foreach k {1 62} {
        via1 $rx($k) $head_top
        m2v $rx($k) $head_top $rtop_y
    }
    m2h $rtop_y $trunk(rtop) $rx(62)

    # ring; vss reaches MT0 round its left gate pad, the T1 units and the dummies directly
    set ring_r [list [expr {$rx(0) - 1.55}] [expr {$yr - 4.3}] [expr {$rx(63) + 1.55}] [expr {$rtop_y + 1.0}]]
    lassign $ring_r rl rb rr rt
    ring p {*}$ring_r
    rect metal1 [expr {$xc - 9.8}] [expr {$ys(0) - 0.9}] [expr {$xc - 9.0}] [expr {$ys(0) - 0.105}]
    rect metal1 $rl [expr {$ys(0) - 0.9}] [expr {$xc - 9.0}] [expr {$ys(0) - 0.6}]
    m1v $xc $rb $head_bottom
    foreach k {0 63} {
        foreach y [list $head_top $head_bottom] {
            m1h $y [expr {min($rx($k), $k ? $rr : $rl)}] [expr {max($rx($k), $k ? $rr : $rl)}]
        }
    }

    # trim gates out to the right edge on metal3
    # the ports stand just right of the vbp copies, the widest part of the band
    set right_edge [expr {$column_x + 124.0}]
    foreach entry $switch_nets index {0 1 2 3} {
        set y $ys($index)
        rect metal1 [expr {$xc + 10.16}] [expr {$y - 0.145}] [expr {$xc + 10.9}] [expr {$y + 0.145}]
        # the unused pads on the left kept above the minimum metal1 area
        rect metal1 [expr {$xc - 10.7}] [expr {$y - 0.145}] [expr {$xc - 10.16}] [expr {$y + 0.145}]
        via1 [expr {$xc + 10.7}] $y h
        m2h $y [expr {$xc + 10.7}] [expr {$xc + 11.4}]
        via2 [expr {$xc + 11.4}] $y
        m3h $y [expr {$xc + 11.4}] [expr {$right_edge - 0.3}]
        set name trim[string index [lindex $entry 0] 2]
        port $name metal3 [expr {$right_edge - 1.0}] [expr {$y - 0.3}] $right_edge [expr {$y + 0.3}]
    }
    port vss metal1 [expr {$xc - 1.0}] [expr {$rb - 0.165}] [expr {$xc + 1.0}] [expr {$rb + 0.165}]

    # --- core: M1 (2 units) and M2 (8 units) in two lines of seven, dummies at the ends
    # M1 sits at column 2 above and column 4 below, so both devices centre on the middle column.
    set core_top {
        {D  n 6 12 vss vss vss} {M2 n 6 12 rtop nd ng} {M1 n 6 12 vss ng ng} {M2 n 6 12 rtop nd ng}
        {M2 n 6 12 nd rtop ng} {M2 n 6 12 nd rtop ng} {D n 6 12 vss vss vss}
    }
    set core_bottom {
        {D  n 6 12 vss vss vss} {M2 n 6 12 rtop nd ng} {M2 n 6 12 rtop nd ng} {M2 n 6 12 rtop nd ng}
        {M1 n 6 12 ng vss ng} {M2 n 6 12 nd rtop ng} {D n 6 12 vss vss vss}
    }
    set channel_bottom [expr {$rt + 2.0 + 0.9 + 0.44 + 6.0}]
    set channel [dict create vss [expr {$channel_bottom + 1.1}] rtop [expr {$channel_bottom + 1.9}] \
        nd [expr {$channel_bottom + 2.7}] ng [expr {$channel_bottom + 3.5}]]
    # The lower line is offset by 1.6 um so that its strips' stubs up to the shared straps never meet
    # the upper line's stubs coming down; both devices keep one common centroid.
    set cx0 [expr {$column_x + 2.0}]
    set lower [mos_row $core_bottom [expr {$cx0 + 1.6}] [expr {$channel_bottom - 6.0}] bottom $channel none 0 0.5 -2.2]
    set upper [mos_row $core_top $cx0 [expr {$channel_bottom + 10.6}] top $channel none 0 0.5]
    lassign [row_extent [concat $upper $lower]] cl cr
    set ring_c [list [expr {$cl - 1.2}] [expr {$channel_bottom - 6.0 - 0.44 - 0.9}] [expr {$cr + 1.2}] \
        [expr {$channel_bottom + 10.6 + 0.44 + 0.9}]]
    ring p {*}$ring_c
    lassign $ring_c ccl ccb ccr cct
    m2h [dict get $channel vss] $ccl $ccr
    via1 $ccl [dict get $channel vss]
    via1 $ccr [dict get $channel vss]
    foreach net {rtop nd ng} {
        strap [dict get $channel $net] [strap_span [concat $upper $lower] $net] $trunk($net)
    }
    # R and C rings joined
    m1v [expr {$rl + 0.5}] $rt $ccb

    # --- one band of small devices: the MIM, then the vcm replica, start-up, kick and the NMOS
    # output copies, then the PMOS kick, start-up and vbp copies at the right edge
    # The pads of every device are level at the top; strips run down to the straps under the band.
    # Nets share a strap height where their spans do not meet.
    set band_edge [expr {$cct + 2.5 + 5.8 + 8.0}]
    set band_straps [dict create nd 0 kg 0 ng 1 vg 2 su 2 vcm 3 kj 3 vs 4 vbp 4 vbn 5]
    set straps {}
    dict for {net index} $band_straps {
        dict set straps $net [expr {$band_edge - 8.0 - 0.9 - 0.8 * $index}]
    }
    set rail_n [expr {$band_edge - 8.0 - 5.8}]

    # MIM: bottom plate (vg) down to its strap, top plate (vcm) up over the band to the vcm trunk
    set capacitor [device sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
    set mim_x [expr {$column_x + 0.3 + 5.93}]
    set mim_y [expr {$band_edge - 3.3}]
    place $capacitor $mim_x $mim_y
    set vg_y [dict get $straps vg]
    rect metal3 [expr {$mim_x - 1.0}] [expr {$vg_y - 0.3}] [expr {$mim_x + 1.0}] [expr {$mim_y - 5.1}]
    via2 $mim_x $vg_y
    # the top plate leaves upwards, clear of the bottom plate's metal4 strip on the right, and its
    # via lands 1.34 um from the plate (capm.11)
    set top_y [expr {$band_edge + 3.45}]
    rect metal4 [expr {$mim_x - 1.0}] [expr {$mim_y + 3.0}] [expr {$mim_x + 1.0}] [expr {$top_y + 0.3}]
    via3 $mim_x $top_y
    via2 $mim_x $top_y
    m2h $top_y $mim_x $trunk(vcm)

    set nmos_units {
        {M11 n 2 4 vss vs vg} {M11 n 2 4 vs vss vg} {M10 n 1 2 vs vcm vcm} {M10 n 1 2 vcm vs vcm}
        {MS2 n 2 0.5 vss su ng} {MS3 n 4 0.5 nd vss su} {MI2 n 0.42 0.5 vss kg kj} {MK n 1 1 vbp vss kg}
        {MJ n 0.5 1 kj vss vbn} {M6 n 4 1 vss vbn vbn} {M7 n 4.2 1 vss vbp vbn} {M7 n 4.2 1 vbp vss vbn}
        {M7 n 4.2 1 vss vbp vbn} {M7 n 4.2 1 vbp vss vbn} {M7 n 4.2 1 vss vbp vbn} {M7 n 4.2 1 vbp vss vbn}
        {M7 n 4.2 1 vss vbp vbn} {M7 n 4.2 1 vbp vss vbn} {M6 n 4 1 vbn vss vbn}
    }
    set nx0 [expr {$mim_x + 5.93 + 2.5}]
    set nmos [mos_row $nmos_units $nx0 $band_edge top $straps vss $rail_n]
    lassign [row_extent $nmos] nl nr
    set ring_n [list [expr {$nl - 1.2}] $rail_n [expr {$nr + 1.2}] [expr {$band_edge + 1.9}]]
    ring p {*}$ring_n
    set pmos_units {
        {MS1 p 0.42 4 su vdd ng} {MI1 p 0.42 0.5 kg vdd kj} {MQ p 8 4 vdd kj vbp}
        {M8 p 8 4 vdd vbp vbp} {M8 p 8 4 vbp vdd vbp} {M8 p 8 4 vdd vbp vbp} {M8 p 8 4 vbp vdd vbp}
        {M8 p 8 4 vdd vbp vbp} {M8 p 8 4 vbp vdd vbp} {M8 p 8 4 vdd vbp vbp} {M8 p 8 4 vbp vdd vbp}
    }
    set px0 [expr {$nr + 1.2 + 3.0 + 1.2}]
    set pmos [mos_row $pmos_units $px0 $band_edge top $straps vdd $rail_n]
    lassign [row_extent $pmos] pl pr
    set ring_p2 [list [expr {$pl - 1.2}] $rail_n [expr {$pr + 1.2}] [expr {$band_edge + 1.9}]]
    ring n {*}$ring_p2
    set band [concat $nmos $pmos]
    set vbn_x [expr {$right_edge - 0.6}]
    dict for {net y} $straps {
        set from [expr {[info exists trunk($net)] ? $trunk($net) : ""}]
        if {$net in {vbn vbp}} { set from $right_edge }
        strap $y [strap_span $band $net] $from
    }
    port vbp metal2 [expr {$right_edge - 1.0}] [expr {[dict get $straps vbp] - 0.2}] $right_edge \
        [expr {[dict get $straps vbp] + 0.2}]
    # the band's N ring on the core's ring
    m1v [expr {[lindex $ring_n 0] + 0.5}] $cct $rail_n

    # --- PMOS mirror: M3 and M4 as ABBA, M9 (vcm source) on both sides, dummies at the ends, and the
    # vbn source M5 at the right edge
    set mirror_units {
        {D p 16 8 vdd vdd vdd} {M9 p 16 8 vdd vcm nd} {M3 p 16 8 vdd nd nd} {M4 p 16 8 vdd ng nd}
        {M4 p 16 8 ng vdd nd} {M3 p 16 8 nd vdd nd} {M9 p 16 8 vcm vdd nd} {D p 16 8 vdd vdd vdd}
        {M5 p 16 8 vdd vbn nd} {M5 p 16 8 vbn vdd nd}
    }
    set mirror_rail [expr {$band_edge + 1.9 + 2.5}]
    set mirror_edge [expr {$mirror_rail + 4.3 + 16.0}]
    set mirror_straps [dict create nd [expr {$mirror_rail + 1.1}] ng [expr {$mirror_rail + 1.9}] \
        vcm [expr {$mirror_rail + 2.7}] vbn [expr {$mirror_rail + 3.5}]]
    set mirror [mos_row $mirror_units [expr {$column_x + 2.0}] $mirror_edge top $mirror_straps vdd $mirror_rail]
    lassign [row_extent $mirror] ml mr
    set ring_p1 [list [expr {$ml - 1.2}] $mirror_rail [expr {$mr + 1.2}] [expr {$mirror_edge + 1.9}]]
    ring n {*}$ring_p1
    dict for {net y} $mirror_straps {
        set from [expr {$net eq "vbn" ? $vbn_x : $trunk($net)}]
        strap $y [strap_span $mirror $net] $from
    }
    # vbn leaves at the right edge, just outside the mirror's well, down to the band's vbn strap
    jumper $vbn_x [dict get $straps vbn] [dict get $mirror_straps vbn]
    port vbn metal3 [expr {$vbn_x - 0.3}] [dict get $straps vbn] [expr {$vbn_x + 0.3}] [dict get $mirror_straps vbn]
    # P1 and P2 rings and wells joined
    m1v [expr {[lindex $ring_p2 0] + 0.5}] [lindex $ring_p2 3] $mirror_rail
    rect nwell [expr {[lindex $ring_p2 0] - 0.6}] [lindex $ring_p2 3] [expr {[lindex $ring_p2 2] + 0.6}] $mirror_rail
    port vdd metal1 [expr {$ml}] [expr {[lindex $ring_p1 3] - 0.165}] [expr {$ml + 2.0}] [expr {[lindex $ring_p1 3] + 0.165}]

    # --- vcm divider: RA (13) and RB (22) of res_high_po_0p35 interleaved symmetrically, dummies at
    # the ends. RA starts at vcm on the bottom of its leftmost unit and ends on top of its
    # rightmost; RB starts there (vg) at its rightmost unit and ends on top of its leftmost (vss).
    set pattern BABABBABBABBABABBABBABABBABBABBABAB
    set divider [device sky130_fd_pr__res_high_po_0p35 l 61 guard 0]
    # 0.48 um between bodies, as in the loop resistor
    set dpitch 0.83
    set dx0 3.0
    set yd [expr {$rb + 34.4}]
    for {set p 0} {$p < 37} {incr p} {
        set dx($p) [expr {$dx0 + $p * $dpitch}]
        place $divider $dx($p) $yd
    }
    set columns(A) {}
    set columns(B) {}
    for {set i 0} {$i < 35} {incr i} { lappend columns([string index $pattern $i]) [expr {$i + 1}] }
    set columns(B) [lreverse $columns(B)]
    if {[llength $columns(A)] != 13 || [llength $columns(B)] != 22} { error "divider pattern" }
    set dtop [expr {$yd + 31.5}]
    set dbottom [expr {$yd - 31.5}]
    set track(A,top) [expr {$dtop - 0.5}]
    set track(A,bottom) [expr {$dbottom + 0.5}]
    set track(B,top) [expr {$dtop + 0.5}]
    set track(B,bottom) [expr {$dbottom - 0.5}]
    proc dlink {y p1 p2} {
        global dx
        via1 $dx($p1) $y
        via1 $dx($p2) $y
        m2h $y $dx($p1) $dx($p2)
    }
    foreach chain {A B} first {top bottom} {
        set list $columns($chain)
        for {set i 0} {$i < [llength $list] - 1} {incr i} {
            set side [expr {$i % 2 ? ($first eq "top" ? "bottom" : "top") : $first}]
            dlink $track($chain,$side) [lindex $list $i] [lindex $list [expr {$i + 1}]]
        }
    }
    dlink $track(A,top) [lindex $columns(A) end] [lindex $columns(B) 0]
    dlink $track(B,top) 0 [lindex $columns(B) end]

    set ring_d [list [expr {$dx(0) - 1.5}] [expr {$yd - 34.4}] [expr {$dx(36) + 1.5}] [expr {$yd + 34.4}]]
    ring p {*}$ring_d
    lassign $ring_d dl db dr dt
    foreach p {0 36} {
        foreach y [list [expr {$yd + 31.5}] [expr {$yd - 31.5}]] {
            m1h $y [expr {min($dx($p), $p ? $dr : $dl)}] [expr {max($dx($p), $p ? $dr : $dl)}]
        }
    }
    # divider ring to the resistor row's ring
    m1h $rb $dr $rl

    # vcm from the bottom of RA's first unit, vg up from the RA-RB junction
    set first [lindex $columns(A) 0]
    set vcm_y [expr {$yd - 32.55 - 0.5}]
    m1v $dx($first) $vcm_y [expr {$yd - 31.0}]
    via1 $dx($first) $vcm_y
    m2h $vcm_y $dx($first) $trunk(vcm)
    set junction [lindex $columns(B) 0]
    set vg_exit [expr {$dt + 1.0}]
    m2v $dx($junction) $track(A,top) $vg_exit
    m2h $vg_exit $dx($junction) $trunk(vg)

    # --- trunks
    set reach {}
    foreach {net y} [list rtop $rtop_y rtop [dict get $channel rtop] \
            nd [dict get $channel nd] nd [dict get $straps nd] nd [dict get $mirror_straps nd] \
            ng [dict get $channel ng] ng [dict get $straps ng] ng [dict get $mirror_straps ng] \
            vcm $vcm_y vcm $top_y vcm [dict get $straps vcm] vcm [dict get $mirror_straps vcm] \
            vg $vg_exit vg [dict get $straps vg]] {
        via2 $trunk($net) $y
        dict lappend reach $net $y
    }
    dict for {net heights} $reach {
        m3v $trunk($net) [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]
    }
    set vcm_top [tcl::mathfunc::max {*}[dict get $reach vcm]]
    port vcm metal3 [expr {$trunk(vcm) - 0.3}] [expr {$vcm_top - 1.0}] [expr {$trunk(vcm) + 0.3}] $vcm_top

    # GDS first: a DRC run before the write loses the resistors' RPM layer
    select top cell
    cif ostyle gdsii
    gds write $root/build/layout/pp_bias.gds
    set size [box size]
    puts [format "pp_bias: %.1f um x %.1f um, GDS in build/layout/pp_bias.gds" \
        [expr {[lindex $size 0] / 200.0}] [expr {[lindex $size 1] / 200.0}]]

    drc on
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "pp_bias: $errors Magic DRC errors"
    if {$errors != 0} {
        puts [drc listall why]
        error "Magic DRC is not clean"
    }
} message]} {
    puts stderr "pp_bias: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
