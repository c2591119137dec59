* Small-signal response at +2 MHz and at -2 MHz at the code of the trim search, written for
* benches/post/filter.tcl and benches/post/filter_tone.tcl. I stays at 0 degrees and Q moves from -90
* (+f) to +90 (-f). alter needs no reset, and the second AC still solves its own operating point.
.control
set wr_singlescale
set wr_vecnames
save out_i_p out_i_n out_q_p out_q_n src_i_p src_i_n

alter @vsig_q_p[acphase] = -90
alter @vsig_q_n[acphase] = 90
ac lin 1 2meg 2meg
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
let in_i = v(src_i_p) - v(src_i_n)
let out_i_re = real(out_i)
let out_i_im = imag(out_i)
let out_q_re = real(out_q)
let out_q_im = imag(out_q)
let in_i_re = real(in_i)
let in_i_im = imag(in_i)
wrdata ac_plus.txt out_i_re out_i_im out_q_re out_q_im in_i_re in_i_im

alter @vsig_q_p[acphase] = 90
alter @vsig_q_n[acphase] = -90
ac lin 1 2meg 2meg
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
let in_i = v(src_i_p) - v(src_i_n)
let out_i_re = real(out_i)
let out_i_im = imag(out_i)
let out_q_re = real(out_q)
let out_q_im = imag(out_q)
let in_i_re = real(in_i)
let in_i_im = imag(in_i)
wrdata ac_minus.txt out_i_re out_i_im out_q_re out_q_im in_i_re in_i_im
.endc
