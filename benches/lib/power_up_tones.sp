* I/Q tones of tone_amplitude peak differential, referred to vcm, that start after power-up: +f from
* tone_start (I = cos, Q = sin), and -f from tone_flip, where a second source turns Q over. Every
* source is a sine of phase 0 with a delay, so it is zero until it starts; I starts a quarter period
* early to begin as a cosine at tone_start. tone_flip - tone_start must be whole periods. The AC drive
* is +f, for the trim search.
vsig_i_p src_i_p vcm dc 0 ac 0.5
+ sin(0 {tone_amplitude/2} {tone_frequency} {tone_start - 0.25/tone_frequency} 0)
vsig_i_n src_i_n vcm dc 0 ac 0.5 180
+ sin(0 {-tone_amplitude/2} {tone_frequency} {tone_start - 0.25/tone_frequency} 0)
vsig_q_p src_q_p flip_q_p dc 0 ac 0.5 -90 sin(0 {tone_amplitude/2} {tone_frequency} {tone_start} 0)
vflip_q_p flip_q_p vcm dc 0 sin(0 {-tone_amplitude} {tone_frequency} {tone_flip} 0)
vsig_q_n src_q_n flip_q_n dc 0 ac 0.5 90 sin(0 {-tone_amplitude/2} {tone_frequency} {tone_start} 0)
vflip_q_n flip_q_n vcm dc 0 sin(0 {tone_amplitude} {tone_frequency} {tone_flip} 0)
