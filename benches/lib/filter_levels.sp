* Supply and static control levels of pp_filter in its benches. The including deck defines
* trim_code, xcouple_off_level and inputs_short_level (0 or 1).
vsupply vdd 0 {vdd}

vtrim0 trim0 0 {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vxcouple xcouple_off 0 {vdd*xcouple_off_level}
vshort inputs_short 0 {vdd*inputs_short_level}
