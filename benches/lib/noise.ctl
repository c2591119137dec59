* Output noise of I and the positive-frequency gain of I at 2 MHz, written for benches/post/noise.tcl.
* The including deck drives I at ac 1 and Q at ac 1 -90 and names the I input source vsig_i_p.
.control
set wr_singlescale
set wr_vecnames
ac lin 1 2meg 2meg
let gain_plus = vm(out_i_p, out_i_n)
wrdata gain_plus.txt gain_plus
noise v(out_i_p, out_i_n) vsig_i_p lin 201 1.5meg 2.5meg
setplot noise1
wrdata output_noise.txt onoise_spectrum
.endc
