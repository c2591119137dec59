v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-mode feedback: differential-difference amplifier and correction sinks} 0 -360 0 0 0.4 0.4 {}
T {ctl_out and ctl_in are one net in the filter; the bench breaks the loop between them} 0 -320 0 0 0.25 0.25 {}
C {ipin.sym} 40 -260 0 0 {name=p1 lab=outp}
C {ipin.sym} 40 -240 0 0 {name=p2 lab=outn}
C {ipin.sym} 40 -220 0 0 {name=p3 lab=vcm}
C {ipin.sym} 40 -200 0 0 {name=p4 lab=vbn}
C {opin.sym} 200 -260 0 0 {name=p5 lab=ctl_out}
C {ipin.sym} 40 -180 0 0 {name=p6 lab=ctl_in}
C {iopin.sym} 40 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} 40 -140 0 0 {name=p8 lab=vss}

T {input pairs} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M3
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
C {lab_pin.sym} 120 170 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=outp}
C {lab_pin.sym} 120 200 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 230 0 1 {name=l4 lab=tail_a}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4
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
C {lab_pin.sym} 320 170 0 1 {name=l5 lab=fold}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=vcm}
C {lab_pin.sym} 320 200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 230 0 1 {name=l8 lab=tail_a}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M5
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
C {lab_pin.sym} 520 170 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 200 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 520 200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 520 230 0 1 {name=l12 lab=tail_b}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M6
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
C {lab_pin.sym} 720 170 0 1 {name=l13 lab=fold}
C {lab_pin.sym} 680 200 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 720 200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 230 0 1 {name=l16 lab=tail_b}
T {wide for gm/I near weak inversion; the output
pairs drain to vdd, only the vcm side is folded} 100 80 0 0 0.2 0.2 {}

T {tails} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M1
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
C {lab_pin.sym} 220 370 0 1 {name=l17 lab=tail_a}
C {lab_pin.sym} 180 400 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 220 400 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 430 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M2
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
C {lab_pin.sym} 620 370 0 1 {name=l21 lab=tail_b}
C {lab_pin.sym} 580 400 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 620 400 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 430 0 1 {name=l24 lab=vss}
T {one tail device each, I_t per pair} 260 460 0 0 0.2 0.2 {}

T {fold into the control diode} 900 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M7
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
C {lab_pin.sym} 920 370 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} 880 400 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 920 400 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 920 430 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M8
L=2
W=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 70 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 920 100 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 920 130 0 1 {name=l32 lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=M9
L=2
W=0.68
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
C {lab_pin.sym} 1120 70 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1080 100 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1120 100 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1120 130 0 1 {name=l36 lab=fold}
T {1.28 I_t at W 0.68 (narrow pfets carry more
than W says), so 0.28 I_t is left for the diode} 1160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 250 0 0 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 220 0 1 {name=l37 lab=fold}
C {lab_pin.sym} 1080 250 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1120 250 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1120 280 0 1 {name=l40 lab=ctl_out}
T {gate at vss: fold sits one pfet Vsg up, which tracks
the pfet threshold and stays above the pair sources
from ss cold to ff hot} 1160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M11
L=0.5
W=0.42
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
C {lab_pin.sym} 1120 370 0 1 {name=l41 lab=ctl_out}
C {lab_pin.sym} 1080 400 0 0 {name=l42 lab=ctl_out}
C {lab_pin.sym} 1120 400 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1120 430 0 1 {name=l44 lab=deg_d}
T {four sink devices: each side mirrors it 1.1 units:4,
about 0.07 units I_t at balance; the diode keeps
the control node low impedance} 1160 380 0 0 0.2 0.2 {}

T {cascode bias} 1500 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M12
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 70 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 100 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1520 100 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1520 130 0 1 {name=l48 lab=cascode_bias}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M13
L=12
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
C {lab_pin.sym} 1520 370 0 1 {name=l49 lab=cascode_bias}
C {lab_pin.sym} 1480 400 0 0 {name=l50 lab=cascode_bias}
C {lab_pin.sym} 1520 400 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1520 430 0 1 {name=l52 lab=vss}
T {0.4 I_t into a long diode puts the
cascode gate high enough that the sinks
keep their saturation at ss cold} 1560 380 0 0 0.2 0.2 {}

T {correction sinks, multiplied by units} 1900 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M14
L=0.5
W=1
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
C {lab_pin.sym} 1920 170 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 1880 200 0 0 {name=l54 lab=cascode_bias}
C {lab_pin.sym} 1920 200 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1920 230 0 1 {name=l56 lab=sink_p}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=M16
L=0.5
W=0.42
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
C {lab_pin.sym} 1920 370 0 1 {name=l57 lab=sink_p}
C {lab_pin.sym} 1880 400 0 0 {name=l58 lab=ctl_in}
C {lab_pin.sym} 1920 400 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1920 430 0 1 {name=l60 lab=deg_p}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M15
L=0.5
W=1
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
C {lab_pin.sym} 2220 170 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 2180 200 0 0 {name=l62 lab=cascode_bias}
C {lab_pin.sym} 2220 200 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2220 230 0 1 {name=l64 lab=sink_n}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=M17
L=0.5
W=0.42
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
C {lab_pin.sym} 2220 370 0 1 {name=l65 lab=sink_n}
C {lab_pin.sym} 2180 400 0 0 {name=l66 lab=ctl_in}
C {lab_pin.sym} 2220 400 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2220 430 0 1 {name=l68 lab=deg_n}
T {cascodes take the sinks' output
conductance off the node, which
would halve the loop gain} 1960 110 0 0 0.2 0.2 {}
T {short and narrow: the sinks' gate
area loads the control diode and
sets the loop's second pole. L 0.5
keeps that pole at a third of the
diode current} 1960 460 0 0 0.2 0.2 {}

T {sink degeneration} 2500 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2560 160 0 0 {name=RP
L="'(222e3 / units - 525.7) / 470.98'"
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2560 130 0 1 {name=l69 lab=deg_p}
C {lab_pin.sym} 2560 190 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2540 160 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2560 300 0 0 {name=RN
L="'(222e3 / units - 525.7) / 470.98'"
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2560 270 0 1 {name=l72 lab=deg_n}
C {lab_pin.sym} 2560 330 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2540 300 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2560 440 0 0 {name=RD
L=128.50
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2560 410 0 1 {name=l75 lab=deg_d}
C {lab_pin.sym} 2560 470 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 2540 440 0 0 {name=l77 lab=vss}
T {one res_high_po_0p69 a side under all its sinks: 222 kOhm / units,
and 1.1 times 222 kOhm / 4 under the diode (61.0 kOhm), which
raises the mirror to 1.1 units:4 and the loop gain by 0.7 dB.
About 40 mV at tt: the sinks' noise power falls to about a third,
and the loop still reaches twice the nominal sink current.
One straight piece each, because every extra segment adds
525.7 ohm of heads} 2620 120 0 0 0.2 0.2 {}
