* pp_section1: node 1 of the I and Q channels, hand-written

.subckt pp_section1 in_i_p in_i_n in_q_p in_q_n n1_i_p n1_i_n n1_q_p n1_q_n
+ n2_i_p n2_i_n n2_q_p n2_q_n trim0 trim1 trim2 trim3 vbn vbp vcm xcouple_off inputs_short
+ cm_i_out cm_i_in cm_q_out cm_q_in vdd vss

* input switches, opened and shunted to vcm by inputs_short
xshunt_in_ip gin_i_p vcm inputs_short keep_in_ip vdd vss pp_tgate
xshunt_in_in gin_i_n vcm inputs_short keep_in_in vdd vss pp_tgate
xshunt_in_qp gin_q_p vcm inputs_short keep_in_qp vdd vss pp_tgate
xshunt_in_qn gin_q_n vcm inputs_short keep_in_qn vdd vss pp_tgate
xseries_in_ip in_i_p gin_i_p keep_in_ip series_in_ip_b vdd vss pp_tgate
xseries_in_in in_i_n gin_i_n keep_in_in series_in_in_b vdd vss pp_tgate
xseries_in_qp in_q_p gin_q_p keep_in_qp series_in_qp_b vdd vss pp_tgate
xseries_in_qn in_q_n gin_q_n keep_in_qn series_in_qn_b vdd vss pp_tgate

* cross-coupling switches, opened and shunted to vcm by xcouple_off
* Each series switch takes its enable from the inverter of its own shunt switch.
xshunt_x_ip gx_i_p vcm xcouple_off keep_x_ip vdd vss pp_tgate
xshunt_x_in gx_i_n vcm xcouple_off keep_x_in vdd vss pp_tgate
xshunt_x_qp gx_q_p vcm xcouple_off keep_x_qp vdd vss pp_tgate
xshunt_x_qn gx_q_n vcm xcouple_off keep_x_qn vdd vss pp_tgate
xseries_x_ip n1_i_p gx_i_p keep_x_ip series_x_ip_b vdd vss pp_tgate
xseries_x_in n1_i_n gx_i_n keep_x_in series_x_in_b vdd vss pp_tgate
xseries_x_qp n1_q_p gx_q_p keep_x_qp series_x_qp_b vdd vss pp_tgate
xseries_x_qn n1_q_n gx_q_n keep_x_qn series_x_qn_b vdd vss pp_tgate

* node 1I: Gin vinI - G v1I - G v2I - Gx v1Q
xgin_i gin_i_p gin_i_n n1_i_p n1_i_n trim0 trim1 trim2 trim3 vbn vbp vdd vss pp_gm units=6
xgdamp_i n1_i_n n1_i_p n1_i_p n1_i_n trim0 trim1 trim2 trim3 vbn vbp vdd vss pp_gm units=3
xgback_i n2_i_n n2_i_p n1_i_p n1_i_n trim0 trim1 trim2 trim3 vbn vbp vdd vss pp_gm units=3
xgx_i gx_q_n gx_q_p n1_i_p n1_i_n trim0 trim1 trim2 trim3 vbn vbp vdd vss pp_gm units=17

* node 1Q: Gin vinQ - G v1Q - G v2Q + Gx v1I
xgin_q gin_q_p gin_q_n n1_q_p n1_q_n trim0 trim1 trim2 trim3 vbn vbp vdd vss pp_gm units=6
xgdamp_q n1_q_n n1_q_p n1_q_p n1_q_n trim0 trim1 trim2 trim3 vbn vbp vdd vss pp_gm units=3
xgback_q n2_q_n n2_q_p n1_q_p n1_q_n trim0 trim1 trim2 trim3 vbn vbp vdd vss pp_gm units=3
xgx_q gx_i_p gx_i_n n1_q_p n1_q_n trim0 trim1 trim2 trim3 vbn vbp vdd vss pp_gm units=17

* common-mode feedback, 29 units at each node
xcmfb_i n1_i_p n1_i_n vcm vbn cm_i_out cm_i_in vdd vss pp_cmfb units=29
xcmfb_q n1_q_p n1_q_n vcm vbn cm_q_out cm_q_in vdd vss pp_cmfb units=29

* node capacitors, 11.6 um x 11.6 um MIM units of 0.276 pF
* The floating part is two antiparallel halves of 8 units (4.42 pF), so each side carries half of
* its bottom plate. The grounded part, 15 units a side with the bottom plate on vss, adds 2.07 pF
* differential and sets the dominant pole of the CMFB loop. Section 2 keeps 9 + 9 and 11, but here
* the CMFB loop drives 29 sink units against 23, so a larger grounded share is needed to keep its
* phase margin at the same differential capacitance.
xcf_ia n1_i_p n1_i_n sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 mult=8 m=8
xcf_ib n1_i_n n1_i_p sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 mult=8 m=8
xcg_ip n1_i_p vss sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 mult=15 m=15
xcg_in n1_i_n vss sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 mult=15 m=15
xcf_qa n1_q_p n1_q_n sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 mult=8 m=8
xcf_qb n1_q_n n1_q_p sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 mult=8 m=8
xcg_qp n1_q_p vss sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 mult=15 m=15
xcg_qn n1_q_n vss sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 mult=15 m=15

.ends pp_section1
