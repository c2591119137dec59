* Mixer source impedance and next-stage load on the signal pins of pp_filter
rsrc_ip src_i_p in_i_p 2k
rsrc_in src_i_n in_i_n 2k
rsrc_qp src_q_p in_q_p 2k
rsrc_qn src_q_n in_q_n 2k

cload_ip out_i_p 0 0.2p
cload_in out_i_n 0 0.2p
cload_qp out_q_p 0 0.2p
cload_qn out_q_n 0 0.2p
