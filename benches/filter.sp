phonepolyphase filter: trim search, image rejection and gain by AC, centre frequency, supply current
.param trim_code=9 trim_sweep=0
.param tone_amplitude=0 tone_frequency=2meg second_tone=0 second_frequency=2meg q_phase=0
.param xcouple_off_level=0 inputs_short_level=0
.include benches/lib/filter_fixture.sp

* AC drive only; the supply-current transient runs with the tones at zero
.include benches/lib/tone_sources.sp

* trim_sweep = 1 runs all 16 trim codes for the trim curve (make sim-typ, make corners). The control
* language cannot read a .param, so the value is read back from this resistor.
rtrim_sweep trim_sweep_flag 0 {1 + trim_sweep}

.control
let fc_target = 2e6
let trim_sweep = @rtrim_sweep[resistance] - 1
let trim_strict = 0
.endc
.include benches/lib/trim_search.ctl
.include benches/lib/ac_runs.ctl
.include benches/lib/idd_run.ctl
.end
