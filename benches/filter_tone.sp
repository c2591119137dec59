phonepolyphase filter: image rejection by 20 mV tones against the AC method, at the code of the trim search
.param trim_code=9 trim_sweep=0
.param tone_amplitude=20m tone_frequency=2meg second_tone=0 second_frequency=2meg q_phase=0
.param xcouple_off_level=0 inputs_short_level=0
.include benches/lib/filter_fixture.sp

.include benches/lib/tone_sources.sp

* trim_sweep = 1 runs all 16 trim codes, as in benches/filter.sp, read back from this resistor
rtrim_sweep trim_sweep_flag 0 {1 + trim_sweep}

.control
let fc_target = 2e6
let trim_sweep = @rtrim_sweep[resistance] - 1
let trim_strict = 0
.endc
.include benches/lib/trim_search.ctl
.include benches/lib/ac_runs.ctl
.include benches/lib/tone_runs.ctl
.end
