noise referral on a complex summer of known gain
* I reaches the output through a flat gain a, Q through a VCCS into a capacitor: +90 degrees,
* falling as 1/f and equal to a at 2 MHz. Each input carries the noise of a 1 kOhm resistor.
.param a=0.5 gx=1e-4 cx=15.915p
vsig_i_p src_i 0 dc 0 ac 1
vsig_q_p src_q 0 dc 0 ac 1 -90
ri src_i in_i 1k
rq src_q in_q 1k
ci in_i 0 1f
cq in_q 0 1f
ei out_a 0 in_i 0 {a}
gq 0 out_b in_q 0 {-gx}
cb out_b 0 {cx}
rb out_b 0 1e12
ra out_a out_i_p 1e-3
eb out_i_n 0 out_b 0 -1
.include benches/lib/noise.ctl
.end
