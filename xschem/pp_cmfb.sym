v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=outp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=outn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vcm dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=ctl_out dir=out}
B 5 77.5 17.5 82.5 22.5 {name=ctl_in dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 -80 40 -60 40 {}
L 7 60 -20 80 -20 {}
L 7 60 20 80 20 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
T {outp} -55 -46 0 0 0.15 0.15 {}
T {outn} -55 -26 0 0 0.15 0.15 {}
T {vcm} -55 14 0 0 0.15 0.15 {}
T {vbn} -55 34 0 0 0.15 0.15 {}
T {ctl_out} 55 -26 0 1 0.15 0.15 {}
T {ctl_in} 55 14 0 1 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 -80 0 0 0.2 0.2 {}
T {units=@units} -30 5 0 0 0.15 0.15 {}
