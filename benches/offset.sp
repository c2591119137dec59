phonepolyphase offset: differential output offset with the inputs shorted to vcm
.param trim_code=9 xcouple_off_level=0 inputs_short_level=0
.param pin_step=0
.include benches/lib/filter_fixture.sp

vsig_i_p src_i_p vcm dc {pin_step/2} ac 0.5
vsig_i_n src_i_n vcm dc {-pin_step/2} ac 0.5 180
vsig_q_p src_q_p vcm dc {pin_step/2} ac 0.5 -90
vsig_q_n src_q_n vcm dc {-pin_step/2} ac 0.5 90

.control
let fc_target = 2e6
let trim_sweep = 0
let trim_strict = 1
.endc
.include benches/lib/trim_search.ctl
.control
set wr_singlescale
set wr_vecnames
alterparam inputs_short_level=1
reset
save out_i_p out_i_n out_q_p out_q_n in_i_p in_i_n in_q_p in_q_n
tran 10n 5u 4u
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
let pins_i = v(in_i_p) - v(in_i_n)
let pins_q = v(in_q_p) - v(in_q_n)
linearize out_i out_q pins_i pins_q
wrdata offset.txt out_i out_q pins_i pins_q
destroy

* 50 mV differential on the pins, which shorted inputs must keep from the outputs
alterparam pin_step=50m
reset
save out_i_p out_i_n out_q_p out_q_n in_i_p in_i_n in_q_p in_q_n
tran 10n 5u 4u
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
let pins_i = v(in_i_p) - v(in_i_n)
let pins_q = v(in_q_p) - v(in_q_n)
linearize out_i out_q pins_i pins_q
wrdata offset_step.txt out_i out_q pins_i pins_q
.endc
.end
