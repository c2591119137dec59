phonepolyphase datasheet: pp_bias start-up waveforms from a 1 us supply ramp
.param tramp=1u
.param tsettle=9u

* as benches/bias_startup.sp: one ramp for the bias and its filter loads, code 9
vbias vddb 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vloadn vddn 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vloadp vddp 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xbias vddb 0 0 vddb vbn vbp vcm vddb 0 pp_bias
xtails vddn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=220 m=220
xloads 0 vbp vddp vddp sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=210 m=210
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
cw_vbn vbn 0 0.5p
cw_vbp vbp 0 0.5p
cw_vcm vcm 0 0.2p

.options method=gear maxstep=20n
.nodeset v(xbias.ng)=0.78 v(xbias.nd)=0.43 v(vbn)=0.76 v(vbp)=0.42 v(vcm)=1.19

.control
set wr_singlescale
set wr_vecnames
save v(vddb) v(vbn) v(vbp) v(vcm) i(vloadn) i(vloadp)
tran 2n 10u
let supply = v(vddb)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vcm_v = v(vcm)
let tail_ua = -i(vloadn) / 220 * 1e6
let load_ua = -i(vloadp) / 210 * 1e6
linearize supply vbn_v vbp_v vcm_v tail_ua load_ua
wrdata startup.txt supply vbn_v vbp_v vcm_v tail_ua load_ua
meas tran tail_final_ua avg tail_ua from=9u to=10u
.endc
.end
