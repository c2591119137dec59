ideal complex gm-C bandpass through the tone bench's trim search, AC runs and tone runs
.param trim_code=9 vdd=1.8 cubic=0
.param tone_amplitude=20m tone_frequency=2meg second_tone=0 second_frequency=2meg q_phase=0
.include tests/cases/complex_ideal_core.sp
.include benches/lib/tone_sources.sp

.control
let fc_target = 2e6
let trim_sweep = 0
let trim_strict = 0
.endc
.include benches/lib/trim_search.ctl
.include benches/lib/ac_runs.ctl
.include benches/lib/tone_runs.ctl
.end
