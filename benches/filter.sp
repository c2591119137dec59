phonepolyphase filter: trim search, image rejection, gain, centre frequency, supply current
.param trim_code=9 trim_sweep=0 q_phase=0 tone_amplitude=20m
.param xcouple_off_level=0 inputs_short_level=0
.include benches/lib/filter_fixture.sp

* +2 MHz is I = cos, Q = sin; q_phase = 180 gives the image at -2 MHz
vsig_i_p src_i_p vcm dc 0 ac 0.5 sin(0 {tone_amplitude/2} 2meg 0 0 90)
vsig_i_n src_i_n vcm dc 0 ac 0.5 180 sin(0 {tone_amplitude/2} 2meg 0 0 270)
vsig_q_p src_q_p vcm dc 0 ac 0.5 -90 sin(0 {tone_amplitude/2} 2meg 0 0 {q_phase})
vsig_q_n src_q_n vcm dc 0 ac 0.5 90 sin(0 {tone_amplitude/2} 2meg 0 0 {q_phase+180})

* trim_sweep = 1 runs all 16 trim codes for the trim curve (make sim-typ, make corners). The control
* language cannot read a .param, so the value is read back from this resistor.
rtrim_sweep trim_sweep_flag 0 {1 + trim_sweep}

.control
let fc_target = 2e6
let trim_sweep = @rtrim_sweep[resistance] - 1
let trim_strict = 0
.endc
.include benches/lib/trim_search.ctl
.include benches/lib/tone_runs.ctl
.end
