* pp_filter: complex gm-C bandpass, +2.00 MHz centre, 1 MHz band

* filter with the CMFB control lines brought out
* cm_<node><channel>_out/_in are each CMFB amplifier's output and its sinks' gate. pp_filter joins
* every pair; the loop bench opens one pair for double injection.
.subckt pp_filter_core vdd vss in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n vcm
+ trim0 trim1 trim2 trim3 xcouple_off inputs_short atest_sel0 atest_sel1 atest_p atest_n
+ cm_1i_out cm_1i_in cm_1q_out cm_1q_in cm_2i_out cm_2i_in cm_2q_out cm_2q_in

xbias trim0 trim1 trim2 trim3 vbn vbp vcm vdd vss pp_bias

xsection1 in_i_p in_i_n in_q_p in_q_n n1_i_p n1_i_n n1_q_p n1_q_n
+ out_i_p out_i_n out_q_p out_q_n trim0 trim1 trim2 trim3 vbn vbp vcm xcouple_off inputs_short
+ cm_1i_out cm_1i_in cm_1q_out cm_1q_in vdd vss pp_section1

xsection2 n1_i_p n1_i_n n1_q_p n1_q_n out_i_p out_i_n out_q_p out_q_n
+ trim0 trim1 trim2 trim3 vbn vbp vcm xcouple_off cm_2i_out cm_2i_in cm_2q_out cm_2q_in vdd vss pp_section2

xtestmux out_i_p out_i_n out_q_p out_q_n vcm vbn atest_sel0 atest_sel1 atest_p atest_n vdd vss pp_testmux

* vcm decoupling, 2 pF, so the mixers and the CMFB references see a quiet node
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=33 MF=1 m=1

* estimated wiring of the top-level nets (schematic only)
cw_vbn vbn vss 150f
cw_vbp vbp vss 150f
cw_vcm vcm vss 150f
cw_n1ip n1_i_p vss 30f
cw_n1in n1_i_n vss 30f
cw_n1qp n1_q_p vss 30f
cw_n1qn n1_q_n vss 30f
cw_outip out_i_p vss 40f
cw_outin out_i_n vss 40f
cw_outqp out_q_p vss 40f
cw_outqn out_q_n vss 40f
.ends

.subckt pp_filter vdd vss in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n vcm
+ trim0 trim1 trim2 trim3 xcouple_off inputs_short atest_sel0 atest_sel1 atest_p atest_n
xcore vdd vss in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n vcm
+ trim0 trim1 trim2 trim3 xcouple_off inputs_short atest_sel0 atest_sel1 atest_p atest_n
+ cm_1i cm_1i cm_1q cm_1q cm_2i cm_2i cm_2q cm_2q pp_filter_core
.ends
