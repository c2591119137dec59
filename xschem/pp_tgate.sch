v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transmission gate} 0 -260 0 0 0.4 0.4 {}
T {en high: a to b} 0 -220 0 0 0.25 0.25 {}
C {iopin.sym} 40 -160 0 0 {name=p1 lab=a}
C {iopin.sym} 40 -140 0 0 {name=p2 lab=b}
C {ipin.sym} 40 -120 0 0 {name=p3 lab=en}
C {opin.sym} 140 -120 0 0 {name=p6 lab=en_b}
C {iopin.sym} 40 -100 0 0 {name=p4 lab=vdd}
C {iopin.sym} 40 -80 0 0 {name=p5 lab=vss}

T {inverter} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M3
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
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l3 lab=en}
C {lab_pin.sym} 120 130 0 1 {name=l4 lab=en_b}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M4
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
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 120 200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 230 0 1 {name=l8 lab=vss}
T {minimum size, it only drives the pass gates} 180 150 0 0 0.2 0.2 {}

T {pass devices} 400 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M1
L=0.15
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
C {lab_pin.sym} 520 70 0 1 {name=l9 lab=a}
C {lab_pin.sym} 480 100 0 0 {name=l10 lab=en}
C {lab_pin.sym} 520 100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 520 130 0 1 {name=l12 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 500 220 0 0 {name=M2
L=0.15
W=4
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
C {lab_pin.sym} 520 190 0 1 {name=l13 lab=a}
C {lab_pin.sym} 480 220 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 520 220 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 520 250 0 1 {name=l16 lab=b}
T {a few kilohms at 1.2 V, where the nfet alone is weak at ss;
the gate it drives is purely capacitive} 580 150 0 0 0.2 0.2 {}
