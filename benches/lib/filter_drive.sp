* Pins of pp_filter in its benches but the test pins: supply, static control levels, 2 kOhm per
* input pin, output loads. The including deck defines trim_code, xcouple_off_level and
* inputs_short_level (0 or 1).
vsupply vdd 0 {vdd}

* static logic levels
vtrim0 trim0 0 {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vxcouple xcouple_off 0 {vdd*xcouple_off_level}
vshort inputs_short 0 {vdd*inputs_short_level}

* mixer source impedance
rsrc_ip src_i_p in_i_p 2k
rsrc_in src_i_n in_i_n 2k
rsrc_qp src_q_p in_q_p 2k
rsrc_qn src_q_n in_q_n 2k

* next stage
cload_ip out_i_p 0 0.2p
cload_in out_i_n 0 0.2p
cload_qp out_q_p 0 0.2p
cload_qn out_q_n 0 0.2p
