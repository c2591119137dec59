* made-up extraction of the section above: pairs and common tails of xga (two units) and xgb (one unit),
* their loads, the sinks and cascodes of xcm (two units), some with drain and source the other way
* round, and devices that must not be taken
.subckt pp_section1 a_p a_n b_p b_n vbn vbp vcm cm_out cm_in vdd vss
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
X16 vdd vbp b_p vdd sky130_fd_pr__pfet_01v8 w=8 l=4
X17 b_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
X18 b_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
X19 b_n vbp vdd vdd
+ sky130_fd_pr__pfet_01v8 w=8 l=4
X20 vdd vbp b_n vdd sky130_fd_pr__pfet_01v8 w=8 l=4
X21 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
X22 b_p keep vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X23 xcm_fold xcm_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.68 l=2
X24 b_p xcm_cascode_bias xcm_sink_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X25 xcm_sink_p xcm_cascode_bias b_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X26 xcm_sink_p cm_in xcm_deg_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X27 xcm_deg_p cm_in xcm_sink_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X28 b_n xcm_cascode_bias xcm_sink_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X29 b_n xcm_cascode_bias xcm_sink_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X30 xcm_sink_n cm_in xcm_deg_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X31 xcm_sink_n cm_in xcm_deg_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X32 xcm_cascode_bias xcm_cascode_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12
X33 vss xcm_deg_p vss sky130_fd_pr__res_high_po_0p69 l=469.9
.ends
