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

T {common tail} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=M3
L=1
W=4
nf=1
mult="'2*units'"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 450 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 80 480 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 120 510 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 480 0 1 {name=l20 lab=vss}
T {2 I_t at vbn, two tail units a cell unit. Its noise is common mode and leaves the differential output. W/L 4 puts Vdsat near 0.1 V at ss, 85 C, which pays for the drop across a half-ladder} 160 450 0 0 0.2 0.2 {}

T {half-ladders, R = (28 - code) r_s between sp and sn, r_s = 4.407 k} 700 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 60 0 0 {name=RpF
L=59.70
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 760 30 0 1 {name=l21 lab=sp}
C {lab_pin.sym} 760 90 0 1 {name=l22 lab=p4}
C {lab_pin.sym} 740 60 0 0 {name=l23 lab=vss}
T {6.5 r_s, half the fixed part} 800 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 160 0 0 {name=Rp3
L=36.31
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 760 130 0 1 {name=l24 lab=p4}
C {lab_pin.sym} 760 190 0 1 {name=l25 lab=p3}
C {lab_pin.sym} 740 160 0 0 {name=l26 lab=vss}
T {4 r_s} 800 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MpT3
L=0.15
W=16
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
C {lab_pin.sym} 1220 130 0 1 {name=l27 lab=p4}
C {lab_pin.sym} 1180 160 0 0 {name=l28 lab=trim3}
C {lab_pin.sym} 1220 190 0 1 {name=l29 lab=p3}
C {lab_pin.sym} 1220 160 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 260 0 0 {name=Rp2
L=17.60
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 760 230 0 1 {name=l31 lab=p3}
C {lab_pin.sym} 760 290 0 1 {name=l32 lab=p2}
C {lab_pin.sym} 740 260 0 0 {name=l33 lab=vss}
T {2 r_s} 800 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MpT2
L=0.15
W=16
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
C {lab_pin.sym} 1220 230 0 1 {name=l34 lab=p3}
C {lab_pin.sym} 1180 260 0 0 {name=l35 lab=trim2}
C {lab_pin.sym} 1220 290 0 1 {name=l36 lab=p2}
C {lab_pin.sym} 1220 260 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 360 0 0 {name=Rp1
L=8.24
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 760 330 0 1 {name=l38 lab=p2}
C {lab_pin.sym} 760 390 0 1 {name=l39 lab=p1}
C {lab_pin.sym} 740 360 0 0 {name=l40 lab=vss}
T {1 r_s} 800 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=MpT1
L=0.15
W=16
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
C {lab_pin.sym} 1220 330 0 1 {name=l41 lab=p2}
C {lab_pin.sym} 1180 360 0 0 {name=l42 lab=trim1}
C {lab_pin.sym} 1220 390 0 1 {name=l43 lab=p1}
C {lab_pin.sym} 1220 360 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 460 0 0 {name=Rp0a
L=8.24
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 760 430 0 1 {name=l45 lab=p1}
C {lab_pin.sym} 760 490 0 1 {name=l46 lab=tail}
C {lab_pin.sym} 740 460 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 860 460 0 0 {name=Rp0b
L=8.24
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 860 430 0 1 {name=l48 lab=p1}
C {lab_pin.sym} 860 490 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 840 460 0 0 {name=l50 lab=vss}
T {r_s / 2, two pieces of r_s in parallel} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 460 0 0 {name=MpT0
L=0.15
W=16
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
C {lab_pin.sym} 1220 430 0 1 {name=l51 lab=p1}
C {lab_pin.sym} 1180 460 0 0 {name=l52 lab=trim0}
C {lab_pin.sym} 1220 490 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 1220 460 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 560 0 0 {name=RnF
L=59.70
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 760 530 0 1 {name=l55 lab=sn}
C {lab_pin.sym} 760 590 0 1 {name=l56 lab=n4}
C {lab_pin.sym} 740 560 0 0 {name=l57 lab=vss}
T {6.5 r_s, half the fixed part} 800 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 660 0 0 {name=Rn3
L=36.31
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 760 630 0 1 {name=l58 lab=n4}
C {lab_pin.sym} 760 690 0 1 {name=l59 lab=n3}
C {lab_pin.sym} 740 660 0 0 {name=l60 lab=vss}
T {4 r_s} 800 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=MnT3
L=0.15
W=16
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
C {lab_pin.sym} 1220 630 0 1 {name=l61 lab=n4}
C {lab_pin.sym} 1180 660 0 0 {name=l62 lab=trim3}
C {lab_pin.sym} 1220 690 0 1 {name=l63 lab=n3}
C {lab_pin.sym} 1220 660 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 760 0 0 {name=Rn2
L=17.60
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 760 730 0 1 {name=l65 lab=n3}
C {lab_pin.sym} 760 790 0 1 {name=l66 lab=n2}
C {lab_pin.sym} 740 760 0 0 {name=l67 lab=vss}
T {2 r_s} 800 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 760 0 0 {name=MnT2
L=0.15
W=16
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
C {lab_pin.sym} 1220 730 0 1 {name=l68 lab=n3}
C {lab_pin.sym} 1180 760 0 0 {name=l69 lab=trim2}
C {lab_pin.sym} 1220 790 0 1 {name=l70 lab=n2}
C {lab_pin.sym} 1220 760 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 860 0 0 {name=Rn1
L=8.24
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 760 830 0 1 {name=l72 lab=n2}
C {lab_pin.sym} 760 890 0 1 {name=l73 lab=n1}
C {lab_pin.sym} 740 860 0 0 {name=l74 lab=vss}
T {1 r_s} 800 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 860 0 0 {name=MnT1
L=0.15
W=16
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
C {lab_pin.sym} 1220 830 0 1 {name=l75 lab=n2}
C {lab_pin.sym} 1180 860 0 0 {name=l76 lab=trim1}
C {lab_pin.sym} 1220 890 0 1 {name=l77 lab=n1}
C {lab_pin.sym} 1220 860 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 960 0 0 {name=Rn0a
L=8.24
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 760 930 0 1 {name=l79 lab=n1}
C {lab_pin.sym} 760 990 0 1 {name=l80 lab=tail}
C {lab_pin.sym} 740 960 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 860 960 0 0 {name=Rn0b
L=8.24
model=res_high_po_0p69
spiceprefix=X
mult="'units'"}
C {lab_pin.sym} 860 930 0 1 {name=l82 lab=n1}
C {lab_pin.sym} 860 990 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 840 960 0 0 {name=l84 lab=vss}
T {r_s / 2, two pieces of r_s in parallel} 900 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MnT0
L=0.15
W=16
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
C {lab_pin.sym} 1220 930 0 1 {name=l85 lab=n1}
C {lab_pin.sym} 1180 960 0 0 {name=l86 lab=trim0}
C {lab_pin.sym} 1220 990 0 1 {name=l87 lab=tail}
C {lab_pin.sym} 1220 960 0 1 {name=l88 lab=vss}
T {L = (n r_s - 525.7) / 470.98 um for res_high_po_0p69, fitted from two lengths at tt, 27 C (schematic). Each piece absorbs its own heads} 700 1120 0 0 0.2 0.2 {}
T {13 fixed units of r_s = 4.407 k: code 14 has the R of 15 units of 3.856 k, code 1 has 6.4 % more. 15 units of 3.856 k gave gm Rs 0.97 at code 9 (gm_unit at tt, schematic)} 700 1160 0 0 0.2 0.2 {}
T {The two switches of a bit are in series across the ladder, so each is W 16. Next to the tail the gate at vdd gives 45 ohm at ss, -40 C, 1.71 V (gm_unit run, schematic), the pair 2.3 % of r_s} 1260 1120 0 0 0.2 0.2 {}
