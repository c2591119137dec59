* section wiring for the layout-figure tests: n1_i_p 100 fF, n1_i_n 102 fF, n1_q_p 101 fF, n1_q_n 103 fF
.subckt pp_section1 n1_i_p n1_i_n n1_q_p n1_q_n vss
Cw0 n1_i_p vss 60f
Cw1 n1_i_p n1_i_n 40f
Cw2 n1_i_n vss 62e-15
Cw3 n1_q_p vss 1.01e-13
Cw4 n1_q_n vss 103f
Cw5 inner vss 500f
X0 n1_i_p n1_i_n sky130_fd_pr__cap_mim_m3_1 w=11.9 l=11.9
.ends
