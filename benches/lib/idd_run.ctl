* Supply current with no tones, written for benches/post/filter.tcl. It is the mean over the settled
* end of a short transient and never an operating point, which can fall back to a false one.
.control
set wr_singlescale
set wr_vecnames
save vsupply#branch

tran 20n 2u 1u
let idd = -i(vsupply)
wrdata idd.txt idd
.endc
