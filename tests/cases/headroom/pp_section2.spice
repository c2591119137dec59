* one pp_gm and one pp_cmfb instance of a made-up section 2
.subckt pp_section2 a_p a_n b_p b_n vbn vbp vcm cm_out cm_in vdd vss
xgc a_p a_n b_p b_n t0 t1 t2 t3 vbn vbp vdd vss pp_gm units=1
xcd b_p b_n vcm vbn cm_out cm_in vdd vss pp_cmfb units=1
.ends
