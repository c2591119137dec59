* Transients at +2 MHz and at -2 MHz (q_phase 0 and 180), settled for 4 us and kept for four
* whole periods, written for benches/post/filter_tone.tcl
.control
set wr_singlescale
set wr_vecnames
save out_i_p out_i_n out_q_p out_q_n src_i_p src_i_n

alterparam q_phase=0
reset
tran 5n 6u 4u
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
let in_i = v(src_i_p) - v(src_i_n)
linearize out_i out_q in_i
wrdata tone_plus.txt out_i out_q in_i

alterparam q_phase=180
reset
tran 5n 6u 4u
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
let in_i = v(src_i_p) - v(src_i_n)
linearize out_i out_q in_i
wrdata tone_minus.txt out_i out_q in_i
.endc
