* made-up extraction of the section 2 above: the pair and common tail of xgc (one unit), its loads,
* and the sinks and cascodes of xcd (one unit), one load and one sink the other way round, and a trim
* switch on the tail net that must not be taken
.subckt pp_section2 a_p a_n b_p b_n vbn vbp vcm cm_out cm_in vdd vss
X0 b_n a_p xgc_sp vss sky130_fd_pr__nfet_01v8 w=1.25 l=2.5
X1 b_p a_n xgc_sn vss sky130_fd_pr__nfet_01v8 w=1.25 l=2.5
X2 xgc_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
X3 vss vbn xgc_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
X4 xgc_p1 t0 xgc_tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15
X5 b_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
X6 vdd vbp b_n vdd sky130_fd_pr__pfet_01v8 w=8 l=4
X7 b_p xcd_cascode_bias xcd_sink_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X8 xcd_sink_p cm_in xcd_deg_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X9 xcd_sink_n xcd_cascode_bias b_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X10 xcd_sink_n cm_in xcd_deg_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X11 xcd_cascode_bias xcd_cascode_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12
.ends
