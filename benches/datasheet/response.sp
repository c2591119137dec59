phonepolyphase datasheet: positive- and negative-frequency response of I at the chosen trim code
.param trim_code=9 xcouple_off_level=0 inputs_short_level=0
.include benches/lib/filter_fixture.sp

vsig_i_p src_i_p vcm dc 0 ac 0.5
vsig_i_n src_i_n vcm dc 0 ac 0.5 180
vsig_q_p src_q_p vcm dc 0 ac 0.5 -90
vsig_q_n src_q_n vcm dc 0 ac 0.5 90

.control
let fc_target = 2e6
let trim_sweep = 0
let trim_strict = 1
.endc
.include benches/lib/trim_search.ctl
.control
set wr_singlescale
set wr_vecnames

* +f: Q lags I by 90 degrees
ac lin 991 100k 10meg
let gain_db = db(vm(out_i_p, out_i_n))
wrdata response_plus.txt gain_db

* -f: Q leads I
alter @vsig_q_p[acphase] = 90
alter @vsig_q_n[acphase] = -90
ac lin 991 100k 10meg
let gain_db = db(vm(out_i_p, out_i_n))
wrdata response_minus.txt gain_db
.endc
.end
