pp_bias start-up from a supply ramp, at trim codes 0 and 15
.param tramp=1u
.param tsettle=15u
.param trim_code=0

* filter loads: the tails on vbn and the PMOS loads on vbp
.param tail_w=4 tail_l=1 tail_count=220
.param load_w=8 load_l=4 load_count=210
.csparam tail_count={tail_count} load_count={load_count}

* separate supplies for the bias and for each load, one ramp for all
* The dc value serves the operating point of the started state, the ramp the transient.
vbias vddb 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vloadn vddn 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vloadp vddp 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* trim pins, logic levels that ramp with the supply
vtrim0 trim0 0 dc {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
+ pwl(0 0 {tramp} {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))})
vtrim1 trim1 0 dc {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
+ pwl(0 0 {tramp} {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))})
vtrim2 trim2 0 dc {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
+ pwl(0 0 {tramp} {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))})
vtrim3 trim3 0 dc {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
+ pwl(0 0 {tramp} {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))})

xbias trim0 trim1 trim2 trim3 vbn vbp vcm vddb 0 pp_bias

xtails vddn vbn 0 0 sky130_fd_pr__nfet_01v8 L={tail_l} W={tail_w} nf=1 ad={0.29*tail_w} as={0.29*tail_w}
+ pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)} nrd={0.29/tail_w} nrs={0.29/tail_w} sa=0 sb=0 sd=0
+ mult={tail_count} m={tail_count}
xloads 0 vbp vddp vddp sky130_fd_pr__pfet_01v8 L={load_l} W={load_w} nf=1 ad={0.29*load_w} as={0.29*load_w}
+ pd={2*(load_w+0.29)} ps={2*(load_w+0.29)} nrd={0.29/load_w} nrs={0.29/load_w} sa=0 sb=0 sd=0
+ mult={load_count} m={load_count}
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1

* estimated wiring of the bias nets across the filter
cw_vbn vbn 0 0.5p
cw_vbp vbp 0 0.5p
cw_vcm vcm 0 0.2p

.tran 2n {tramp+tsettle}
.options method=gear maxstep=20n

* started state, for the operating point only: at zero supply the transient's own start has no
* other solution than all nodes at 0 V
.nodeset v(xbias.ng)=0.78 v(xbias.nd)=0.43 v(vbn)=0.76 v(vbp)=0.42 v(vcm)=1.19

* results kept in the constant plot across both codes
.control
let startup_worst = -1
let startup_codes = 0
let startup_code_count = 2
save time v(vddb) v(vbn) v(vbp) v(vcm) i(vbias) i(vloadn) i(vloadp)
.endc

.control
set startup_code = 0
.endc
.include benches/lib/bias_startup_code.ctl

.control
set startup_code = 15
.endc
.include benches/lib/bias_startup_code.ctl

.include benches/lib/startup_report.ctl
.end
