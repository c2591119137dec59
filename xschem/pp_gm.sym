v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=outp dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=outn dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=trim0 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=trim1 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=trim2 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=trim3 dir=in}
B 5 77.5 37.5 82.5 42.5 {name=vbn dir=in}
B 5 77.5 57.5 82.5 62.5 {name=vbp dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 60 -40 80 -40 {}
L 7 60 -20 80 -20 {}
L 7 -80 20 -60 20 {}
L 7 -80 40 -60 40 {}
L 7 -80 60 -60 60 {}
L 7 -80 80 -60 80 {}
L 7 60 40 80 40 {}
L 7 60 60 80 60 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
T {inp} -55 -45 0 0 0.15 0.15 {}
T {inn} -55 -25 0 0 0.15 0.15 {}
T {outp} 25 -45 0 0 0.15 0.15 {}
T {outn} 25 -25 0 0 0.15 0.15 {}
T {trim[3:0]} -55 15 0 0 0.15 0.15 {}
T {vbn} 35 35 0 0 0.15 0.15 {}
T {vbp} 35 55 0 0 0.15 0.15 {}
T {@symname} -30 -70 0 0 0.2 0.2 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
T {units=@units} -30 -5 0 0 0.2 0.2 {}
