* made-up extraction of the section above: pairs and common tails of xga (two units) and xgb (one unit),
* some with drain and source the other way round, and devices that must not be taken
.subckt pp_section1 a_p a_n b_p b_n vbn vbp vdd vss
X0 b_n a_p xga_sp vss sky130_fd_pr__nfet_01v8 w=1.25 l=2.5
X1 xga_sp a_p b_n vss sky130_fd_pr__nfet_01v8 w=1.25 l=2.5
X2 b_p a_n xga_sn vss sky130_fd_pr__nfet_01v8 w=1.25 l=2.5
X3 b_p a_n xga_sn vss sky130_fd_pr__nfet_01v8 w=1.25 l=2.5
X4 xga_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
X5 vss vbn xga_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
X6 xga_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
X7 xga_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
X8 xga_p1 t0 xga_tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15
X9 b_n b_n xgb_sp vss sky130_fd_pr__nfet_01v8 w=1.25 l=2.5
X10 b_p b_p xgb_sn vss sky130_fd_pr__nfet_01v8 w=1.25 l=2.5
X11 xgb_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
X12 vss vbn xgb_tail vss
+ sky130_fd_pr__nfet_01v8 w=4 l=1
X13 b_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
X14 xga_tail xga_p1 vss sky130_fd_pr__res_high_po_0p69 l=7.07
X15 xgb_tail t0 xgb_n1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15
.ends
