* I/Q tone drive of the filter, referred to vcm
* Every pin carries a first tone at tone_frequency and, in series, a second at second_frequency, each of
* tone_amplitude peak differential; second_tone = 0 turns the second off. +f is I = cos, Q = sin, and
* q_phase = 180 moves both tones to -f. The AC drive is +f, for the trim search.
vsig_i_p src_i_p tone_i_p dc 0 ac 0.5 sin(0 {tone_amplitude/2} {tone_frequency} 0 0 90)
vtwo_i_p tone_i_p vcm dc 0 sin(0 {second_tone*tone_amplitude/2} {second_frequency} 0 0 90)
vsig_i_n src_i_n tone_i_n dc 0 ac 0.5 180 sin(0 {tone_amplitude/2} {tone_frequency} 0 0 270)
vtwo_i_n tone_i_n vcm dc 0 sin(0 {second_tone*tone_amplitude/2} {second_frequency} 0 0 270)
vsig_q_p src_q_p tone_q_p dc 0 ac 0.5 -90 sin(0 {tone_amplitude/2} {tone_frequency} 0 0 {q_phase})
vtwo_q_p tone_q_p vcm dc 0 sin(0 {second_tone*tone_amplitude/2} {second_frequency} 0 0 {q_phase})
vsig_q_n src_q_n tone_q_n dc 0 ac 0.5 90 sin(0 {tone_amplitude/2} {tone_frequency} 0 0 {q_phase+180})
vtwo_q_n tone_q_n vcm dc 0 sin(0 {second_tone*tone_amplitude/2} {second_frequency} 0 0 {q_phase+180})
