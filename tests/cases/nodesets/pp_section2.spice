* pp_section2 reduced to a few nets, for the nodeset generator's tests
.subckt pp_section2 n1_i_p n1_i_n out_i_p out_i_n vdd vss
xgfwd n1_i_p n1_i_n out_i_p out_i_n vdd vss pp_gm units=3
.ends
