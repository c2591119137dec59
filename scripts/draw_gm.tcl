#!/usr/bin/env tclsh
# Types out xschem/pp_gm.sch: tclsh scripts/draw_gm.tcl > xschem/pp_gm.sch

source [file join [file dirname [info script]] schematic_common.tcl]

# trim pattern, in units of r_s
set r_s 4407
# Three units less than the bias's fixed part, with r_s raised so that code 14 keeps the R of 15
# units of 3.856 k and ss, 85 C still trims there. The low codes that the cold corners pick then
# carry more degeneration than the bias ratio alone would give, which IM3 at ss, -40 C needs.
set fixed_units [expr {$trim_fixed - 3}]
set segment_units $trim_segments

# res_high_po_0p69 at tt, 27 C: R = head + per_um L (two lengths, schematic)
set head_ohm 525.7
set per_um_ohm 470.98

set label 0

proc label {x y net flip} {
    global label
    incr label
    puts "C {lab_pin.sym} $x $y 0 $flip {name=l$label lab=$net}"
}

proc note {x y text} {
    puts "T {$text} $x $y 0 0 0.2 0.2 {}"
}

proc title {x y text} {
    puts ""
    puts "T {$text} $x $y 0 0 0.3 0.3 {}"
}

proc fet {kind name x y w l drain gate source bulk} {
    puts [kit_mos ${kind}_01v8 $name $x $y $w $l "\"'units'\""]
    set drain_y [expr {$kind eq "nfet" ? $y - 30 : $y + 30}]
    set source_y [expr {2 * $y - $drain_y}]
    label [expr {$x + 20}] $drain_y $drain 1
    label [expr {$x - 20}] $y $gate 0
    label [expr {$x + 20}] $source_y $source 1
    label [expr {$x + 20}] $y $bulk 1
}

# length for n r_s on the 10 nm grid
proc length {units} {
    global r_s head_ohm per_um_ohm
    set l [expr {($units * $r_s - $head_ohm) / $per_um_ohm}]
    return [format %.2f $l]
}

proc res {name x y units top bottom} {
    puts "C {sky130_fd_pr/res_high_po_0p69.sym} $x $y 0 0 {name=$name
L=[length $units]
model=res_high_po_0p69
spiceprefix=X
mult=\"'units'\"}"
    label $x [expr {$y - 30}] $top 1
    label $x [expr {$y + 30}] $bottom 1
    label [expr {$x - 20}] $y vss 0
}

puts {v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {degenerated NMOS pair, unit cell} 0 -300 0 0 0.4 0.4 {}
T {typed out by scripts/draw_gm.tcl} 0 -230 0 0 0.15 0.15 {}
T {G = gm / (2 (1 + gm Rs)), Rs = half the ladder} 0 -260 0 0 0.25 0.25 {}
C {ipin.sym} 40 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} 40 -180 0 0 {name=p2 lab=inn}
C {opin.sym} 160 -200 0 0 {name=p3 lab=outp}
C {opin.sym} 160 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} 40 -160 0 0 {name=p5 lab=trim0}
C {ipin.sym} 40 -140 0 0 {name=p6 lab=trim1}
C {ipin.sym} 40 -120 0 0 {name=p7 lab=trim2}
C {ipin.sym} 40 -100 0 0 {name=p8 lab=trim3}
C {ipin.sym} 40 -80 0 0 {name=p9 lab=vbn}
C {ipin.sym} 40 -60 0 0 {name=p10 lab=vbp}
C {iopin.sym} 40 -40 0 0 {name=p11 lab=vdd}
C {iopin.sym} 40 -20 0 0 {name=p12 lab=vss}}

title 0 40 loads
fet pfet M5 100 120 8 4 outp vbp vdd vdd
fet pfet M6 400 120 8 4 outn vbp vdd vdd
note 160 90 "interface load, 1.07 I_t at vbp. L = 4 keeps gds small with 29 units on a node"

title 0 220 "input pair"
fet nfet M1 100 300 1.25 2.5 outn inp sp vss
fet nfet M2 400 300 1.25 2.5 outp inn sn vss
note 160 270 "interface pair, W/L of the bias core at 1.6 times its area: less flicker noise and output conductance. Longer pairs raise the passband gain and IM3 cold. inp drives outn, so the cell is positive"

title 0 400 "common tail"
puts [kit_mos nfet_01v8 M3 100 480 $tail_w $tail_l "\"'2*units'\""]
label 120 450 tail 1
label 80 480 vbn 0
label 120 510 vss 1
label 120 480 vss 1
note 160 450 "2 I_t at vbn, two tail units a cell unit. Its noise is common mode and leaves the differential output. W/L 4 puts Vdsat near 0.1 V at ss, 85 C, which pays for the drop across a half-ladder"

# two half-ladders from the pair sources to the tail: half the fixed part, then the
# segments at half weight, largest first, so the switches sit at the low end next to the tail
set total [expr {$fixed_units}]
foreach units $segment_units { incr total $units }
set half_fixed [expr {$fixed_units / 2.0}]
set switch_w 16

title 700 -40 "half-ladders, R = ($total - code) r_s between sp and sn, r_s = [expr {$r_s / 1000.0}] k"
set y 60
foreach side {p n} {
    set top s$side
    res R${side}F 760 $y $half_fixed $top ${side}[llength $segment_units]
    note 800 [expr {$y - 20}] "$half_fixed r_s, half the fixed part"
    incr y 100
    for {set k [expr {[llength $segment_units] - 1}]} {$k >= 0} {incr k -1} {
        set units [lindex $segment_units $k]
        set upper ${side}[expr {$k + 1}]
        set lower [expr {$k == 0 ? "tail" : "${side}$k"}]
        if {$units == 1} {
            # half of r_s as two whole pieces in parallel, the bias's own unit piece
            res R${side}${k}a 760 $y 1 $upper $lower
            res R${side}${k}b 860 $y 1 $upper $lower
            note 900 [expr {$y - 20}] "r_s / 2, two pieces of r_s in parallel"
        } else {
            res R${side}$k 760 $y [expr {$units / 2}] $upper $lower
            note 800 [expr {$y - 20}] "[expr {$units / 2}] r_s"
        }
        fet nfet M${side}T$k 1200 $y $switch_w 0.15 $upper trim$k $lower vss
        incr y 100
    }
}
note 700 [expr {$y + 60}] "L = (n r_s - $head_ohm) / $per_um_ohm um for res_high_po_0p69, fitted from two lengths at tt, 27 C (schematic). Each piece absorbs its own heads"
note 700 [expr {$y + 100}] "$fixed_units fixed units of r_s = [expr {$r_s / 1000.0}] k: code 14 has the R of 15 units of 3.856 k, code 1 has 6.4 % more. 15 units of 3.856 k gave gm Rs 0.97 at code 9 (gm_unit at tt, schematic)"
note 1260 [expr {$y + 60}] "The two switches of a bit are in series across the ladder, so each is W $switch_w. Next to the tail the gate at vdd gives 45 ohm at ss, -40 C, 1.71 V (gm_unit run, schematic), the pair 2.3 % of r_s"
