v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=trim0 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=trim1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trim2 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim3 dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=vbn dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=vbp dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vcm dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 -100 -60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 80 -40 100 -40 {}
L 7 80 0 100 0 {}
L 7 80 40 100 40 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
T {trim0} -75 -67 0 0 0.15 0.15 {}
T {trim1} -75 -47 0 0 0.15 0.15 {}
T {trim2} -75 -27 0 0 0.15 0.15 {}
T {trim3} -75 -7 0 0 0.15 0.15 {}
T {vbn} 50 -47 0 0 0.15 0.15 {}
T {vbp} 50 -7 0 0 0.15 0.15 {}
T {vcm} 50 33 0 0 0.15 0.15 {}
T {vdd} 5 -77 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {@symname} -30 50 0 0 0.2 0.2 {}
T {@name} -30 -110 0 0 0.2 0.2 {}
