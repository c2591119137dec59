phonepolyphase lowpass: I and Q gain match with the cross-coupling off
.param trim_code=9 xcouple_off_level=0 inputs_short_level=0
.param drive_i=1 drive_q=1
.include benches/lib/filter_fixture.sp

vsig_i_p src_i_p vcm dc 0 ac {0.5*drive_i}
vsig_i_n src_i_n vcm dc 0 ac {0.5*drive_i} 180
vsig_q_p src_q_p vcm dc 0 ac {0.5*drive_q} -90
vsig_q_n src_q_n vcm dc 0 ac {0.5*drive_q} 90

.control
let fc_target = 2e6
let trim_sweep = 0
let trim_strict = 1
.endc
.include benches/lib/trim_search.ctl
.control
set wr_singlescale
set wr_vecnames

* I alone, then Q alone: a complex drive would pass a filter whose cross-coupling stayed on
alterparam xcouple_off_level=1
alterparam drive_q=0
reset
ac lin 1 100k 100k
let gain_i = vm(out_i_p, out_i_n)
let cross_q = vm(out_q_p, out_q_n)
wrdata lowpass_i.txt gain_i cross_q
destroy

alterparam drive_i=0
alterparam drive_q=1
reset
ac lin 1 100k 100k
let gain_q = vm(out_q_p, out_q_n)
let cross_i = vm(out_i_p, out_i_n)
wrdata lowpass_q.txt gain_q cross_i
.endc
.end
