v {xschem version=3.4.5 file_version=1.2}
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
C {iopin.sym} 40 -20 0 0 {name=p12 lab=vss}

T {loads} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=M5
L=4
W=8
nf=1
mult="'units'"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 150 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 80 120 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 120 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=M6
L=4
W=8
nf=1
mult="'units'"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 150 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 380 120 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 420 90 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 120 0 1 {name=l8 lab=vdd}
T {interface load, 1.07 I_t at vbp. L = 4 keeps gds small with 29 units on a node} 160 90 0 0 0.2 0.2 {}

T {input pair} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M1
L=2.5
W=1.25
nf=1
mult="'units'"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 270 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 80 300 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 120 330 0 1 {name=l11 lab=sp}
C {lab_pin.sym} 120 300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M2
L=2.5
W=1.25
nf=1
mult="'units'"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 420 330 0 1 {name=l15 lab=sn}
C {lab_pin.sym} 420 300 0 1 {name=l16 lab=vss}
T {interface pair, W/L of the bias core at 1.6 times its area: less flicker noise and output conductance. Longer pairs raise the passband gain and IM3 cold. inp drives outn, so the cell is positive} 160 270 0 0 0.2 0.2 {}

T {split tails} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=M3
L=4
W=2
nf=1
mult="'units'"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 450 0 1 {name=l17 lab=sp}
C {lab_pin.sym} 80 480 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 120 510 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 480 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=M4
L=4
W=2
nf=1
mult="'units'"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 450 0 1 {name=l21 lab=sn}
C {lab_pin.sym} 380 480 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 420 510 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 480 0 1 {name=l24 lab=vss}
T {interface tail, I_t at vbn. One per side leaves the ladder to set the degeneration} 160 450 0 0 0.2 0.2 {}

T {degeneration ladder, R = (31 - code) r_s, r_s = 3.856 k} 700 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 60 0 0 {name=R1
L=64.38
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 760 30 0 1 {name=l25 lab=sp}
C {lab_pin.sym} 760 90 0 1 {name=l26 lab=ta}
C {lab_pin.sym} 740 60 0 0 {name=l27 lab=vss}
T {8 r_s, half the fixed part on each side} 800 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 160 0 0 {name=R2
L=7.07
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 760 130 0 1 {name=l28 lab=ta}
C {lab_pin.sym} 760 190 0 1 {name=l29 lab=tb}
C {lab_pin.sym} 740 160 0 0 {name=l30 lab=vss}
T {1 r_s} 800 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 260 0 0 {name=R3
L=15.26
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 760 230 0 1 {name=l31 lab=tb}
C {lab_pin.sym} 760 290 0 1 {name=l32 lab=tc}
C {lab_pin.sym} 740 260 0 0 {name=l33 lab=vss}
T {2 r_s} 800 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 360 0 0 {name=R4
L=31.63
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 760 330 0 1 {name=l34 lab=tc}
C {lab_pin.sym} 760 390 0 1 {name=l35 lab=td}
C {lab_pin.sym} 740 360 0 0 {name=l36 lab=vss}
T {4 r_s} 800 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 460 0 0 {name=R5
L=64.38
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 760 430 0 1 {name=l37 lab=td}
C {lab_pin.sym} 760 490 0 1 {name=l38 lab=te}
C {lab_pin.sym} 740 460 0 0 {name=l39 lab=vss}
T {8 r_s} 800 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 560 0 0 {name=R6
L=64.38
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 760 530 0 1 {name=l40 lab=te}
C {lab_pin.sym} 760 590 0 1 {name=l41 lab=sn}
C {lab_pin.sym} 740 560 0 0 {name=l42 lab=vss}
T {8 r_s} 800 560 0 0 0.2 0.2 {}
T {L = (n r_s - 525.7) / 470.98 um for res_high_po_0p69, fitted from two lengths at tt, 27 C (schematic). Each piece absorbs its own heads} 700 720 0 0 0.2 0.2 {}
T {r_s = 3.856 k puts gm Rs near 1 at code 9 (gm_unit at tt, schematic: 1.00, G = 5.27 uS)} 700 760 0 0 0.2 0.2 {}

T {trim switches, trim_k high shorts 2^k r_s} 1100 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M7
L=0.15
W=8
nf=1
mult="'units'"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 130 0 1 {name=l43 lab=ta}
C {lab_pin.sym} 1180 160 0 0 {name=l44 lab=trim0}
C {lab_pin.sym} 1220 190 0 1 {name=l45 lab=tb}
C {lab_pin.sym} 1220 160 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M8
L=0.15
W=8
nf=1
mult="'units'"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=tb}
C {lab_pin.sym} 1180 260 0 0 {name=l48 lab=trim1}
C {lab_pin.sym} 1220 290 0 1 {name=l49 lab=tc}
C {lab_pin.sym} 1220 260 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=M9
L=0.15
W=8
nf=1
mult="'units'"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 330 0 1 {name=l51 lab=tc}
C {lab_pin.sym} 1180 360 0 0 {name=l52 lab=trim2}
C {lab_pin.sym} 1220 390 0 1 {name=l53 lab=td}
C {lab_pin.sym} 1220 360 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 460 0 0 {name=M10
L=0.15
W=8
nf=1
mult="'units'"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 430 0 1 {name=l55 lab=td}
C {lab_pin.sym} 1180 460 0 0 {name=l56 lab=trim3}
C {lab_pin.sym} 1220 490 0 1 {name=l57 lab=te}
C {lab_pin.sym} 1220 460 0 1 {name=l58 lab=vss}
T {Gate at vdd with the ladder near 0.3 V gives 106 ohm at ss, -40 C, 1.71 V, low R (gm_unit run, schematic), 3.4 % of r_s} 1260 300 0 0 0.2 0.2 {}
