* pp_section2: node 2 of the I and Q channels, hand-written

.subckt pp_section2 n1_i_p n1_i_n n1_q_p n1_q_n out_i_p out_i_n out_q_p out_q_n
+ trim0 trim1 trim2 trim3 vbn vbp vcm xcouple_off cm_i_out cm_i_in cm_q_out cm_q_in vdd vss

* cross-coupling switches, opened and shunted to vcm by xcouple_off
* Each series switch takes its enable from the inverter of its own shunt switch.
xshunt_x_ip gx_i_p vcm xcouple_off keep_x_ip vdd vss pp_tgate
xshunt_x_in gx_i_n vcm xcouple_off keep_x_in vdd vss pp_tgate
xshunt_x_qp gx_q_p vcm xcouple_off keep_x_qp vdd vss pp_tgate
xshunt_x_qn gx_q_n vcm xcouple_off keep_x_qn vdd vss pp_tgate
xseries_x_ip out_i_p gx_i_p keep_x_ip series_x_ip_b vdd vss pp_tgate
xseries_x_in out_i_n gx_i_n keep_x_in series_x_in_b vdd vss pp_tgate
xseries_x_qp out_q_p gx_q_p keep_x_qp series_x_qp_b vdd vss pp_tgate
xseries_x_qn out_q_n gx_q_n keep_x_qn series_x_qn_b vdd vss pp_tgate

* node 2I: G v1I - G v2I - Gx v2Q
xgfwd_i n1_i_p n1_i_n out_i_p out_i_n trim0 trim1 trim2 trim3 vbn vbp vdd vss pp_gm units=3
xgdamp_i out_i_n out_i_p out_i_p out_i_n trim0 trim1 trim2 trim3 vbn vbp vdd vss pp_gm units=3
xgx_i gx_q_n gx_q_p out_i_p out_i_n trim0 trim1 trim2 trim3 vbn vbp vdd vss pp_gm units=17

* node 2Q: G v1Q - G v2Q + Gx v2I
xgfwd_q n1_q_p n1_q_n out_q_p out_q_n trim0 trim1 trim2 trim3 vbn vbp vdd vss pp_gm units=3
xgdamp_q out_q_n out_q_p out_q_p out_q_n trim0 trim1 trim2 trim3 vbn vbp vdd vss pp_gm units=3
xgx_q gx_i_p gx_i_n out_q_p out_q_n trim0 trim1 trim2 trim3 vbn vbp vdd vss pp_gm units=17

* common-mode feedback, 23 units at each node
xcmfb_i out_i_p out_i_n vcm vbn cm_i_out cm_i_in vdd vss pp_cmfb units=23
xcmfb_q out_q_p out_q_n vcm vbn cm_q_out cm_q_in vdd vss pp_cmfb units=23

* node capacitors, 11.6 um x 11.6 um MIM units of 0.276 pF
* The floating part is two antiparallel halves of 9 units (4.97 pF), so each side carries half of
* its bottom plate. The grounded part, 11 units a side with the bottom plate on vss, adds 1.52 pF
* differential and sets the dominant pole of the CMFB loop, which the degenerated sinks need lower.
* 9 + 9 + 11 / 2 units keep the differential capacitance of 10 + 10 + 7 / 2. The unit size puts fc at
* 2.00 MHz at code 9 and tt with the cells' own capacitance (gm_sections_ac with bench bias, schematic).
xcf_ia out_i_p out_i_n sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 mult=9 m=9
xcf_ib out_i_n out_i_p sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 mult=9 m=9
xcg_ip out_i_p vss sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 mult=11 m=11
xcg_in out_i_n vss sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 mult=11 m=11
xcf_qa out_q_p out_q_n sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 mult=9 m=9
xcf_qb out_q_n out_q_p sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 mult=9 m=9
xcg_qp out_q_p vss sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 mult=11 m=11
xcg_qn out_q_n vss sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 mult=11 m=11

.ends pp_section2
