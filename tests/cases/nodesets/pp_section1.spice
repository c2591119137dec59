* pp_section1 reduced to a few nets, for the nodeset generator's tests
.subckt pp_section1 in_i_p in_i_n n1_i_p n1_i_n vdd vss
+ trim0
xseries in_i_p gin_i_p keep_i series_b vdd vss pp_tgate
xgin gin_i_p gin_i_n n1_i_p n1_i_n trim0 vdd vss pp_gm units=6
cwire n1_i_p vss 30f
.ends
.subckt other a b
rlater a later_net 1k
.ends
