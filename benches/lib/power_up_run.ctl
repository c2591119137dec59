* The filter powered up from zero at the code of the trim search, written for
* benches/post/powerup.tcl: idle from the ramp to tone_start, the swing read over the last 10 us before
* it, then 6 us of +f and 6 us of -f, each settled for 4 us and read over its last 2 us. The including
* deck defines the parameters tone_start and tone_flip of benches/lib/power_up_tones.sp.
.control
let swing_from = 90e-6
let swing_to = 100e-6
let tone_start = 100.25e-6
let tone_flip = 106.25e-6
let tone_end = 112.25e-6
let plus_from = tone_start + 4e-6
let minus_from = tone_flip + 4e-6
set value = "$&tone_start"
alterparam tone_start=$value
set value = "$&tone_flip"
alterparam tone_flip=$value
reset

* uic takes every node at 0 V with the supply, and no operating point is solved. The 20 ns ceiling on
* the internal step reads the image rejection about 0.05 dB above a 5 ns ceiling.
set wr_singlescale
set wr_vecnames
save out_i_p out_i_n out_q_p out_q_n src_i_p src_i_n
tran 5n $&tone_end $&swing_from 20n uic
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
let in_i = v(src_i_p) - v(src_i_n)
linearize out_i out_q in_i
wrdata power_up.txt out_i out_q in_i
echo "swing_from_s = $&swing_from"
echo "swing_to_s = $&swing_to"
echo "plus_from_s = $&plus_from"
echo "plus_to_s = $&tone_flip"
echo "minus_from_s = $&minus_from"
echo "minus_to_s = $&tone_end"
.endc
