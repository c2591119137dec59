pp_gm unit cell: transconductance, output conductance, degeneration, IM3 and headroom

.param it = 2.6u
.param vocm = 1.2
.param tone = 37.5m

vdd vdd 0 {vdd}
vss vss 0 0

* ngspice passes a subcircuit's m into a nested kit subcircuit only when that one is also placed with m
* somewhere in the deck. res_high_po_0p69 nests res_high_po, so this idle piece makes units scale the ladder.
xmscale vss vss vss sky130_fd_pr__res_high_po W=1 L=1 mult=1 m=1

* bias diodes of the interface devices
ibn vdd vbn dc {it}
xmbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ibp vbp vss dc {1.07*it}
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* trim code 9
vt0 trim0 0 {vdd}
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}

* inputs: two tones of 75 mV peak differential each
vcm cm 0 {vocm}
vip1 cm ip1 dc 0 ac -0.5 sin(0 {-tone} 1.9meg)
vip2 ip1 inp dc 0 sin(0 {-tone} 2.1meg)
vin1 cm in1 dc 0 ac 0.5 sin(0 {tone} 1.9meg)
vin2 in1 inn dc 0 sin(0 {tone} 2.1meg)

* outputs held at the common mode; the source currents are the cell's output currents
xdut inp inn outp outn trim0 trim1 trim2 trim3 vbn vbp vdd vss pp_gm units=1
vop outp 0 dc {vocm} ac 0
von outn 0 dc {vocm} ac 0

* the Gx size, for the scaling check
xdut17 inp inn outp17 outn17 trim0 trim1 trim2 trim3 vbn vbp vdd vss pp_gm units=17
vop17 outp17 0 dc {vocm}
von17 outn17 0 dc {vocm}

.options reltol=1e-5 abstol=1e-15

.control

* transconductance at 10 kHz, codes 0, 9 and 15
op
let vsupply = v(vdd)
set supply = "$&vsupply"
let gm_pair_us = 1e6 * @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
set gm_pair = "$&gm_pair_us"
echo "gm_pair_us = $gm_pair"
let switch_ron_ohm = 1 / @m.xdut.xmpt0.msky130_fd_pr__nfet_01v8[gds]
echo "switch_ron_ohm = $&switch_ron_ohm"

ac lin 1 10k 10k
let gm_unit_us = 1e6 * real((i(vop) - i(von)) / 2)
let gm17_per_unit_us = 1e6 * real((i(vop17) - i(von17)) / 2) / 17
let rs_kohm = 1e3 * real(v(xdut.sp) - v(xdut.sn)) / (2 * gm_unit_us)
let t_degen = $gm_pair * rs_kohm / 1000
let t_effective = $gm_pair / (2 * gm_unit_us) - 1
echo "gm_unit_us = $&gm_unit_us"
echo "gm_code9_us = $&gm_unit_us"
echo "gm17_per_unit_us = $&gm17_per_unit_us"
echo "rs_kohm = $&rs_kohm"
echo "t_degen = $&t_degen"
echo "t_effective = $&t_effective"

alter vt0 dc = 0
alter vt3 dc = 0
ac lin 1 10k 10k
let gm_code0_us = 1e6 * real((i(vop) - i(von)) / 2)
echo "gm_code0_us = $&gm_code0_us"

alter vt0 dc = $supply
alter vt1 dc = $supply
alter vt2 dc = $supply
alter vt3 dc = $supply
ac lin 1 10k 10k
let gm_code15_us = 1e6 * real((i(vop) - i(von)) / 2)
echo "gm_code15_us = $&gm_code15_us"
alter vt1 dc = 0
alter vt2 dc = 0

* headroom at the operating point, codes 0 and 15
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
op
let drop = 1000 * (v(xdut.sp) - v(xdut.tail))
let pair = 1000 * (@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let tail = 1000 * (@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let tail_vds = 1000 * @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds]
let tail_vdsat = 1000 * @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let load = 1000 * (@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let tail_ua = 1e6 * @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]
echo "code0_drop_mv = $&drop"
echo "code0_pair_margin_mv = $&pair"
echo "code0_tail_margin_mv = $&tail"
echo "code0_tail_vds_mv = $&tail_vds"
echo "code0_tail_vdsat_mv = $&tail_vdsat"
echo "code0_load_margin_mv = $&load"
echo "code0_tail_ua = $&tail_ua"
alter vt0 dc = $supply
alter vt1 dc = $supply
alter vt2 dc = $supply
alter vt3 dc = $supply
op
let drop = 1000 * (v(xdut.sp) - v(xdut.tail))
let pair = 1000 * (@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let tail = 1000 * (@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let tail_vds = 1000 * @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds]
let tail_vdsat = 1000 * @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let load = 1000 * (@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let tail_ua = 1e6 * @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]
echo "code15_drop_mv = $&drop"
echo "code15_pair_margin_mv = $&pair"
echo "code15_tail_margin_mv = $&tail"
echo "code15_tail_vds_mv = $&tail_vds"
echo "code15_tail_vdsat_mv = $&tail_vdsat"
echo "code15_load_margin_mv = $&load"
echo "code15_tail_ua = $&tail_ua"
let switch_ron_code15_ohm = 1 / @m.xdut.xmpt0.msky130_fd_pr__nfet_01v8[gds]
echo "switch_ron_code15_ohm = $&switch_ron_code15_ohm"
alter vt0 dc = $supply
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $supply

* output conductance, inputs quiet
alter vip1 ac = 0
alter vin1 ac = 0
alter vop ac = 0.5
alter von ac = -0.5
ac lin 1 10k 10k
let gout_unit_us = -1e6 * real((i(vop) - i(von)) / 2)
echo "gout_unit_us = $&gout_unit_us"

* two tones, 10 us window after 2 us
save i(vop) i(von) @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
tran 2n 12u 0 2n
let m1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let m3 = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let least = vecmin(m1)
if vecmin(m2) < least
  let least = vecmin(m2)
end
if vecmin(m3) < least
  let least = vecmin(m3)
end
let sat_margin_mv = 1000 * least
echo "sat_margin_mv = $&sat_margin_mv"

* DFT of the differential output current over whole periods of 100 kHz
let iout = (i(vop) - i(von)) / 2
linearize iout
let t = time
let w = (t ge 2u) and (t lt 12u)
let n = mean(w)
let pi2 = 2 * pi
let a17 = 2 / n * abs(mean(w * iout * cos(pi2 * 1.7meg * t)) + j(1) * mean(w * iout * sin(pi2 * 1.7meg * t)))
let a19 = 2 / n * abs(mean(w * iout * cos(pi2 * 1.9meg * t)) + j(1) * mean(w * iout * sin(pi2 * 1.9meg * t)))
let a21 = 2 / n * abs(mean(w * iout * cos(pi2 * 2.1meg * t)) + j(1) * mean(w * iout * sin(pi2 * 2.1meg * t)))
let a23 = 2 / n * abs(mean(w * iout * cos(pi2 * 2.3meg * t)) + j(1) * mean(w * iout * sin(pi2 * 2.3meg * t)))
let a15 = 2 / n * abs(mean(w * iout * cos(pi2 * 1.5meg * t)) + j(1) * mean(w * iout * sin(pi2 * 1.5meg * t)))
let product = a17
if a23 > a17
  let product = a23
end
let fundamental = a19
if a21 < a19
  let fundamental = a21
end
let im3_unit_dbc = 20 * log10(product / fundamental)
let dft_floor_dbc = 20 * log10(a15 / fundamental)
echo "im3_unit_dbc = $&im3_unit_dbc"
echo "dft_floor_dbc = $&dft_floor_dbc"
.endc
.end
