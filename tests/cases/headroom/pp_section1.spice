* two pp_gm instances and one pp_cmfb of a made-up section 1, for the headroom probe generator
.subckt pp_section1 a_p a_n b_p b_n vbn vbp vcm cm_out cm_in vdd vss
xga a_p a_n b_p b_n t0 t1 t2 t3 vbn vbp vdd vss pp_gm units=2
xgb b_n b_p b_p b_n
+ t0 t1 t2 t3 vbn vbp vdd vss pp_gm units=1
xcm b_p b_n vcm vbn cm_out cm_in vdd vss pp_cmfb units=2
.ends
