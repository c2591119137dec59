pp_bias trim sweep
.param code=9

vdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*floor(code/8)}

xbias trim0 trim1 trim2 trim3 vbn vbp vcm vdd 0 pp_bias

* half cell of pp_gm: pair device on its tail at the common mode
xpair vdd vcm tail 0 sky130_fd_pr__nfet_01v8 L=2.5 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 mult=1 m=1
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* load device, drain to ground so that it stays saturated
xload 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

.control
let gm = vector(16)
let it = vector(16)
let k = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset
  op
  let it[k] = @m.xtail.msky130_fd_pr__nfet_01v8[id]
  let gm[k] = @m.xpair.msky130_fd_pr__nfet_01v8[gm]
  let itu = it[k]*1e6
  let gmu = gm[k]*1e6
  * margins less 70 mV of swing per side
  let tailm = (v(tail) - @m.xtail.msky130_fd_pr__nfet_01v8[vdsat] - 0.07)*1e3
  let loadm = (v(vdd) - v(vcm) - 0.07 - @m.xload.msky130_fd_pr__pfet_01v8[vdsat])*1e3
  let vcmv = v(vcm)
  echo "it_ua_code$c = $&itu"
  echo "gm_us_code$c = $&gmu"
  echo "vcm_code$c = $&vcmv"
  echo "tail_margin_mv_code$c = $&tailm"
  echo "load_margin_mv_code$c = $&loadm"
  let k = k + 1
end

.endc
.end
