ideal complex gm-C bandpass through the power-up bench's trim search, power-up and tones
.param trim_code=9 vdd=1.8 cubic=0
.param tone_amplitude=20m tone_frequency=2meg tone_start=100u tone_flip=106u
.include tests/cases/complex_ideal_core.sp
.include benches/lib/power_up_tones.sp

.control
let fc_target = 2e6
let trim_sweep = 0
let trim_strict = 0
.endc
.include benches/lib/trim_search.ctl
.include benches/lib/power_up_run.ctl
.end
