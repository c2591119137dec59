phonepolyphase im3: two tones at +1.9 and +2.1 MHz, products at +1.7 and +2.3 MHz, and headroom
.param trim_code=9 xcouple_off_level=0 inputs_short_level=0 tone_amplitude=70m
.include benches/lib/filter_fixture.sp

* each pin carries both tones in series; +f is I = cos, Q = sin
vsig_i_p src_i_p tone_i_p dc 0 ac 0.5 sin(0 {tone_amplitude/2} 1.9meg 0 0 90)
vtwo_i_p tone_i_p vcm dc 0 sin(0 {tone_amplitude/2} 2.1meg 0 0 90)
vsig_i_n src_i_n tone_i_n dc 0 ac 0.5 180 sin(0 {tone_amplitude/2} 1.9meg 0 0 270)
vtwo_i_n tone_i_n vcm dc 0 sin(0 {tone_amplitude/2} 2.1meg 0 0 270)
vsig_q_p src_q_p tone_q_p dc 0 ac 0.5 -90 sin(0 {tone_amplitude/2} 1.9meg 0 0 0)
vtwo_q_p tone_q_p vcm dc 0 sin(0 {tone_amplitude/2} 2.1meg 0 0 0)
vsig_q_n src_q_n tone_q_n dc 0 ac 0.5 90 sin(0 {tone_amplitude/2} 1.9meg 0 0 180)
vtwo_q_n tone_q_n vcm dc 0 sin(0 {tone_amplitude/2} 2.1meg 0 0 180)

.control
let fc_target = 2e6
let trim_sweep = 0
let trim_strict = 1
.endc
.include benches/lib/trim_search.ctl
.include build/bench/headroom_save.ctl
.control
set wr_singlescale
set wr_vecnames
save out_i_p out_i_n out_q_p out_q_n
* settle 6 us, then 10 us: whole periods of every tone and product
tran 5n 16u 6u
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
.endc
.include build/bench/headroom_measure.ctl
.control
linearize out_i out_q
wrdata im3.txt out_i out_q
.endc
.end
