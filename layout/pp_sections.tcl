# pp_section1 and pp_section2: gm rows of I and Q, CMFB amplifiers, test switches and the MIM array

set root [file normalize [file join [file dirname [info script]] ..]]
set outdir $root/build/layout
file mkdir $outdir
cd $outdir
file delete {*}[glob -nocomplain *.mag *.ext]
snap internal
drc off
source $root/layout/drawing.tcl

# drawing helpers, in um
proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# vias with the kit's enclosures; via1h has its metal1 flat for pads with little room above and below
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via1h {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal1 terminal up to a metal3 strap; strap_reach and strap_start keep the rightmost and the
# leftmost stack at each height
set strap_reach {}
set strap_start {}
proc stack {x y {flat 0}} {
    global strap_reach strap_start
    if {$flat} { via1h $x $y } else { via1 $x $y }
    via2 $x $y
    if {![dict exists $strap_reach $y] || [dict get $strap_reach $y] < $x} { dict set strap_reach $y $x }
    if {![dict exists $strap_start $y] || [dict get $strap_start $y] > $x} { dict set strap_start $y $x }
}

# kit devices, each size generated once in a scratch cell before any cell is drawn
# writeall keeps the resistors' RPM layer, which a generated cell loses when it is loaded and saved.
set generated {}

proc device {model args} {
    global generated
    set key [list $model {*}$args]
    if {[dict exists $generated $key]} { return [dict get $generated $key] }
    set params [sky130::sky130_fd_pr__${model}_defaults]
    foreach {name value} $args { dict set params $name $value }
    load scratch_[dict size $generated]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model probe {*}$params
    select cell probe
    set def [instance list celldef]
    select clear
    writeall force $def
    dict set generated $key $def
    return $def
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# gm unit cell
# One pp_gm unit, 20 um wide. The p half-ladder stands in three resistor columns on the left, the n
# half-ladder mirrored on the right, and the transistors between them: loads (nf 2, shared source)
# under the n-well tap, pair, tail (nf 2, shared drain) and the eight trim switches in one diffusion.
# Every strap of a row is metal3 across the cell at a fixed height; "order" pn puts outp on the upper
# node strap and np puts outn there. RF, one stripe of 59.70 um, sets the height.
set unit_width 20.0
set unit_height 64.5
set unit_straps {
    vdd 63.15 vbp 62.04 node_upper 52.6 node_lower 50.6
    inp 44.05 inn 43.05 vbn 42.1 vss4 39.0 vss3 32.0
    trim0 19.0 trim1 18.0 trim2 17.0 trim3 16.0
    sp 56.0 sn 57.0 tail 36.65
    p4 9.0 n4 8.0 p3 28.0 p2 29.0 p1 30.0 n1 31.0 n2 33.0 n3 34.0
}

# nets inside one pp_gm instance, which all units of a group share
set group_straps {inp inn sp sn tail p4 n4 p3 p2 p1 n1 n2 n3}

# resistor of the 0.69 um kit width, by its centre; returns the centres of its two heads
proc resistor {x yc l} {
    place [dict get $::unit_device r$l] $x $yc
    set reach [expr {($l - 0.16) / 2 + 1.08}]
    return [list [expr {$yc - $reach}] [expr {$yc + $reach}]]
}

# the eight trim switches in series, p4 ... p1 tail n1 ... n4, all gates contacted below
# Drawn by hand at a 0.54 um gate pitch because the kit's gate pads of abutted devices are too close.
proc switch_chain {y0 y1} {
    set pitch 0.54
    rect ndiff -2.305 $y0 2.305 $y1
    for {set k -4} {$k <= 4} {incr k} {
        set x [expr {$k * $pitch}]
        rect ndiffc [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
        rect locali [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y1 + 0.02}]
        rect viali [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
        rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
    }
    for {set k -4} {$k < 4} {incr k} {
        set x [expr {($k + 0.5) * $pitch}]
        rect poly [expr {$x - 0.075}] [expr {$y0 - 0.11}] [expr {$x + 0.075}] [expr {$y1 + 0.13}]
        rect poly [expr {$x - 0.165}] [expr {$y0 - 0.44}] [expr {$x + 0.165}] [expr {$y0 - 0.11}]
        rect polycont [expr {$x - 0.085}] [expr {$y0 - 0.36}] [expr {$x + 0.085}] [expr {$y0 - 0.19}]
        rect locali [expr {$x - 0.165}] [expr {$y0 - 0.36}] [expr {$x + 0.165}] [expr {$y0 - 0.19}]
        rect viali [expr {$x - 0.085}] [expr {$y0 - 0.36}] [expr {$x + 0.085}] [expr {$y0 - 0.19}]
        rect metal1 [expr {$x - 0.145}] [expr {$y0 - 0.39}] [expr {$x + 0.145}] [expr {$y0 - 0.16}]
    }
}

proc ptap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2}]
    rect psubdiffcont [expr {$xc - 0.085}] [expr {$y1 + 0.15}] [expr {$xc + 0.085}] [expr {$y2 - 0.15}]
    rect locali [expr {$xc - 0.085}] [expr {$y1 + 0.07}] [expr {$xc + 0.085}] [expr {$y2 - 0.07}]
    rect viali [expr {$xc - 0.085}] [expr {$y1 + 0.15}] [expr {$xc + 0.085}] [expr {$y2 - 0.15}]
    rect metal1 [expr {$xc - 0.145}] [expr {$y1 + 0.09}] [expr {$xc + 0.145}] [expr {$y2 - 0.09}]
}

proc unit_devices {} {
    global unit_device
    set unit_device [dict create \
        load [device pfet_01v8 w 8 l 4 nf 2 guard 0 botc 0] \
        pair [device nfet_01v8 w 1.25 l 2.5 guard 0 topc 0 botc 1] \
        tail [device nfet_01v8 w 4 l 1 nf 2 guard 0 botc 0]]
    foreach l {59.70 36.31 17.60 8.24} { dict set unit_device r$l [device res_high_po_0p69 l $l guard 0] }
}

proc draw_unit {name order} {
    global unit_straps unit_width unit_device
    load $name
    set half [expr {$unit_width / 2}]
    set y [dict create {*}$unit_straps]
    if {$order eq "pn"} {
        set y_outp [dict get $y node_upper]; set y_outn [dict get $y node_lower]
    } else {
        set y_outp [dict get $y node_lower]; set y_outn [dict get $y node_upper]
    }

    # loads M5 (left drain outp) and M6 (right drain outn), gates contacted above
    place [dict get $unit_device load] 0 57.9
    rect metal1 -4.125 61.925 4.125 62.155
    stack -2.145 [dict get $y vbp] 1
    rect nwell -4.615 53.41 4.615 63.7
    rect nsubdiff -3.0 62.85 3.0 63.45
    rect nsubdiffcont -2.8 63.065 2.8 63.235
    rect locali -2.88 63.0 2.88 63.3
    rect viali -2.8 63.065 2.8 63.235
    rect metal1 -2.9 63.0 2.9 63.3
    via1 0 60.5
    vwire metal2 0 60.5 63.15
    stack 0 [dict get $y vdd] 1

    foreach side {-1 1} {
        set s $side
        # node lanes: load drain down to its node strap
        set y_node [expr {$s < 0 ? $y_outp : $y_outn}]
        vwire metal1 [expr {$s * 4.29}] [expr {$y_node - 0.2}] 53.8 0.23
        stack [expr {$s * 4.29}] $y_node

        # input pair M1 (left, drain outn) and M2 (right, drain outp), gates below
        place [dict get $unit_device pair] [expr {$s * 2.2}] 44.795
        via1 [expr {$s * 0.805}] 45.7
        set y_drain [expr {$s < 0 ? $y_outn : $y_outp}]
        vwire metal2 [expr {$s * 0.805}] 45.7 $y_drain
        via2 [expr {$s * 0.805}] $y_drain
        via1 [expr {$s * 3.595}] 45.7
        hwire metal2 45.7 [expr {$s * 3.595}] [expr {$s * 2.9}]
        vwire metal2 [expr {$s * 2.9}] 45.7 63.9
        hwire metal2 63.9 [expr {$s * 2.9}] [expr {$s * 6.4}]
        via1 [expr {$s * 6.4}] 63.9
        via2 [expr {$s * 2.9}] [dict get $y [expr {$s < 0 ? "sp" : "sn"}]]

        # trim switch taps and the tail sources
        ptap [expr {$s * 2.68}] 20.2 [expr {$s * 3.1}] 36.2
        stack [expr {$s * 2.89}] [dict get $y vss3]
        stack [expr {$s * 1.29}] [dict get $y vss4]
    }
    stack -2.2 [dict get $y inp] 1
    vwire metal1 2.2 [expr {[dict get $y inn] - 0.2}] 44.0 0.29
    stack 2.2 [dict get $y inn]

    # common tail M3, two fingers of 4/1 about the tail node
    place [dict get $unit_device tail] 0 39.98
    rect metal1 -1.125 41.985 1.125 42.215
    stack -0.645 [dict get $y vbn] 1
    vwire metal1 0 36.1 38.0 0.23

    # trim switches and their gate lanes
    switch_chain 20.2 36.2
    set trims {3 2 1 0 0 1 2 3}
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {($k - 3.5) * 0.54}]
        set strap [dict get $y trim[lindex $trims $k]]
        vwire metal1 $x [expr {$strap - 0.2}] 20.0 0.29
        stack $x $strap
    }

    # half-ladders: RF, R3 + R2, R1 + R0a + R0b from the centre out
    foreach side {-1 1} {
        set s $side
        set a [expr {$s * 6.4}]
        set b [expr {$s * 7.8}]
        set c [expr {$s * 9.2}]
        resistor $a 32.53 59.70
        resistor $b 20.835 36.31
        resistor $b 52.52 17.60
        resistor $c 58.26 8.24
        resistor $c 45.26 8.24
        resistor $c 32.26 8.24

        # joins of the heads: p4 at the foot, p3 in column B, p2 at the top, p1 and tail in column C
        rect metal1 [expr {$s * 8.095}] 1.2 [expr {$s * 6.105}] 2.2
        rect metal1 [expr {$s * 8.095}] 40.9 [expr {$s * 7.505}] 41.8
        rect metal1 [expr {$s * 9.495}] 62.5 [expr {$s * 7.505}] 63.2
        rect metal1 [expr {$s * 9.495}] 51.3 [expr {$s * 8.905}] 52.2
        rect metal1 [expr {$s * 9.495}] 38.3 [expr {$s * 8.905}] 39.2
        hwire metal1 36.65 0 [expr {$s * 9.2}]

        # switch nodes out to trunks over the resistor columns: node 4 down, nodes 1 to 3 up
        foreach node {4 1 2 3} y_out {21.0 23.0 25.0 27.0} trunk {7.1 9.2 8.5 7.8} y_end {1.7 51.75 62.85 41.35} {
            set x_node [expr {$s * $node * 0.54}]
            set x_trunk [expr {$s * $trunk}]
            via1 $x_node $y_out
            hwire metal2 $y_out $x_node $x_trunk
            vwire metal2 $x_trunk $y_out $y_end
            via1 $x_trunk $y_end
        }
        vwire metal2 $c 23.0 27.1
        via1 $c 27.1

        # ladder nodes and the tail to the group's straps
        set pre [expr {$s < 0 ? "p" : "n"}]
        foreach node {4 3 2 1} trunk {7.1 7.8 8.5 9.2} { via2 [expr {$s * $trunk}] [dict get $y $pre$node] }
    }
    stack -5.0 [dict get $y tail]

    # straps across the cell; the input straps stop short so that each group has its own
    dict for {net level} $unit_straps {
        if {$net in $::group_straps} {
            hwire metal3 $level [expr {0.4 - $half}] [expr {$half - 0.4}] 0.6
        } else {
            hwire metal3 $level -$half $half 0.6
        }
    }
}

# small blocks: a line of NMOS (gates contacted above) over a bank of metal3 straps, and a line of
# PMOS (gates contacted below) under it, one metal1 lane from every source, drain and gate down or
# up to its strap. Resistors stand in the NMOS line as pairs or fours of equal stripes in series,
# so that both ends of each are at the bank. Geometry of the kit's generator: fingers L + 0.29 apart,
# diffusion nf * pitch / 2 + 0.145 either side, gate pad 0.16 to 0.39 um past the diffusion
# (0.205 to 0.435 for the pfet).
proc block_devices {upper lower} {
    foreach entry $upper {
        lassign $entry model w l nf
        if {$model eq "res"} {
            device res_high_po_0p69 l $l guard 0
        } else {
            device $model w $w l $l nf $nf guard 0 botc 0
        }
    }
    foreach entry $lower {
        lassign $entry model w l nf
        device $model w $w l $l nf $nf guard 0 topc 0 botc 1
    }
}

proc draw_block {name bank nmos pmos} {
    global strap_reach strap_start
    set strap_reach {}
    set strap_start {}
    load $name
    set level {}
    set index 0
    foreach net $bank {
        dict set level $net [expr {-1.0 - $index}]
        incr index
    }
    set bank_bottom [expr {-1.0 * [llength $bank] - 0.4}]
    set top 0.0
    set bottom $bank_bottom
    set right 0.0

    # NMOS line and resistors
    set base 1.2
    set x 1.2
    set first $x
    set last $x
    set transistor_top 0.0
    set lanes [list [list 0.6 [dict get $level vss]]]
    set first_resistor 1
    set x_resistor 1e6
    set device_top 0.0
    foreach entry $nmos {
        lassign $entry model w l nf strips gate
        if {$model eq "res"} {
            if {$first_resistor} { set x_resistor $x; set x [expr {$x + 0.6}]; set first_resistor 0 }
            set def [device res_high_po_0p69 l $l guard 0]
            set reach [expr {($l - 0.16) / 2 + 1.08}]
            set yc [expr {$base + $reach + 1.08}]
            set previous ""
            for {set k 0} {$k < $nf} {incr k} {
                set xr [expr {$x + 0.345}]
                place $def $xr $yc
                if {$k > 0} {
                    set yj [expr {$k % 2 ? $yc + $reach : $yc - $reach}]
                    rect metal1 [expr {$previous - 0.295}] [expr {$yj - 0.5}] [expr {$xr + 0.295}] [expr {$yj + 0.5}]
                }
                if {$k == 0 || $k == $nf - 1} {
                    set net [lindex $strips [expr {$k == 0 ? 0 : 1}]]
                    set y_head [expr {$yc - $reach}]
                    vwire metal1 $xr [expr {[dict get $level $net] - 0.2}] $y_head 0.26
                    stack $xr [dict get $level $net]
                    lappend lanes [list $xr [dict get $level $net]]
                }
                set previous $xr
                set top [expr {max($top, $yc + $reach + 1.1)}]
                set x [expr {$xr + 0.345 + 0.71}]
            }
            set x [expr {$x + 0.3}]
            continue
        }
        set pitch [expr {$l + 0.29}]
        set half [expr {$nf * $pitch / 2 + 0.145}]
        set ox [expr {$x + $half}]
        set oy [expr {$base + $w / 2.0 + 0.155}]
        place [device $model w $w l $l nf $nf guard 0 botc 0] $ox $oy
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$ox + ($k - $nf / 2.0) * $pitch}]
            set net [lindex $strips $k]
            vwire metal1 $xs [expr {[dict get $level $net] - 0.2}] [expr {$base + 0.1}] 0.23
            stack $xs [dict get $level $net]
            lappend lanes [list $xs [dict get $level $net]]
        }
        set y_pad [expr {$base + $w + 0.275}]
        set pad [expr {max($l / 2.0 - 0.02, 0.145)}]
        set g0 [expr {$ox - ($nf - 1) * $pitch / 2}]
        set g1 [expr {$ox + ($nf - 1) * $pitch / 2}]
        rect metal1 [expr {$g0 - $pad}] [expr {$y_pad - 0.115}] [expr {$g1 + $pad}] [expr {$y_pad + 0.115}]
        set lane [expr {$ox + $half + 0.45}]
        via1h $g1 $y_pad
        hwire metal2 $y_pad $g1 $lane 0.4
        via1 $lane $y_pad
        vwire metal1 $lane [expr {[dict get $level $gate] - 0.2}] $y_pad 0.29
        stack $lane [dict get $level $gate]
        lappend lanes [list $lane [dict get $level $gate]]
        set top [expr {max($top, $y_pad + 0.5)}]
        set transistor_top [expr {max($transistor_top, $y_pad + 0.5)}]
        set last [expr {$lane + 0.2}]
        set x [expr {$lane + 0.65}]
    }
    set right [expr {max($right, $x)}]

    # substrate tap above the NMOS, to vss at the left end
    if {$last > $first} {
        set yt [expr {$transistor_top + 0.4}]
        rect psubdiff $first $yt $last [expr {$yt + 0.42}]
        rect psubdiffcont [expr {$first + 0.15}] [expr {$yt + 0.125}] [expr {$last - 0.15}] [expr {$yt + 0.295}]
        rect locali [expr {$first + 0.07}] [expr {$yt + 0.125}] [expr {$last - 0.07}] [expr {$yt + 0.295}]
        rect viali [expr {$first + 0.15}] [expr {$yt + 0.125}] [expr {$last - 0.15}] [expr {$yt + 0.295}]
        rect metal1 [expr {$first + 0.09}] [expr {$yt + 0.065}] [expr {$last - 0.09}] [expr {$yt + 0.355}]
        vwire metal1 0.6 [expr {[dict get $level vss] - 0.2}] [expr {$yt + 0.355}] 0.26
        rect metal1 0.47 [expr {$yt + 0.065}] [expr {$first + 0.1}] [expr {$yt + 0.355}]
        stack 0.6 [dict get $level vss]
        set top [expr {max($top, $yt + 0.8)}]
        set device_top [expr {$yt + 0.8}]
    }

    # lower line under the bank: PMOS in one n-well with its tap below, or NMOS over a substrate tap
    # A lower lane must keep clear of every upper lane that reaches down past the top of it, so a
    # device moves right until its lanes do. An entry with an x of its own is placed there instead,
    # under an upper device whose lanes it is drawn to miss.
    set base [expr {$bank_bottom - 0.6}]
    set x 1.2
    set first $x
    set low $base
    set well [expr {[llength $pmos] > 0 && [string match pfet* [lindex $pmos 0 0]]}]
    foreach entry $pmos {
        lassign $entry model w l nf strips gate ox
        set pitch [expr {$l + 0.29}]
        set half [expr {$nf * $pitch / 2 + 0.145}]
        set fixed [expr {$ox ne ""}]
        while {!$fixed} {
            set ox [expr {$x + $half}]
            set mine [list [list [expr {$ox + $half + 0.45}] [dict get $level $gate]]]
            for {set k 0} {$k <= $nf} {incr k} {
                lappend mine [list [expr {$ox + ($k - $nf / 2.0) * $pitch}] [dict get $level [lindex $strips $k]]]
            }
            set clear 1
            foreach own $mine {
                lassign $own xp yp
                foreach other $lanes {
                    lassign $other xn yn
                    set dx [expr {abs($xp - $xn)}]
                    if {($dx < 0.45 && $yp >= $yn - 0.45) || ($yp == $yn && $dx < 0.75)} { set clear 0; break }
                }
                if {!$clear} break
            }
            if {$clear} break
            set x [expr {$x + 0.1}]
        }
        set shift [expr {$well ? 0.18 : 0.155}]
        set oy [expr {$base - $w / 2.0 - $shift}]
        place [device $model w $w l $l nf $nf guard 0 topc 0 botc 1] $ox $oy
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$ox + ($k - $nf / 2.0) * $pitch}]
            set net [lindex $strips $k]
            vwire metal1 $xs [expr {$base - 0.1}] [expr {[dict get $level $net] + 0.2}] 0.23
            stack $xs [dict get $level $net]
        }
        set y_pad [expr {$base - $w - ($well ? 0.32 : 0.275)}]
        set pad [expr {max($l / 2.0 - 0.02, 0.145)}]
        set g0 [expr {$ox - ($nf - 1) * $pitch / 2}]
        set g1 [expr {$ox + ($nf - 1) * $pitch / 2}]
        rect metal1 [expr {$g0 - $pad}] [expr {$y_pad - 0.115}] [expr {$g1 + $pad}] [expr {$y_pad + 0.115}]
        set lane [expr {$ox + $half + 0.45}]
        via1h $g1 $y_pad
        hwire metal2 $y_pad $g1 $lane 0.4
        via1 $lane $y_pad
        vwire metal1 $lane $y_pad [expr {[dict get $level $gate] + 0.2}] 0.29
        stack $lane [dict get $level $gate]
        set low [expr {min($low, $y_pad - 0.5)}]
        set x [expr {$lane + 0.65}]
    }
    if {[llength $pmos] > 0} {
        set last [expr {$x - 0.35}]
        set yt [expr {$low - 0.8}]
        if {$well} {
            lassign {nsubdiff nsubdiffcont vdd -0.1} diff cont supply x_tap
        } else {
            lassign {psubdiff psubdiffcont vss 0.6} diff cont supply x_tap
        }
        rect $diff $first $yt $last [expr {$yt + 0.42}]
        rect $cont [expr {$first + 0.15}] [expr {$yt + 0.125}] [expr {$last - 0.15}] [expr {$yt + 0.295}]
        rect locali [expr {$first + 0.07}] [expr {$yt + 0.125}] [expr {$last - 0.07}] [expr {$yt + 0.295}]
        rect viali [expr {$first + 0.15}] [expr {$yt + 0.125}] [expr {$last - 0.15}] [expr {$yt + 0.295}]
        rect metal1 [expr {$first + 0.09}] [expr {$yt + 0.065}] [expr {$last - 0.09}] [expr {$yt + 0.355}]
        vwire metal1 $x_tap [expr {$yt + 0.065}] [expr {[dict get $level $supply] + 0.2}] 0.26
        rect metal1 [expr {$x_tap - 0.13}] [expr {$yt + 0.065}] [expr {$first + 0.1}] [expr {$yt + 0.355}]
        stack $x_tap [dict get $level $supply]
        if {$well} {
            rect nwell [expr {$first - 0.5}] [expr {$yt - 0.3}] [expr {$last + 0.3}] [expr {$base + 0.5}]
        }
        set bottom [expr {$yt - 0.4}]
        set right [expr {max($right, $x)}]
    }

    # the bank, from the left edge where the section's trunks and port labels meet it; a net that
    # stays inside the section spans its own stacks only
    dict for {net y} $level {
        if {![dict exists $strap_reach $y]} continue
        if {$net in $::reaching} {
            set start -0.4
        } else {
            set start [expr {[dict get $strap_start $y] - 0.3}]
        }
        hwire metal3 $y $start [expr {[dict get $strap_reach $y] + 0.3}] 0.6
    }
    set ::block($name) [dict create level $level top $top bottom $bottom right $right \
        device_top $device_top x_resistor $x_resistor]
}

# pp_cmfb amplifier at one node: the devices of xschem/pp_cmfb.sch but the sinks and their
# resistors, which have a block of their own. RD (128.50 um) is eight stripes in series.
proc cmfb_entries {} {
    set nmos [list \
        {nfet_01v8 0.42 0.5 4 {ctl_out deg_d ctl_out deg_d ctl_out} ctl_out} \
        {nfet_01v8 4 1 2 {vdd tail_a vdd} outp} \
        {nfet_01v8 4 1 2 {tail_a fold tail_a} vcm} \
        {nfet_01v8 4 1 1 {tail_a vss} vbn} \
        {nfet_01v8 4 1 1 {tail_b vss} vbn} \
        {nfet_01v8 4 1 2 {tail_b fold tail_b} vcm} \
        {nfet_01v8 4 1 2 {vdd tail_b vdd} outn} \
        {nfet_01v8 4 1 1 {pbias vss} vbn} \
        {nfet_01v8 0.42 12 1 {casc vss} casc} \
        {res 0 16.0625 8 {deg_d vss}}]
    set pmos {
        {pfet_01v8 2 0.5 1 {ctl_out fold} vss}
        {pfet_01v8 1 2 5 {pbias vdd pbias vdd pbias vdd} pbias}
        {pfet_01v8 0.68 2 8 {vdd fold vdd fold vdd fold vdd fold vdd} pbias}
        {pfet_01v8 1 2 2 {casc vdd casc} pbias}
    }
    return [list $nmos $pmos]
}
set cmfb_bank {ctl_out deg_d vcm outp outn vbn tail_a tail_b vss casc fold pbias vdd}

# CMFB sinks of one channel, the units copies of each as fingers: cascodes M14 and M15 over the bank,
# each degenerated sink (M16, M17) right under its own cascode, p and n as halves in the order
# p n n p, and RP, RN of two stripes each beside them. The lower devices take the x of the upper
# ones, so that the sink_p and sink_n lanes of both lines coincide and the others miss.
proc sink_block {name chan node units} {
    set deg [expr {(222e3 / $units - 525.7) / 470.98 / 2}]
    set big [expr {($units + 1) / 2}]
    set small [expr {$units / 2}]
    set upper {}
    set lower {}
    set x 1.2
    foreach side {p n n p} nf [list $big $small $big $small] {
        set out ${node}_${chan}_$side
        set sink ${chan}_sink_$side
        set source deg_${side}_$chan
        set half [expr {$nf * 0.79 / 2 + 0.145}]
        set ox [expr {$x + $half}]
        set drains {}
        set sources {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend drains [expr {$k % 2 ? $sink : $out}]
            lappend sources [expr {$k % 2 ? $sink : $source}]
        }
        lappend upper [list nfet_01v8 1 0.5 $nf $drains casc_$chan]
        lappend lower [list nfet_01v8 0.42 0.5 $nf $sources cm_${chan}_in $ox]
        set x [expr {$ox + $half + 1.1}]
    }
    foreach side {p n} {
        lappend upper [list res 0 [format %.3f $deg] 2 [list deg_${side}_$chan vss]]
    }
    block_devices $upper $lower
    draw_block $name [list ${node}_${chan}_n ${node}_${chan}_p casc_$chan ${chan}_sink_p ${chan}_sink_n \
        deg_p_$chan cm_${chan}_in deg_n_$chan vss] $upper $lower
}

# a shunt and a series pp_tgate of one line: shunt a = line, b = vcm, en = control, en_b = keep;
# series a = from, b = line, en = keep, en_b = spare
set switch_nmos {
    {nfet_01v8 0.42 0.15 1 {keep vss} control}
    {nfet_01v8 2 0.15 1 {line vcm} control}
    {nfet_01v8 2 0.15 1 {from line} keep}
    {nfet_01v8 0.42 0.15 1 {spare vss} keep}
}
set switch_pmos {
    {pfet_01v8 0.84 0.15 1 {keep vdd} control}
    {pfet_01v8 4 0.15 1 {vcm line} keep}
    {pfet_01v8 4 0.15 1 {line from} spare}
    {pfet_01v8 0.84 0.15 1 {spare vdd} keep}
}
set switch_bank {line vcm control keep from spare vdd vss}

# node capacitor array
# Nine by nine units of 11.6 um, 0.276 pF, in a ring of dummies; the centre is a dummy too. Capitals
# are I and small letters Q: a (top plate on p, bottom on n), b (top n, bottom p), p and n (top on p
# or n, bottom on vss). Each letter is its pairs through the centre and one triplet whose offsets
# add up to zero, and the triplets of a and b (and of p and n) are point images of each other.
# Columns -4, -1, 1, 4 are I and -3, -2, 2, 3 are Q, so I and Q lines fill the same number of channels.
set mim_map {
    "NnaApBbpP"
    "BbbPPNnaA"
    "PnnNaNpnN"
    "BpaNABpnP"
    "AabADAbaB"
    "PnpBBPbpA"
    "NppPbNnpP"
    "AanNNPabB"
    "PpbBnAanN"
}

# Section 1 has nine by eleven units: floating halves of 8 and grounded units of 15 a side, because
# its CMFB loop has 29 sink units against 23 and needs the larger grounded share for phase margin.
# The centre and six more units in point-symmetric pairs on the middle column are dummies.
set mim_map_section1 {
    "PpaADBbnN"
    "BbnNpPpaA"
    "NnpPDNnpP"
    "PnbBPAanN"
    "NpnNDPpnN"
    "BbaADAabB"
    "PnpPDNnpP"
    "NpaANBbpP"
    "PpnNDPpnN"
    "AapPnNnbB"
    "NnbBDAapP"
}
set mim_pitch_x 20.1
set mim_pitch_y 13.5

# Each unit reaches the vertical metal4 lines of the channel on its left with its top plate (metal4
# over the plate, then metal3 under the other lines) and of the channel on its right with its bottom
# plate (metal3). I lines leave the array at the top, Q lines at the bottom, vss lines at both, onto
# metal3 buses.
proc mim_net {letter plate} {
    if {$letter in {D R}} { return vss }
    set chan [expr {[string is upper $letter] ? "i" : "q"}]
    set kind [string tolower $letter]
    set nets [dict get {a {p n} b {n p} p {p vss} n {n vss}} $kind]
    set net [lindex $nets [expr {$plate eq "top" ? 0 : 1}]]
    return [expr {$net eq "vss" ? "vss" : "$chan$net"}]
}

proc mim_letter {column row} {
    global mim_map
    set half [expr {[llength $mim_map] / 2}]
    if {abs($column) == 5 || abs($row) == $half + 1} { return R }
    return [string index [lindex $mim_map [expr {$half - $row}]] [expr {$column + 4}]]
}

# lines of each channel at 0.8 um, right to left
# The orders were chosen from extractions of the array so that I and Q carry the same wiring. Each
# metal3 stub crosses the lines between its plate and its own line, so one channel's order moves a
# node by up to 10 fF.
set channel_lines {
    -4 {ip in vss qn qp}
    -3 {qp qn vss in ip}
    -2 {qn qp vss ip in}
    -1 {in ip vss qp qn}
    0 {ip in vss qn qp}
    1 {in ip vss qp qn}
    2 {qp qn vss in ip}
    3 {in ip vss qp qn}
    4 {in ip vss qp qn}
    5 {in ip vss qp qn}
    6 {qp qn vss in ip}
}

# section 1's line orders, chosen the same way from extractions of its own array
set channel_lines_section1 {
    -4 {ip in vss qn qp}
    -3 {in ip vss qp qn}
    -2 {qp qn vss ip in}
    -1 {ip in vss qp qn}
    0 {ip in vss qn qp}
    1 {ip in vss qp qn}
    2 {in ip vss qp qn}
    3 {in ip vss qn qp}
    4 {in ip vss qn qp}
    5 {in ip vss qp qn}
    6 {qp qn vss in ip}
}

set mim_buses {top {vss 1.5 ip 2.7 in 3.9 vss 5.1} bottom {vss 1.5 qp 2.7 qn 3.9 vss 5.1}}

proc draw_mim_array {name} {
    global mim_pitch_x mim_pitch_y mim_buses mim_unit channel_lines
    load $name
    set ring [expr {[llength $::mim_map] / 2 + 1}]
    set edge [expr {$ring * $mim_pitch_y + 6.15}]
    set spans {}
    for {set column -5} {$column <= 5} {incr column} {
        for {set row -$ring} {$row <= $ring} {incr row} {
            set xc [expr {$column * $mim_pitch_x}]
            set yc [expr {$row * $mim_pitch_y}]
            place $mim_unit $xc $yc
            set letter [mim_letter $column $row]
            if {$letter in {D R}} {
                # dummy: both plates on vss
                rect metal4 [expr {$xc - 0.2}] [expr {$yc - 0.3}] [expr {$xc + 6.35}] [expr {$yc + 0.3}]
            } else {
                set net [mim_net $letter top]
                set x_line [expr {$column * $mim_pitch_x - 9.3 - 0.8 * [lsearch [dict get $channel_lines $column] $net]}]
                set y [expr {$yc - 3.0}]
                hwire metal4 $y [expr {$xc - 0.73}] [expr {$xc - 8.32}] 0.4
                via3 [expr {$xc - 8.32}] $y
                hwire metal3 $y [expr {$xc - 8.32}] $x_line 0.4
                via3 $x_line $y
                dict lappend spans [list $x_line $net] $y
            }
            set net [mim_net $letter bottom]
            set next [expr {$column + 1}]
            set x_line [expr {$next * $mim_pitch_x - 9.3 - 0.8 * [lsearch [dict get $channel_lines $next] $net]}]
            set y [expr {$yc + 3.0}]
            hwire metal3 $y [expr {$xc + 6.35}] $x_line 0.4
            via3 $x_line $y
            dict lappend spans [list $x_line $net] $y
        }
    }

    # lines from their last unit to the buses
    dict for {key ys} $spans {
        lassign $key x net
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        foreach {side buses} $mim_buses {
            foreach {bus offset} $buses {
                if {$bus ne $net} continue
                set y [expr {$side eq "top" ? $edge + $offset : -$edge - $offset}]
                set low [expr {min($low, $y)}]
                set high [expr {max($high, $y)}]
                via3 $x $y
            }
        }
        vwire metal4 $x [expr {$low - 0.3}] [expr {$high + 0.3}] 0.3
    }
    set ::mim [dict create edge $edge left [expr {-5 * $mim_pitch_x - 7.0}] \
        right [expr {6 * $mim_pitch_x - 9.3 - 1.6 + 0.5}]]
}

# section assembly
# Rows of units left to right from x = 0, the I rows above the array and the Q rows below, mirrored.
# The straps of rows, blocks and buses run left to a column of metal4 trunks, one a net, where each
# meets its own trunk in a via3; the ports are labelled on the trunks.
set row_pitch 67.5
set row_base 80.5

proc trunk_via {net x_from y} {
    global trunk_x trunk_span port_spot
    if {![dict exists $trunk_x $net]} {
        if {![dict exists $port_spot $net]} { dict set port_spot $net [list $x_from $y] }
        return
    }
    set x [dict get $trunk_x $net]
    if {[dict exists $trunk_span $net]} {
        foreach other [dict get $trunk_span $net] {
            if {abs($other - $y) < 0.7} { hwire metal3 $y $x $x_from 0.6; return }
        }
    }
    hwire metal3 $y $x $x_from 0.6
    via3 $x $y
    dict lappend trunk_span $net $y
}

proc row_level {y_base flip strap} {
    return [expr {$y_base + $flip * [dict get $::unit_straps $strap]}]
}

# gm row: units at 20 um from x = 0, groups of {count inp inn}; aux lists spare tracks for the
# inputs of groups away from the left end
proc draw_row {y_base flip order nodes groups channel} {
    global unit_straps unit_width
    set f $flip
    set orient [expr {$f < 0 ? "v" : ""}]
    set units 0
    foreach group $groups { incr units [lindex $group 0] }
    set length [expr {$units * $unit_width}]

    # one tap ring about the row
    set y_low [expr {$y_base + $f * -1.3}]
    set y_high [expr {$y_base + $f * 65.6}]
    foreach {x1 y1 x2 y2} [list -1.3 $y_low [expr {$length + 1.3}] [expr {$y_low + $f * 0.42}] \
            -1.3 $y_high [expr {$length + 1.3}] [expr {$y_high - $f * 0.42}] \
            -1.3 $y_low -0.88 $y_high [expr {$length + 0.88}] $y_low [expr {$length + 1.3}] $y_high] {
        rect psubdiff $x1 $y1 $x2 $y2
        set a [expr {min($x1, $x2) + 0.125}]; set b [expr {max($x1, $x2) - 0.125}]
        set c [expr {min($y1, $y2) + 0.125}]; set d [expr {max($y1, $y2) - 0.125}]
        rect psubdiffcont $a $c $b $d
        rect locali [expr {$a - 0.08}] [expr {$c - 0.08}] [expr {$b + 0.08}] [expr {$d + 0.08}]
        rect viali $a $c $b $d
        rect metal1 [expr {$a - 0.06}] [expr {$c - 0.06}] [expr {$b + 0.06}] [expr {$d + 0.06}]
    }
    foreach strap {vss3 vss4} { stack -1.09 [row_level $y_base $f $strap] }

    # units, then the input straps bridged inside each group and the damping inputs tied to the node
    set x 0.0
    set aux_track 0
    foreach group $groups {
        lassign $group count inp inn
        set x_start $x
        for {set k 0} {$k < $count} {incr k} {
            place ${::section}_unit_$order [expr {$x + $unit_width / 2}] $y_base $orient
            set x [expr {$x + $unit_width}]
        }
        foreach net $::group_straps {
            hwire metal3 [row_level $y_base $f $net] [expr {$x_start + 0.4}] [expr {$x - 0.4}] 0.6
        }
        if {$x_start == 0.0} {
            foreach net {inp inn} name [list $inp $inn] { trunk_via $name 0.4 [row_level $y_base $f $net] }
        } elseif {$inp in $nodes} {
            # damping: inp is the n node and inn the p node of this row
            foreach net {inp inn} name [list $inp $inn] shift {1.0 3.0} {
                set strap [expr {[lsearch $nodes $name] == [lsearch {pn np} $order] ? "node_upper" : "node_lower"}]
                set xj [expr {$x_start + $shift}]
                via3 $xj [row_level $y_base $f $net]
                via3 $xj [row_level $y_base $f $strap]
                vwire metal4 $xj [row_level $y_base $f $net] [row_level $y_base $f $strap] 0.6
            }
        } else {
            foreach net {inp inn} name [list $inp $inn] {
                set y_aux [expr {$y_base + $f * (14.0 - $aux_track)}]
                set xj [expr {$x_start + 1.0 + 2.0 * $aux_track}]
                hwire metal3 $y_aux -0.4 [expr {$xj + 0.3}] 0.6
                via3 $xj $y_aux
                via3 $xj [row_level $y_base $f $net]
                vwire metal4 $xj $y_aux [row_level $y_base $f $net] 0.6
                trunk_via $name -0.4 $y_aux
                incr aux_track
            }
        }
    }

    # the row's straps to the trunks
    lassign $nodes p n
    set upper [expr {$order eq "pn" ? $p : $n}]
    set lower [expr {$order eq "pn" ? $n : $p}]
    set map [list vdd vdd vbp vbp vss3 vss vss4 vss node_upper $upper \
        node_lower $lower vbn vbn trim0 trim0 trim1 trim1 trim2 trim2 trim3 trim3]
    dict for {strap net} $map {
        hwire metal3 [row_level $y_base $f $strap] -1.5 0 0.6
        trunk_via $net -1.5 [row_level $y_base $f $strap]
    }
    return $length
}

# the switch and CMFB block of one channel, with the section's nets
proc channel_block {name chan node pairs} {
    global cmfb_bank switch_nmos switch_pmos switch_bank
    lassign [cmfb_entries] cmfb_nmos cmfb_pmos
    set names [list outp ${node}_${chan}_p outn ${node}_${chan}_n ctl_out cm_${chan}_out casc casc_$chan \
        deg_p deg_p_$chan deg_n deg_n_$chan tail_a ${chan}_tail_a tail_b ${chan}_tail_b fold ${chan}_fold \
        pbias ${chan}_pbias deg_d ${chan}_deg_d]
    proc rename {entries names} {
        lmap entry $entries {
            lassign $entry model w l nf strips gate
            list $model $w $l $nf [lmap net $strips { expr {[dict exists $names $net] ? [dict get $names $net] : $net} }] \
                [expr {[dict exists $names $gate] ? [dict get $names $gate] : $gate}]
        }
    }
    set bank [lmap net $cmfb_bank { expr {[dict exists $names $net] ? [dict get $names $net] : $net} }]
    set foot [lrange $bank [lsearch $bank casc_$chan] end]
    set bank [lrange $bank 0 [expr {[lsearch $bank casc_$chan] - 1}]]
    set nmos_first {}
    set nmos_last {}
    set pmos {}
    foreach pair $pairs {
        lassign $pair kind side
        if {$kind eq "x"} {
            set map [list line gx_${chan}_$side control xcouple_off keep keep_x_$chan$side \
                from ${node}_${chan}_$side spare series_x_$chan${side}_b]
        } else {
            set map [list line gin_${chan}_$side control inputs_short keep keep_in_$chan$side \
                from in_${chan}_$side spare series_in_$chan${side}_b]
        }
        foreach net $switch_bank {
            set net [expr {[dict exists $map $net] ? [dict get $map $net] : $net}]
            if {$net ni $bank && $net ni $foot} { lappend bank $net }
        }
        if {$kind eq "x"} {
            lappend nmos_first {*}[rename $switch_nmos $map]
        } else {
            lappend nmos_last {*}[rename $switch_nmos $map]
        }
        lappend pmos {*}[rename $switch_pmos $map]
    }
    set transistors [lrange $cmfb_nmos 0 8]
    set resistors [lrange $cmfb_nmos 9 end]
    set nmos [concat [rename $transistors $names] $nmos_first $nmos_last [rename $resistors $names]]
    set pmos [concat [rename $cmfb_pmos $names] $pmos]
    set bank [concat $bank $foot]
    block_devices $nmos $pmos
    draw_block $name $bank $nmos $pmos
    return $bank
}

proc draw_section {cell} {
    global trunk_x trunk_span block unit_width row_pitch row_base mim mim_buses unit_straps
    set ::section $cell

    if {$cell eq "pp_section1"} {
        set node n1
        set units 29
        set rows {
            {{9 gx_q_n gx_q_p} {3 n1_i_n n1_i_p} {3 n2_i_n n2_i_p}}
            {{8 gx_q_n gx_q_p} {6 gin_i_p gin_i_n}}
        }
        set pairs {{x p} {x n} {in p} {in n}}
        set ports {in_i_p in_i_n in_q_p in_q_n n1_i_p n1_i_n n1_q_p n1_q_n n2_i_p n2_i_n n2_q_p n2_q_n
            trim0 trim1 trim2 trim3 vbn vbp vcm xcouple_off inputs_short cm_i_out cm_i_in cm_q_out cm_q_in vdd vss}
    } else {
        set node out
        set units 23
        set rows {
            {{9 gx_q_n gx_q_p} {3 n1_i_p n1_i_n}}
            {{8 gx_q_n gx_q_p} {3 out_i_n out_i_p}}
        }
        set pairs {{x p} {x n}}
        set ports {n1_i_p n1_i_n n1_q_p n1_q_n out_i_p out_i_n out_q_p out_q_n
            trim0 trim1 trim2 trim3 vbn vbp vcm xcouple_off cm_i_out cm_i_in cm_q_out cm_q_in vdd vss}
    }

    # trunks, nearest first; an I net and its Q twin share one x, the I one above the array. The
    # node trunks stand between the vss and vdd trunks, which run past both their ends, so that p and
    # n have like neighbours over their whole length.
    set order [list vss ${node}_CH_p ${node}_CH_n vdd casc_CH cm_CH_in \
        vbp vbn trim0 trim1 trim2 trim3 gx_i_p gx_i_n gx_q_p gx_q_n vcm xcouple_off]
    if {$cell eq "pp_section1"} { lappend order inputs_short gin_CH_p gin_CH_n }
    set trunk_x {}
    set trunk_span {}
    set ::port_spot {}
    set x -2.5
    foreach net $order {
        if {[string match *CH* $net]} {
            foreach chan {i q} { dict set trunk_x [string map [list CH $chan] $net] $x }
        } else {
            dict set trunk_x $net $x
        }
        set x [expr {$x - 1.0}]
    }
    set left [expr {$x - 0.5}]
    set ::reaching [concat [dict keys $trunk_x] $ports]

    # blocks of I above the centre line and of Q below it: the CMFB and switch block from the
    # centre line out, then the sink block turned over, its resistors beside the other block's
    # transistors and left of RD, then the rows, which move out if the blocks need it
    foreach chan {i q} {
        set bank [channel_block ${cell}_block_$chan $chan $node [lmap pair $pairs { list {*}$pair }]]
        set ::bank_$chan $bank
        sink_block ${cell}_sink_$chan $chan $node $units
    }
    load $cell
    set main $block(${cell}_block_i)
    set sinks $block(${cell}_sink_i)
    set y_main [expr {ceil((0.8 - [dict get $main bottom]) * 100) / 100.0}]
    if {[dict get $sinks right] + 1.0 <= [dict get $main x_resistor]} {
        set below [dict get $main device_top]
    } else {
        set below [dict get $main top]
    }
    set y_sink [expr {ceil(($y_main + $below + 1.0 + [dict get $sinks top]) * 100) / 100.0}]
    set row_base [expr {max($row_base, ceil(($y_sink - [dict get $sinks bottom] + 1.8) * 10) / 10.0)}]
    foreach chan {i q} f {1 -1} {
        foreach kind {block sink} y [list $y_main $y_sink] turn {1 -1} {
            set name ${cell}_${kind}_$chan
            place $name 0 [expr {$f * $y}] [expr {$f * $turn < 0 ? "v" : ""}]
            dict for {net level} [dict get $block($name) level] {
                trunk_via $net -0.4 [expr {$f * ($y + $turn * $level)}]
            }
        }
    }

    # rows clear of the array's buses
    # The foot of a row holds no metal3 or metal4 below its lowest strap, so section 1's taller array
    # runs its buses and its outer dummy units under that foot to keep the section's height.
    set row_base [expr {max($row_base, [dict get $mim edge] - 1.3)}]

    # rows: I above, Q mirrored below; pn and np in alternate rows
    set bases {}
    foreach chan {i q} f {1 -1} other {q i} {
        set index 0
        foreach groups $rows order {pn np} {
            set groups [lmap group $groups {
                lassign $group count inp inn
                list $count [string map [list _i_ _${chan}_ _q_ _${other}_] $inp] \
                    [string map [list _i_ _${chan}_ _q_ _${other}_] $inn]
            }]
            # the Q channel's Gx cells take I with the sign of the cross-coupling turned
            if {$chan eq "q"} {
                set groups [lmap group $groups {
                    lassign $group count inp inn
                    if {[string match gx_* $inp]} { list $count $inn $inp } else { list $count $inp $inn }
                }]
            }
            set y_base [expr {$f * ($row_base + (1 - $index) * $row_pitch)}]
            draw_row $y_base $f $order [list ${node}_${chan}_p ${node}_${chan}_n] $groups $chan
            lappend bases $y_base
            incr index
        }

        # the Gx group stands at the left of both rows and its own nets join from row to row
        lassign $bases upper lower
        set bases {}
        set xj 1.0
        foreach strap [lrange $::group_straps 2 end] {
            set y1 [row_level $upper $f $strap]
            set y2 [row_level $lower $f $strap]
            via3 $xj $y1
            via3 $xj $y2
            vwire metal4 $xj $y1 $y2 0.6
            set xj [expr {$xj + 1.2}]
        }
    }

    # the array right of the blocks, its buses to the trunks
    set length 0.0
    foreach groups $rows {
        set count 0
        foreach group $groups { incr count [lindex $group 0] }
        set length [expr {max($length, $count * $unit_width)}]
    }
    set block_right [expr {max([dict get $block(${cell}_block_i) right], [dict get $block(${cell}_block_q) right])}]
    set x_array [expr {max($length - [dict get $mim right], $block_right + 1.0 - [dict get $mim left])}]
    place ${cell}_mim_array $x_array 0
    set edge [dict get $mim edge]
    foreach {side buses} $mim_buses f {1 -1} {
        foreach {bus offset} $buses {
            set y [expr {$f * ($edge + $offset)}]
            set net [expr {$bus eq "vss" ? "vss" : "${node}_[string index $bus 0]_[string index $bus 1]"}]
            hwire metal3 $y [dict get $trunk_x $net] [expr {$x_array + [dict get $mim right]}] 0.6
            trunk_via $net [expr {$x_array + [dict get $mim left]}] $y
        }
    }

    # trunks and port labels
    dict for {net ys} $trunk_span {
        set x [dict get $trunk_x $net]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        vwire metal4 $x [expr {$low - 0.3}] [expr {$high + 0.3}] 0.4
        if {$net in $ports} {
            label_port $net metal4 [expr {$x - 0.2}] [expr {$high - 0.3}] [expr {$x + 0.2}] [expr {$high + 0.3}]
        }
    }
    # ports without a trunk are labelled where their strap starts
    foreach port $ports {
        if {[dict exists $trunk_span $port]} continue
        if {![dict exists $::port_spot $port]} { error "$cell: port $port is not drawn" }
        lassign [dict get $::port_spot $port] x y
        label_port $port metal3 $x [expr {$y - 0.3}] [expr {$x + 0.6}] [expr {$y + 0.3}]
    }
}

# both sections
# Magic returns 0 after an error in its script, so every failure leaves through exit 1.
if {[catch {
    # One section a run (SECTION in the environment): a device cell that has been written to one
    # GDS file loses its RPM layer in the next.
    if {![info exists ::env(SECTION)] || $::env(SECTION) ni {pp_section1 pp_section2}} {
        error "SECTION must be pp_section1 or pp_section2"
    }
    foreach cell [list $::env(SECTION)] {
        unit_devices
        set mim_unit [device cap_mim_m3_1 w 11.6 l 11.6 ccov 10 bconnect 0]
        draw_unit ${cell}_unit_pn pn
        draw_unit ${cell}_unit_np np
        if {$cell eq "pp_section1"} {
            set mim_map $mim_map_section1
            set channel_lines $channel_lines_section1
        }
        draw_mim_array ${cell}_mim_array
        draw_section $cell
        load $cell
        select top cell
        cif ostyle gdsii
        gds write $outdir/$cell.gds
        set size [box size]
        puts [format "%s: %.1f um x %.1f um, GDS in build/layout/%s.gds" $cell \
            [expr {[lindex $size 0] / 200.0}] [expr {[lindex $size 1] / 200.0}] $cell]
    }

    # Magic DRC after both GDS files are written, because a DRC run before the write loses the
    # resistors' RPM layer
    drc on
    drc style drc(full)
    set dirty {}
    foreach cell [list $::env(SECTION)] {
        load $cell
        select top cell
        drc check
        drc catchup
        set errors [drc list count total]
        puts "$cell: $errors Magic DRC errors"
        if {$errors != 0} {
            foreach {why boxes} [drc listall why] {
                set places [lmap box [lrange $boxes 0 2] { lmap v $box { expr {$v / 200.0} } }]
                puts "  $why: [llength $boxes], first at $places"
            }
            lappend dirty $cell
        }
    }
    if {$dirty ne ""} { error "Magic DRC is not clean in $dirty" }
} message]} {
    puts stderr "pp_sections: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
