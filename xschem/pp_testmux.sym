v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=out_i_p dir=inout}
L 7 -80 -70 -60 -70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=out_i_n dir=inout}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=out_q_p dir=inout}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=out_q_n dir=inout}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vcm dir=inout}
L 7 -80 10 -60 10 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vbn dir=inout}
L 7 -80 30 -60 30 {}
B 5 -82.5 47.5 -77.5 52.5 {name=sel0 dir=in}
L 7 -80 50 -60 50 {}
B 5 -82.5 67.5 -77.5 72.5 {name=sel1 dir=in}
L 7 -80 70 -60 70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=atest_p dir=inout}
L 7 60 -70 80 -70 {}
B 5 77.5 -52.5 82.5 -47.5 {name=atest_n dir=inout}
L 7 60 -50 80 -50 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vdd dir=inout}
L 7 60 -30 80 -30 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vss dir=inout}
L 7 60 -10 80 -10 {}
T {@symname} -40 60 0 0 0.2 0.2 {}
T {@name} -40 -100 0 0 0.2 0.2 {}
