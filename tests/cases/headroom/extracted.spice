* made-up extraction of the section above: pairs and tails of xga (two units) and xgb (one unit),
* some with drain and source the other way round, and devices that must not be taken
.subckt pp_section1 a_p a_n b_p b_n vbn vbp vdd vss
X0 b_n a_p xga_sp vss sky130_fd_pr__nfet_01v8 w=1.25 l=2.5
X1 xga_sp a_p b_n vss sky130_fd_pr__nfet_01v8 w=1.25 l=2.5
X2 b_p a_n xga_sn vss sky130_fd_pr__nfet_01v8 w=1.25 l=2.5
X3 b_p a_n xga_sn vss sky130_fd_pr__nfet_01v8 w=1.25 l=2.5
X4 xga_sp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
X5 vss vbn xga_sp vss sky130_fd_pr__nfet_01v8 w=2 l=4
X6 xga_sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
X7 xga_sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
X8 xga_ta t0 xga_tb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
X9 b_n b_n xgb_sp vss sky130_fd_pr__nfet_01v8 w=1.25 l=2.5
X10 b_p b_p xgb_sn vss sky130_fd_pr__nfet_01v8 w=1.25 l=2.5
X11 xgb_sp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
X12 vss vbn xgb_sn vss
+ sky130_fd_pr__nfet_01v8 w=2 l=4
X13 b_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
X14 xga_ta xga_sp vss sky130_fd_pr__res_high_po_0p69 l=67.68
.ends
