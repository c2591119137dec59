v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {constant-gm bias with trimmed resistor, start-up and vcm replica} 0 -420 0 0 0.4 0.4 {}
T {typed out by scripts/draw_bias.tcl} 0 -380 0 0 0.15 0.15 {}
C {ipin.sym} 40 -360 0 0 {name=p1 lab=trim0}
C {ipin.sym} 40 -340 0 0 {name=p2 lab=trim1}
C {ipin.sym} 40 -320 0 0 {name=p3 lab=trim2}
C {ipin.sym} 40 -300 0 0 {name=p4 lab=trim3}
C {opin.sym} 40 -280 0 0 {name=p5 lab=vbn}
C {opin.sym} 40 -260 0 0 {name=p6 lab=vbp}
C {opin.sym} 40 -240 0 0 {name=p7 lab=vcm}
C {iopin.sym} 40 -220 0 0 {name=p8 lab=vdd}
C {iopin.sym} 40 -200 0 0 {name=p9 lab=vss}
T {beta-multiplier core} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1
L=12
W=6
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=ng}
C {lab_pin.sym} 120 130 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 80 100 0 0 {name=l3 lab=ng}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vss}
T {2 pair devices at I_t, large for matching} 160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=M2
L=12
W=6
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 230 0 1 {name=l5 lab=nd}
C {lab_pin.sym} 120 290 0 1 {name=l6 lab=rtop}
C {lab_pin.sym} 80 260 0 0 {name=l7 lab=ng}
C {lab_pin.sym} 120 260 0 1 {name=l8 lab=vss}
T {K = 4} 160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M3
L=8
W=16
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 130 0 1 {name=l9 lab=nd}
C {lab_pin.sym} 420 70 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l11 lab=nd}
C {lab_pin.sym} 420 100 0 1 {name=l12 lab=vdd}
T {same unit as M4} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=M4
L=8
W=16
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 290 0 1 {name=l13 lab=ng}
C {lab_pin.sym} 420 230 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 380 260 0 0 {name=l15 lab=nd}
C {lab_pin.sym} 420 260 0 1 {name=l16 lab=vdd}
T {mirror unit: the load device at I_t} 460 240 0 0 0.2 0.2 {}
T {R = (31 - code) units of res_high_po} 0 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 500 0 0 {name=RFa[15:0]
L=2.07
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 470 0 1 {name=l17 lab=rtop,fa[14:0]}
C {lab_pin.sym} 100 530 0 1 {name=l18 lab=fa[14:0],s8}
C {lab_pin.sym} 80 500 0 0 {name=l19 lab=vss}
T {fixed 16 units} 160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 640 0 0 {name=RFb[15:0]
L=2.07
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 610 0 1 {name=l20 lab=rtop,fb[14:0]}
C {lab_pin.sym} 100 670 0 1 {name=l21 lab=fb[14:0],s8}
C {lab_pin.sym} 80 640 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 500 0 0 {name=R8a[7:0]
L=2.07
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 470 0 1 {name=l23 lab=s8,ea[6:0]}
C {lab_pin.sym} 300 530 0 1 {name=l24 lab=ea[6:0],s4}
C {lab_pin.sym} 280 500 0 0 {name=l25 lab=vss}
T {8 units} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 640 0 0 {name=R8b[7:0]
L=2.07
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 610 0 1 {name=l26 lab=s8,eb[6:0]}
C {lab_pin.sym} 300 670 0 1 {name=l27 lab=eb[6:0],s4}
C {lab_pin.sym} 280 640 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 500 0 0 {name=R4a[3:0]
L=2.07
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 470 0 1 {name=l29 lab=s4,da[2:0]}
C {lab_pin.sym} 500 530 0 1 {name=l30 lab=da[2:0],s2}
C {lab_pin.sym} 480 500 0 0 {name=l31 lab=vss}
T {4 units} 560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 640 0 0 {name=R4b[3:0]
L=2.07
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 610 0 1 {name=l32 lab=s4,db[2:0]}
C {lab_pin.sym} 500 670 0 1 {name=l33 lab=db[2:0],s2}
C {lab_pin.sym} 480 640 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 500 0 0 {name=R2a[1:0]
L=2.07
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 470 0 1 {name=l35 lab=s2,ca[0:0]}
C {lab_pin.sym} 700 530 0 1 {name=l36 lab=ca[0:0],s1}
C {lab_pin.sym} 680 500 0 0 {name=l37 lab=vss}
T {2 units} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 640 0 0 {name=R2b[1:0]
L=2.07
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 610 0 1 {name=l38 lab=s2,cb[0:0]}
C {lab_pin.sym} 700 670 0 1 {name=l39 lab=cb[0:0],s1}
C {lab_pin.sym} 680 640 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 500 0 0 {name=R1a
L=2.07
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 470 0 1 {name=l41 lab=s1}
C {lab_pin.sym} 900 530 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 880 500 0 0 {name=l43 lab=vss}
T {unit: 2 strings in parallel, L sets I_t at code 9} 960 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 640 0 0 {name=R1b
L=2.07
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 610 0 1 {name=l44 lab=s1}
C {lab_pin.sym} 900 670 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 880 640 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MT3
L=0.15
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 670 0 1 {name=l47 lab=s8}
C {lab_pin.sym} 320 730 0 1 {name=l48 lab=s4}
C {lab_pin.sym} 280 700 0 0 {name=l49 lab=trim3}
C {lab_pin.sym} 320 700 0 1 {name=l50 lab=vss}
T {as MT0} 360 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MT2
L=0.15
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 670 0 1 {name=l51 lab=s4}
C {lab_pin.sym} 520 730 0 1 {name=l52 lab=s2}
C {lab_pin.sym} 480 700 0 0 {name=l53 lab=trim2}
C {lab_pin.sym} 520 700 0 1 {name=l54 lab=vss}
T {as MT0} 560 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MT1
L=0.15
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 670 0 1 {name=l55 lab=s2}
C {lab_pin.sym} 720 730 0 1 {name=l56 lab=s1}
C {lab_pin.sym} 680 700 0 0 {name=l57 lab=trim1}
C {lab_pin.sym} 720 700 0 1 {name=l58 lab=vss}
T {as MT0} 760 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MT0
L=0.15
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 670 0 1 {name=l59 lab=s1}
C {lab_pin.sym} 920 730 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 880 700 0 0 {name=l61 lab=trim0}
C {lab_pin.sym} 920 700 0 1 {name=l62 lab=vss}
T {wide, so its on-resistance is small beside a unit} 960 680 0 0 0.2 0.2 {}
T {start-up} 700 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 20 0 0 {name=MS1
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 50 0 1 {name=l63 lab=su}
C {lab_pin.sym} 820 -10 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 780 20 0 0 {name=l65 lab=ng}
C {lab_pin.sym} 820 20 0 1 {name=l66 lab=vdd}
T {weak, and off once ng is up} 860 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=MS2
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 110 0 1 {name=l67 lab=su}
C {lab_pin.sym} 820 170 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 780 140 0 0 {name=l69 lab=ng}
C {lab_pin.sym} 820 140 0 1 {name=l70 lab=vss}
T {outweighs MS1 well before ng is up} 860 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MS3
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 230 0 1 {name=l71 lab=nd}
C {lab_pin.sym} 820 290 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 780 260 0 0 {name=l73 lab=su}
C {lab_pin.sym} 820 260 0 1 {name=l74 lab=vss}
T {pulls the PMOS gates down while the core is off} 860 240 0 0 0.2 0.2 {}
T {vbn} 1200 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 20 0 0 {name=M5
L=8
W=16
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 50 0 1 {name=l75 lab=vbn}
C {lab_pin.sym} 1320 -10 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1280 20 0 0 {name=l77 lab=nd}
C {lab_pin.sym} 1320 20 0 1 {name=l78 lab=vdd}
T {2 I_t} 1360 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 180 0 0 {name=M6
L=1
W=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 150 0 1 {name=l79 lab=vbn}
C {lab_pin.sym} 1320 210 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1280 180 0 0 {name=l81 lab=vbn}
C {lab_pin.sym} 1320 180 0 1 {name=l82 lab=vss}
T {tail device copies at 2 I_t} 1360 160 0 0 0.2 0.2 {}
T {vbp} 1700 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 180 0 0 {name=M7
L=1
W=4.20
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 150 0 1 {name=l83 lab=vbp}
C {lab_pin.sym} 1820 210 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1780 180 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 1820 180 0 1 {name=l86 lab=vss}
T {W 4.20 against 4, so the loads carry 1.07 I_t with their drains at vcm; 8 units keep their mismatch well inside that excess at ss, -40 C} 1860 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 20 0 0 {name=M8
L=4
W=8
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 50 0 1 {name=l87 lab=vbp}
C {lab_pin.sym} 1820 -10 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1780 20 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 1820 20 0 1 {name=l90 lab=vdd}
T {load device copies for about 40 pF of load gates, slewed by the kick below} 1860 0 0 0 0.2 0.2 {}
T {vbp slew boost} 1700 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MQ
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 930 0 1 {name=l91 lab=kj}
C {lab_pin.sym} 1820 870 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=l93 lab=vbp}
C {lab_pin.sym} 1820 900 0 1 {name=l94 lab=vdd}
T {load copy, conducts only once vbp is near its final value} 1860 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1020 0 0 {name=MJ
L=1
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 990 0 1 {name=l95 lab=kj}
C {lab_pin.sym} 1820 1050 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1780 1020 0 0 {name=l97 lab=vbn}
C {lab_pin.sym} 1820 1020 0 1 {name=l98 lab=vss}
T {small sink, so kj goes high well before vbp settles} 1860 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 900 0 0 {name=MI1
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 930 0 1 {name=l99 lab=kg}
C {lab_pin.sym} 2320 870 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 2280 900 0 0 {name=l101 lab=kj}
C {lab_pin.sym} 2320 900 0 1 {name=l102 lab=vdd}
T {inverter} 2360 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1020 0 0 {name=MI2
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 990 0 1 {name=l103 lab=kg}
C {lab_pin.sym} 2320 1050 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 2280 1020 0 0 {name=l105 lab=kj}
C {lab_pin.sym} 2320 1020 0 1 {name=l106 lab=vss}
T {inverter} 2360 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1140 0 0 {name=MK
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 1110 0 1 {name=l107 lab=vbp}
C {lab_pin.sym} 2320 1170 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2280 1140 0 0 {name=l109 lab=kg}
C {lab_pin.sym} 2320 1140 0 1 {name=l110 lab=vss}
T {pulls vbp down at power-up, then off; L 1 keeps its undershoot small for the 8 I_t copies} 2360 1120 0 0 0.2 0.2 {}
T {vcm} 2200 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 20 0 0 {name=M9
L=8
W=16
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 50 0 1 {name=l111 lab=vcm}
C {lab_pin.sym} 2320 -10 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 2280 20 0 0 {name=l113 lab=nd}
C {lab_pin.sym} 2320 20 0 1 {name=l114 lab=vdd}
T {2 I_t, a small part of it goes to the divider} 2360 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 180 0 0 {name=M10
L=2
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 150 0 1 {name=l115 lab=vcm}
C {lab_pin.sym} 2320 210 0 1 {name=l116 lab=vs}
C {lab_pin.sym} 2280 180 0 0 {name=l117 lab=vcm}
C {lab_pin.sym} 2320 180 0 1 {name=l118 lab=vss}
T {pair replica, source at the tail voltage of the cells} 2360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 340 0 0 {name=M11
L=4
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 310 0 1 {name=l119 lab=vs}
C {lab_pin.sym} 2320 370 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 2280 340 0 0 {name=l121 lab=vg}
C {lab_pin.sym} 2320 340 0 1 {name=l122 lab=vss}
T {vcm reference with its gate on the divider, so vcm = vgs(I_t) / 0.629} 2360 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 180 0 0 {name=RA[12:0]
L=61
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 150 0 1 {name=l123 lab=vcm,a[11:0]}
C {lab_pin.sym} 2600 210 0 1 {name=l124 lab=a[11:0],vg}
C {lab_pin.sym} 2580 180 0 0 {name=l125 lab=vss}
T {13 units: vcm about 70 mV below 15 units, which the loads need at ss, 85 C, code 15} 2660 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 340 0 0 {name=RB[21:0]
L=61
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 310 0 1 {name=l126 lab=vg,b[20:0]}
C {lab_pin.sym} 2600 370 0 1 {name=l127 lab=b[20:0],vss}
C {lab_pin.sym} 2580 340 0 0 {name=l128 lab=vss}
T {22 of 35 units} 2660 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 180 0 0 {name=CA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 150 0 1 {name=l129 lab=vcm}
C {lab_pin.sym} 2800 210 0 1 {name=l130 lab=vg}
T {cancels the divider pole at vg} 2860 160 0 0 0.2 0.2 {}
