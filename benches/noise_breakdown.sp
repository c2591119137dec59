phonepolyphase noise breakdown: output noise of I by device at the centred code
.param trim_code=9 xcouple_off_level=0 inputs_short_level=0
.include benches/lib/filter_fixture.sp

vsig_i_p src_i_p vcm dc 0 ac 0.5
vsig_i_n src_i_n vcm dc 0 ac 0.5 180
vsig_q_p src_q_p vcm dc 0 ac 0.5 -90
vsig_q_n src_q_n vcm dc 0 ac 0.5 90

* KLU breaks .noise
.options klu=0

.control
let fc_target = 2e6
let trim_sweep = 0
let trim_strict = 1
.endc
.include benches/lib/trim_search.ctl
.include benches/lib/noise_breakdown.ctl
.end
