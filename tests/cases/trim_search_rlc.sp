trim search on a parallel RLC whose capacitance follows the code
.param trim_code=0
.param cap_scale={1.3 - 0.04*trim_code}
iin 0 out_i_p dc 0 ac 1m
rp out_i_p out_i_n 1k
lp out_i_p out_i_n 39.79u
cp out_i_p out_i_n {159.15p*cap_scale}
vref out_i_n 0 0
.control
let fc_target = 2.1e6
let trim_sweep = 1
let trim_strict = 0
.endc
.include benches/lib/trim_search.ctl
.end
