phonepolyphase im3: two tones at +1.9 and +2.1 MHz, products at +1.7 and +2.3 MHz, and headroom
.param trim_code=9 xcouple_off_level=0 inputs_short_level=0
.param tone_amplitude=70m tone_frequency=1.9meg second_tone=1 second_frequency=2.1meg q_phase=0
.include benches/lib/filter_fixture.sp

.include benches/lib/tone_sources.sp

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
