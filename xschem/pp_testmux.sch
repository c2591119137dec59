v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {analog test mux} 0 -300 0 0 0.4 0.4 {}
T {sel 0 open, 1 outputs I, 2 outputs Q, 3 copies of vcm and vbn} 0 -260 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 1040 780 0 0 {name=l89 lab=vcm_copy}
C {lab_pin.sym} 1160 780 0 1 {name=l90 lab=atest_p}
C {lab_pin.sym} 1100 840 0 0 {name=l91 lab=en3}
C {lab_pin.sym} 1080 840 0 0 {name=l92 lab=xs5_en_b}
C {lab_pin.sym} 1100 720 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1120 840 0 1 {name=l94 lab=vss}
C {pp_tgate.sym} 1350 780 0 0 {name=XS6}
C {lab_pin.sym} 1290 780 0 0 {name=l95 lab=vbn_copy}
C {lab_pin.sym} 1410 780 0 1 {name=l96 lab=atest_n}
C {lab_pin.sym} 1350 840 0 0 {name=l97 lab=en3}
C {lab_pin.sym} 1330 840 0 0 {name=l98 lab=xs6_en_b}
C {lab_pin.sym} 1350 720 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1370 840 0 1 {name=l100 lab=vss}
T {copies of vcm and vbn, on only at sel 3} 0 900 0 0 0.3 0.3 {}
T {The pins never reach vcm or vbn. A tester pin of 100 pF, discharged or left at another level,} 0 925 0 0 0.2 0.2 {}
T {would otherwise share its charge with the vcm decoupling and the tail gates of the whole filter.} 0 945 0 0 0.2 0.2 {}
T {vbn copy: a tail unit at vbn mirrored into four tail units as a diode} 0 990 0 0 0.25 0.25 {}
T {reads 1 to 3 mV below vbn (testmux bench, corners and crossings), mostly the 10 MOhm meter on 4 I_t} 0 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1080 0 0 {name=MC1
L=1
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
T {tail unit, the only load of this cell on vbn} 160 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1050 0 1 {name=l101 lab=copy_sink}
C {lab_pin.sym} 80 1080 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 120 1110 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 120 1080 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1220 0 0 {name=MC2
L=0.15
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
T {enable, in the drain so it does not move the copied current} 160 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1190 0 1 {name=l105 lab=copy_mirror}
C {lab_pin.sym} 80 1220 0 0 {name=l106 lab=en3}
C {lab_pin.sym} 120 1250 0 1 {name=l107 lab=copy_sink}
C {lab_pin.sym} 120 1220 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 1080 0 0 {name=MC3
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
C {lab_pin.sym} 520 1110 0 1 {name=l109 lab=copy_mirror}
C {lab_pin.sym} 480 1080 0 0 {name=l110 lab=copy_mirror}
C {lab_pin.sym} 520 1050 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 520 1080 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 1220 0 0 {name=MC4
L=4
W=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {4 I_t, to charge the pin faster} 560 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1250 0 1 {name=l113 lab=vbn_copy}
C {lab_pin.sym} 480 1220 0 0 {name=l114 lab=copy_mirror}
C {lab_pin.sym} 520 1190 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 520 1220 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1080 0 0 {name=MC5
L=1
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {diode of tail units, so vbn_copy is the tail gate voltage at I_t} 960 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1050 0 1 {name=l117 lab=vbn_copy}
C {lab_pin.sym} 880 1080 0 0 {name=l118 lab=vbn_copy}
C {lab_pin.sym} 920 1110 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 920 1080 0 1 {name=l120 lab=vss}
T {vcm copy: unity-gain follower, its tail from vbn} 0 1320 0 0 0.25 0.25 {}
T {reads 4 to 9 mV below vcm (testmux bench), its finite loop gain and the meter} 0 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MF1
L=1
W=8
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
T {wide pair, so its gate-source drop leaves the mirror side in saturation at ss, -40 C} 160 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1370 0 1 {name=l121 lab=follow_mirror}
C {lab_pin.sym} 80 1400 0 0 {name=l122 lab=vcm}
C {lab_pin.sym} 120 1430 0 1 {name=l123 lab=follow_tail}
C {lab_pin.sym} 120 1400 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1400 0 0 {name=MF2
L=1
W=8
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
C {lab_pin.sym} 520 1370 0 1 {name=l125 lab=vcm_copy}
C {lab_pin.sym} 480 1400 0 0 {name=l126 lab=vcm_copy}
C {lab_pin.sym} 520 1430 0 1 {name=l127 lab=follow_tail}
C {lab_pin.sym} 520 1400 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1540 0 0 {name=MF3
L=1
W=16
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
T {short and wide for a small source-gate drop} 160 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1570 0 1 {name=l129 lab=follow_mirror}
C {lab_pin.sym} 80 1540 0 0 {name=l130 lab=follow_mirror}
C {lab_pin.sym} 120 1510 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 120 1540 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 1540 0 0 {name=MF4
L=1
W=16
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
C {lab_pin.sym} 520 1570 0 1 {name=l133 lab=vcm_copy}
C {lab_pin.sym} 480 1540 0 0 {name=l134 lab=follow_mirror}
C {lab_pin.sym} 520 1510 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 520 1540 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MF5
L=0.15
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
T {enable} 960 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1370 0 1 {name=l137 lab=follow_tail}
C {lab_pin.sym} 880 1400 0 0 {name=l138 lab=en3}
C {lab_pin.sym} 920 1430 0 1 {name=l139 lab=follow_sink}
C {lab_pin.sym} 920 1400 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1540 0 0 {name=MF6
L=1
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {4 I_t tail} 960 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1510 0 1 {name=l141 lab=follow_sink}
C {lab_pin.sym} 880 1540 0 0 {name=l142 lab=vbn}
C {lab_pin.sym} 920 1570 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 920 1540 0 1 {name=l144 lab=vss}
