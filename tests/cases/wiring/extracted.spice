* small section 1, as Magic would extract it
.subckt pp_section1 a b vdd vss
X0 a xg_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 a b 1e-15
C1 a vss 2e-15
C2 xg_t b 4e-15
C3 xg_t xg_u 8e-15
C4 vss xg_u 16e-15
C5 b a 0.5e-15
C6 vdd
+ vss 32e-15
.ends
