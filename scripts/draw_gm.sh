#!/bin/bash
# Types out xschem/pp_gm.sch: bash scripts/draw_gm.sh > xschem/pp_gm.sch
n=0
lab() { n=$((n+1)); echo "C {lab_pin.sym} $1 $2 0 $4 {name=l$n lab=$3}"; }
fet() { # kind name x y W L d g s b
  local kind=$1 name=$2 x=$3 y=$4 w=$5 l=$6 d=$7 g=$8 s=$9 b=${10}
  cat <<E
C {sky130_fd_pr/${kind}_01v8.sym} $x $y 0 0 {name=$name
L=$l
W=$w
nf=1
mult="'units'"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=${kind}_01v8
spiceprefix=X
}
E
  if [ $kind = nfet ]; then
    lab $((x+20)) $((y-30)) $d 1; lab $((x-20)) $y $g 0; lab $((x+20)) $((y+30)) $s 1; lab $((x+20)) $y $b 1
  else
    lab $((x+20)) $((y+30)) $d 1; lab $((x-20)) $y $g 0; lab $((x+20)) $((y-30)) $s 1; lab $((x+20)) $y $b 1
  fi
}
res() { # name x y L p m
  cat <<E
C {sky130_fd_pr/res_high_po.sym} $2 $3 0 0 {name=$1
W=1
L=$4
model=res_high_po
spiceprefix=X
mult="'units'"}
E
  lab $2 $(($3-30)) $5 1; lab $2 $(($3+30)) $6 1; lab $(($2-20)) $3 vss 0
}
note() { echo "T {$3} $1 $2 0 0 0.2 0.2 {}"; }

cat <<E
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {degenerated NMOS pair, unit cell} 0 -300 0 0 0.4 0.4 {}
T {typed out by scripts/draw_gm.sh} 0 -230 0 0 0.15 0.15 {}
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
C {iopin.sym} 40 -20 0 0 {name=p12 lab=vss}

T {loads} 0 40 0 0 0.3 0.3 {}
E
fet pfet M5 100 120 8 4 outp vbp vdd vdd
fet pfet M6 400 120 8 4 outn vbp vdd vdd
note 160 90 "interface load, 1.15 I_t at vbp. L = 4 keeps gds small with 29 units on a node"
cat <<E

T {input pair} 0 220 0 0 0.3 0.3 {}
E
fet nfet M1 100 300 1 2 outn inp sp vss
fet nfet M2 400 300 1 2 outp inn sn vss
note 160 270 "interface pair at the density of the bias core. inp drives outn, so the cell is positive"
cat <<E

T {split tails} 0 400 0 0 0.3 0.3 {}
E
fet nfet M3 100 480 2 4 sp vbn vss vss
fet nfet M4 400 480 2 4 sn vbn vss vss
note 160 450 "interface tail, I_t at vbn. One per side leaves the ladder to set the degeneration"
cat <<E

T {degeneration ladder, R = (33 - code) r_s, r_s = 3.6 k} 700 -40 0 0 0.3 0.3 {}
E
res R1 760 60 98.58 sp ta
res R2 760 160 9.91 ta tb
res R3 760 260 21.0 tb tc
res R4 760 360 43.17 tc td
res R5 760 460 87.5 td te
res R6 760 560 98.58 te sn
note 800 20 "9 r_s, half the fixed part on each side"
note 700 660 "r_s = 3.6 k puts gm Rs near 1 at code 9 (gm_unit at tt, schematic: 0.99, G = 5.25 uS)"
note 800 160 "1 r_s"
note 800 260 "2 r_s"
note 800 360 "4 r_s"
note 800 460 "8 r_s"
note 800 560 "9 r_s"
note 700 620 "L = (n r_s - 380) / 324.8 um at W = 1, fitted from two lengths at tt (schematic). Each piece absorbs its own 380 ohm of heads"
cat <<E

T {trim switches, trim_k high shorts 2^k r_s} 1100 -40 0 0 0.3 0.3 {}
E
fet nfet M7 1200 160 8 0.15 ta trim0 tb vss
fet nfet M8 1200 260 8 0.15 tb trim1 tc vss
fet nfet M9 1200 360 8 0.15 tc trim2 td vss
fet nfet M10 1200 460 8 0.15 td trim3 te vss
note 1260 300 "Gate at vdd with the ladder near 0.3 V gives 106 ohm at ss, -40 C, 1.71 V, low R (gm_unit run, schematic), 3.4 % of r_s"
