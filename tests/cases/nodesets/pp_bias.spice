* pp_bias reduced to a few nets, for the nodeset generator's tests
.subckt pp_bias vbn vbp vdd vss
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8 L=12 W=6
XM2 vbn ng vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=16
.ends
