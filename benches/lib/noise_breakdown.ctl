* Output noise of I with every device's integrated share, written for benches/post/noise_breakdown.tcl.
* The spectrum and the gain are taken as in benches/lib/noise.ctl, so the totals can be compared.
.control
set wr_singlescale
set wr_vecnames
ac lin 1 2meg 2meg
let gain_plus = vm(out_i_p, out_i_n)
wrdata gain_plus.txt gain_plus

* one summary over the whole sweep keeps each device's integrated noise in noise2
noise v(out_i_p, out_i_n) vsig_i_p lin 201 1.5meg 2.5meg 1
setplot noise1
wrdata output_noise.txt onoise_spectrum
setplot noise2
set filetype = ascii
write device_noise.raw
.endc
