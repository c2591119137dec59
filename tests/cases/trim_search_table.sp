trim search on a parallel RLC whose centre frequency follows a table of codes
.param trim_code=0 flat_code=-1
.param fc_mhz={trim_code==0 ? 1.60 : trim_code==1 ? 1.65 : trim_code==2 ? 1.70 : trim_code==3 ? 1.75
+ : trim_code==4 ? 1.80 : trim_code==5 ? 1.85 : trim_code==6 ? 1.90 : trim_code==7 ? 1.95
+ : trim_code==8 ? 2.00 : trim_code==9 ? 2.05 : trim_code==10 ? 2.10 : trim_code==11 ? 2.15
+ : trim_code==12 ? 2.20 : trim_code==13 ? 2.25 : trim_code==14 ? 2.30 : 2.35}

* The mean of the -3 dB edges of a parallel RLC is sqrt(f0^2 + (bw/2)^2) with bw/2 = pi L f0^2 / R,
* so f0 is solved from the table's value. flat_code gets a response with no edges.
.param lval=39.79u rval=1k pi_value=3.14159265358979 kval={pi_value*lval/rval}
.param f0={sqrt((sqrt(1 + 4*kval*kval*fc_mhz*fc_mhz*1e12) - 1) / (2*kval*kval))}
iin 0 out_i_p dc 0 ac 1m
rp out_i_p out_i_n {trim_code==flat_code ? 1 : rval}
lp out_i_p out_i_n {trim_code==flat_code ? 1e3 : lval}
cp out_i_p out_i_n {1/(4*pi_value*pi_value*f0*f0*lval)}
vref out_i_n 0 0
.control
let fc_target = 2.02e6
let trim_sweep = 0
let trim_strict = 0
.endc
.include benches/lib/trim_search.ctl
.end
