#!/usr/bin/env tclsh
# Types out xschem/pp_bias.sch: tclsh scripts/draw_bias.tcl ?name=value ...? > xschem/pp_bias.sch

source [file join [file dirname [info script]] schematic_common.tcl]

# sizes; any of them can be set on the command line as name=value
array set parameter {
    pl 8  pw 16
    w1 6  l1 12  n1 2  k 4
    rl 2.07  rw 0.69
    sw 20
    suw 0.42  sul 4  dtw 2  dtl 0.5  injw 4  injl 0.5
    nn 2  np 8  sinkw 4.20
    kick 1  mjw 0.5  mjl 1  mkw 1  mkl 1
    nc 2  ncp 2  ra 13  rb 22  dl 61  dw 0.35  cw 10
}
foreach argument $argv {
    if {![regexp {^(\w+)=(\S+)$} $argument -> name value] || ![info exists parameter($name)]} {
        puts stderr "draw_bias: unknown argument '$argument'"
        exit 1
    }
    set parameter($name) $value
}
foreach {name value} [array get parameter] { set $name $value }
foreach {name width} {rw 0.69 dw 0.35} {
    if {[set $name] ni {0.35 0.69}} {
        puts stderr "draw_bias: $name must be 0.35 or 0.69, the widths of the kit's fixed-width res_high_po"
        exit 1
    }
}

set sheet ""
set label_count 0

proc put {text} {
    append ::sheet $text
}

proc label {x y net {right 1}} {
    incr ::label_count
    set flip [expr {$right ? "0 1" : "0 0"}]
    put "C {lab_pin.sym} $x $y $flip {name=l$::label_count lab=$net}\n"
}

proc note {x y text {size 0.2}} {
    put "T {$text} $x $y 0 0 $size $size {}\n"
}

proc fet {model name x y w l mult drain gate source body {comment {}}} {
    put "[kit_mos $model $name $x $y $w $l $mult]\n"
    if {[string index $model 0] eq "n"} {
        label [expr {$x + 20}] [expr {$y - 30}] $drain
        label [expr {$x + 20}] [expr {$y + 30}] $source
    } else {
        label [expr {$x + 20}] [expr {$y + 30}] $drain
        label [expr {$x + 20}] [expr {$y - 30}] $source
    }
    label [expr {$x - 20}] $y $gate 0
    label [expr {$x + 20}] $y $body
    if {$comment ne ""} { note [expr {$x + 60}] [expr {$y - 20}] $comment }
}

# kit's fixed-width res_high_po, netlisted with L and mult only
proc resistor {name x y width l plus minus {comment {}}} {
    set model res_high_po_[string map {. p} [format %.2f $width]]
    put "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name
L=$l
model=$model
spiceprefix=X
mult=1}
"
    label $x [expr {$y - 30}] $plus
    label $x [expr {$y + 30}] $minus
    label [expr {$x - 20}] $y vss 0
    if {$comment ne ""} { note [expr {$x + 60}] [expr {$y - 20}] $comment }
}

proc capacitor {name x y w l top bottom {comment {}}} {
    put "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$w L=$l MF=1 spiceprefix=X}\n"
    label $x [expr {$y - 30}] $top
    label $x [expr {$y + 30}] $bottom
    if {$comment ne ""} { note [expr {$x + 60}] [expr {$y - 20}] $comment }
}

# copies parallel strings of count resistors from plus to minus, inner nodes prefix<copy>[0] upwards
# Each device is its own instance with mult=1, because m on the kit's fixed-width wrapper is lost
# once the wrapper sits inside pp_bias.
proc chain {name x y width l count plus minus prefix copies {comment {}}} {
    for {set copy 0} {$copy < $copies} {incr copy} {
        set suffix [expr {$copies > 1 ? [string index abcdefgh $copy] : ""}]
        set at [expr {$y + 140 * $copy}]
        if {$count == 1} {
            resistor $name$suffix $x $at $width $l $plus $minus $comment
        } else {
            set last [expr {$count - 2}]
            set nodes "$prefix$suffix\[$last:0\]"
            resistor "$name$suffix\[[expr {$count - 1}]:0\]" $x $at $width $l "$plus,$nodes" "$nodes,$minus" $comment
        }
        set comment {}
    }
}

put "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
note 0 -420 "constant-gm bias with trimmed resistor, start-up and vcm replica" 0.4
note 0 -380 "typed out by scripts/draw_bias.tcl" 0.15
set index 0
foreach {kind net} {ipin trim0 ipin trim1 ipin trim2 ipin trim3 opin vbn opin vbp opin vcm iopin vdd iopin vss} {
    put "C {$kind.sym} 40 [expr {-360 + 20 * $index}] 0 0 {name=p[incr index] lab=$net}\n"
}

# core
note 0 -100 "beta-multiplier core" 0.3
fet nfet_01v8 M1 100 100 $w1 $l1 $n1 ng ng vss vss "$n1 pair devices at I_t, large for matching"
fet nfet_01v8 M2 100 260 $w1 $l1 [expr {$k * $n1}] nd ng rtop vss "K = $k"
fet pfet_01v8 M3 400 100 $pw $pl $n1 nd nd vdd vdd "same unit as M4"
fet pfet_01v8 M4 400 260 $pw $pl $n1 ng nd vdd vdd "mirror unit: the load device at I_t"

# trimmed resistor, R = (fixed + 15 - code) units
set total [expr {$trim_fixed + [tcl::mathop::+ {*}$trim_segments]}]
note 0 420 "R = ($total - code) units of res_high_po" 0.3
set segment_nodes {s8 s4 s2 s1}
chain RF 100 500 $rw $rl $trim_fixed rtop s8 f $n1 "fixed $trim_fixed units"
set x 300
foreach size [lreverse $trim_segments] node $segment_nodes next [concat [lrange $segment_nodes 1 end] vss] \
        prefix {e d c b} {
    set comment [expr {$size == 1 ? "unit: $n1 strings in parallel, L sets I_t at code 9" : "$size units"}]
    chain R$size $x 500 $rw $rl $size $node $next $prefix $n1 $comment
    incr x 200
}
set x 300
foreach bit {3 2 1 0} node $segment_nodes next [concat [lrange $segment_nodes 1 end] vss] {
    set comment [expr {$bit == 0 ? "wide, so its on-resistance is small beside a unit" : "as MT0"}]
    fet nfet_01v8 MT$bit $x 700 $sw 0.15 1 $node trim$bit $next vss $comment
    incr x 200
}

# start-up
note 700 -100 "start-up" 0.3
fet pfet_01v8 MS1 800 20 $suw $sul 1 su ng vdd vdd "weak, and off once ng is up"
fet nfet_01v8 MS2 800 140 $dtw $dtl 1 su ng vss vss "outweighs MS1 well before ng is up"
fet nfet_01v8 MS3 800 260 $injw $injl 1 nd su vss vss "pulls the PMOS gates down while the core is off"

# vbn
note 1200 -100 "vbn" 0.3
fet pfet_01v8 M5 1300 20 $pw $pl $nn vbn nd vdd vdd "$nn I_t"
fet nfet_01v8 M6 1300 180 $tail_w $tail_l $nn vbn vbn vss vss "tail device copies at $nn I_t"

# vbp
note 1700 -100 "vbp" 0.3
fet nfet_01v8 M7 1800 180 $sinkw $tail_l $np vbp vbn vss vss "W $sinkw against $tail_w, so the loads carry 1.07 I_t with their drains at vcm; $np units keep their mismatch well inside that excess at ss, -40 C"
fet pfet_01v8 M8 1800 20 8 4 $np vbp vbp vdd vdd "load device copies for about 40 pF of load gates, slewed by the kick below"

if {$kick} {
    note 1700 800 "vbp slew boost" 0.3
    fet pfet_01v8 MQ 1800 900 8 4 1 kj vbp vdd vdd "load copy, conducts only once vbp is near its final value"
    fet nfet_01v8 MJ 1800 1020 $mjw $mjl 1 kj vbn vss vss "small sink, so kj goes high well before vbp settles"
    fet pfet_01v8 MI1 2300 900 0.42 0.5 1 kg kj vdd vdd "inverter"
    fet nfet_01v8 MI2 2300 1020 0.42 0.5 1 kg kj vss vss "inverter"
    fet nfet_01v8 MK 2300 1140 $mkw $mkl 1 vbp kg vss vss "pulls vbp down at power-up, then off; L $mkl keeps its undershoot small for the $np I_t copies"
}

# vcm
note 2200 -100 "vcm" 0.3
fet pfet_01v8 M9 2300 20 $pw $pl $ncp vcm nd vdd vdd "$ncp I_t, a small part of it goes to the divider"
fet nfet_01v8 M10 2300 180 1 2 $nc vcm vcm vs vss "pair replica, source at the tail voltage of the cells"
fet nfet_01v8 M11 2300 340 2 4 $nc vs vg vss vss \
    "vcm reference with its gate on the divider, so vcm = vgs(I_t) / [format %.3f [expr {double($rb) / ($ra + $rb)}]]"
chain RA 2600 180 $dw $dl $ra vcm vg a 1 \
    "$ra units: vcm about 70 mV below 15 units, which the loads need at ss, 85 C, code 15"
chain RB 2600 340 $dw $dl $rb vg vss b 1 "$rb of [expr {$ra + $rb}] units"
capacitor CA 2800 180 $cw $cw vcm vg "cancels the divider pole at vg"

puts -nonewline $sheet
