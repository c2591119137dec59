* Supply and control levels of pp_filter ramped from zero over tramp, as at power-up. The logic
* levels follow the supply. The dc values serve the operating points of the trim search; a
* transient with uic starts from zero. The including deck defines tramp, trim_code,
* xcouple_off_level and inputs_short_level.
vsupply vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

vtrim0 trim0 0 dc {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
+ pwl(0 0 {tramp} {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))})
vtrim1 trim1 0 dc {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
+ pwl(0 0 {tramp} {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))})
vtrim2 trim2 0 dc {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
+ pwl(0 0 {tramp} {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))})
vtrim3 trim3 0 dc {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
+ pwl(0 0 {tramp} {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))})
vxcouple xcouple_off 0 dc {vdd*xcouple_off_level} pwl(0 0 {tramp} {vdd*xcouple_off_level})
vshort inputs_short 0 dc {vdd*inputs_short_level} pwl(0 0 {tramp} {vdd*inputs_short_level})
