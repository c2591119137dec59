v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {analog test mux} 0 -300 0 0 0.4 0.4 {}
T {sel 0 open, 1 outputs I, 2 outputs Q, 3 vcm and vbn} 0 -260 0 0 0.25 0.25 {}
T {typed out by scripts/draw_testmux.py} 0 -235 0 0 0.15 0.15 {}
C {ipin.sym} 40 -200 0 0 {name=p1 lab=sel0}
C {ipin.sym} 40 -180 0 0 {name=p2 lab=sel1}
C {iopin.sym} 40 -160 0 0 {name=p3 lab=out_i_p}
C {iopin.sym} 40 -140 0 0 {name=p4 lab=out_i_n}
C {iopin.sym} 40 -120 0 0 {name=p5 lab=out_q_p}
C {iopin.sym} 40 -100 0 0 {name=p6 lab=out_q_n}
C {iopin.sym} 200 -200 0 0 {name=p7 lab=vcm}
C {iopin.sym} 200 -180 0 0 {name=p8 lab=vbn}
C {iopin.sym} 200 -160 0 0 {name=p9 lab=atest_p}
C {iopin.sym} 200 -140 0 0 {name=p10 lab=atest_n}
C {iopin.sym} 200 -120 0 0 {name=p11 lab=vdd}
C {iopin.sym} 200 -100 0 0 {name=p12 lab=vss}
T {select inverters} 0 -40 0 0 0.3 0.3 {}
T {minimum size logic} 0 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 40 0 0 {name=MI1
L=0.15
W=0.84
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
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=sel0_b}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=sel0}
C {lab_pin.sym} 120 10 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=MI2
L=0.15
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
C {lab_pin.sym} 120 110 0 1 {name=l5 lab=sel0_b}
C {lab_pin.sym} 80 140 0 0 {name=l6 lab=sel0}
C {lab_pin.sym} 120 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 140 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 40 0 0 {name=MI3
L=0.15
W=0.84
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
C {lab_pin.sym} 420 70 0 1 {name=l9 lab=sel1_b}
C {lab_pin.sym} 380 40 0 0 {name=l10 lab=sel1}
C {lab_pin.sym} 420 10 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 40 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MI4
L=0.15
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
C {lab_pin.sym} 420 110 0 1 {name=l13 lab=sel1_b}
C {lab_pin.sym} 380 140 0 0 {name=l14 lab=sel1}
C {lab_pin.sym} 420 170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 140 0 1 {name=l16 lab=vss}
T {2-to-4 decoder, one NOR2 per channel} 0 240 0 0 0.3 0.3 {}
T {series pfets twice as wide as the inverter pfet} 0 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 340 0 0 {name=MD1
L=0.15
W=1.68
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
C {lab_pin.sym} 120 370 0 1 {name=l17 lab=en1_mid}
C {lab_pin.sym} 80 340 0 0 {name=l18 lab=sel0_b}
C {lab_pin.sym} 120 310 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 340 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=MD2
L=0.15
W=1.68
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
C {lab_pin.sym} 120 470 0 1 {name=l21 lab=en1}
C {lab_pin.sym} 80 440 0 0 {name=l22 lab=sel1}
C {lab_pin.sym} 120 410 0 1 {name=l23 lab=en1_mid}
C {lab_pin.sym} 120 440 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 540 0 0 {name=MD3
L=0.15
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
C {lab_pin.sym} 120 510 0 1 {name=l25 lab=en1}
C {lab_pin.sym} 80 540 0 0 {name=l26 lab=sel0_b}
C {lab_pin.sym} 120 570 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 120 540 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 540 0 0 {name=MD4
L=0.15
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
C {lab_pin.sym} 320 510 0 1 {name=l29 lab=en1}
C {lab_pin.sym} 280 540 0 0 {name=l30 lab=sel1}
C {lab_pin.sym} 320 570 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 540 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 340 0 0 {name=MD5
L=0.15
W=1.68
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
C {lab_pin.sym} 520 370 0 1 {name=l33 lab=en2_mid}
C {lab_pin.sym} 480 340 0 0 {name=l34 lab=sel0}
C {lab_pin.sym} 520 310 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 520 340 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 440 0 0 {name=MD6
L=0.15
W=1.68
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
C {lab_pin.sym} 520 470 0 1 {name=l37 lab=en2}
C {lab_pin.sym} 480 440 0 0 {name=l38 lab=sel1_b}
C {lab_pin.sym} 520 410 0 1 {name=l39 lab=en2_mid}
C {lab_pin.sym} 520 440 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 540 0 0 {name=MD7
L=0.15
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
C {lab_pin.sym} 520 510 0 1 {name=l41 lab=en2}
C {lab_pin.sym} 480 540 0 0 {name=l42 lab=sel0}
C {lab_pin.sym} 520 570 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 540 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 540 0 0 {name=MD8
L=0.15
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
C {lab_pin.sym} 720 510 0 1 {name=l45 lab=en2}
C {lab_pin.sym} 680 540 0 0 {name=l46 lab=sel1_b}
C {lab_pin.sym} 720 570 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 540 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 340 0 0 {name=MD9
L=0.15
W=1.68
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
C {lab_pin.sym} 920 370 0 1 {name=l49 lab=en3_mid}
C {lab_pin.sym} 880 340 0 0 {name=l50 lab=sel0_b}
C {lab_pin.sym} 920 310 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 920 340 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=MD10
L=0.15
W=1.68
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
C {lab_pin.sym} 920 470 0 1 {name=l53 lab=en3}
C {lab_pin.sym} 880 440 0 0 {name=l54 lab=sel1_b}
C {lab_pin.sym} 920 410 0 1 {name=l55 lab=en3_mid}
C {lab_pin.sym} 920 440 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 540 0 0 {name=MD11
L=0.15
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
C {lab_pin.sym} 920 510 0 1 {name=l57 lab=en3}
C {lab_pin.sym} 880 540 0 0 {name=l58 lab=sel0_b}
C {lab_pin.sym} 920 570 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 920 540 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 540 0 0 {name=MD12
L=0.15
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
C {lab_pin.sym} 1120 510 0 1 {name=l61 lab=en3}
C {lab_pin.sym} 1080 540 0 0 {name=l62 lab=sel1_b}
C {lab_pin.sym} 1120 570 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1120 540 0 1 {name=l64 lab=vss}
T {differential switches to the test pins} 0 640 0 0 0.3 0.3 {}
T {pp_tgate: about 2.5 kOhm at tt, for DC and slow measurements into 2 pF} 0 665 0 0 0.2 0.2 {}
C {pp_tgate.sym} 100 780 0 0 {name=XS1}
C {lab_pin.sym} 40 780 0 0 {name=l65 lab=out_i_p}
C {lab_pin.sym} 160 780 0 1 {name=l66 lab=atest_p}
C {lab_pin.sym} 100 840 0 0 {name=l67 lab=en1}
C {lab_pin.sym} 80 840 0 0 {name=l68 lab=xs1_en_b}
C {lab_pin.sym} 100 720 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 120 840 0 1 {name=l70 lab=vss}
C {pp_tgate.sym} 350 780 0 0 {name=XS2}
C {lab_pin.sym} 290 780 0 0 {name=l71 lab=out_i_n}
C {lab_pin.sym} 410 780 0 1 {name=l72 lab=atest_n}
C {lab_pin.sym} 350 840 0 0 {name=l73 lab=en1}
C {lab_pin.sym} 330 840 0 0 {name=l74 lab=xs2_en_b}
C {lab_pin.sym} 350 720 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 370 840 0 1 {name=l76 lab=vss}
C {pp_tgate.sym} 600 780 0 0 {name=XS3}
C {lab_pin.sym} 540 780 0 0 {name=l77 lab=out_q_p}
C {lab_pin.sym} 660 780 0 1 {name=l78 lab=atest_p}
C {lab_pin.sym} 600 840 0 0 {name=l79 lab=en2}
C {lab_pin.sym} 580 840 0 0 {name=l80 lab=xs3_en_b}
C {lab_pin.sym} 600 720 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 620 840 0 1 {name=l82 lab=vss}
C {pp_tgate.sym} 850 780 0 0 {name=XS4}
C {lab_pin.sym} 790 780 0 0 {name=l83 lab=out_q_n}
C {lab_pin.sym} 910 780 0 1 {name=l84 lab=atest_n}
C {lab_pin.sym} 850 840 0 0 {name=l85 lab=en2}
C {lab_pin.sym} 830 840 0 0 {name=l86 lab=xs4_en_b}
C {lab_pin.sym} 850 720 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 870 840 0 1 {name=l88 lab=vss}
C {pp_tgate.sym} 1100 780 0 0 {name=XS5}
C {lab_pin.sym} 1040 780 0 0 {name=l89 lab=vcm}
C {lab_pin.sym} 1160 780 0 1 {name=l90 lab=atest_p}
C {lab_pin.sym} 1100 840 0 0 {name=l91 lab=en3}
C {lab_pin.sym} 1080 840 0 0 {name=l92 lab=xs5_en_b}
C {lab_pin.sym} 1100 720 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1120 840 0 1 {name=l94 lab=vss}
C {pp_tgate.sym} 1350 780 0 0 {name=XS6}
C {lab_pin.sym} 1290 780 0 0 {name=l95 lab=vbn}
C {lab_pin.sym} 1410 780 0 1 {name=l96 lab=atest_n}
C {lab_pin.sym} 1350 840 0 0 {name=l97 lab=en3}
C {lab_pin.sym} 1330 840 0 0 {name=l98 lab=xs6_en_b}
C {lab_pin.sym} 1350 720 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1370 840 0 1 {name=l100 lab=vss}
