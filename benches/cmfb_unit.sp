pp_cmfb at nodes of 29 and 23 pp_gm units, loop gain by double injection
* node 1 first, then node 2 by alterparam
.param units=29
.param it=2.6u

* supply and bias
vdd vdd 0 {vdd}
vdda vdda vdd 0
ibn vdd vbn {it}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
ibp vbp 0 {1.07*it}
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
vcm vcm 0 1.2

* node fixture: loads, input pairs at common mode, tails
xlp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult={units} m={units}
xln outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult={units} m={units}
xpp outp vcm tailp 0 sky130_fd_pr__nfet_01v8 W=1.25 L=2.5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 mult={units} m={units}
xpn outn vcm tailn 0 sky130_fd_pr__nfet_01v8 W=1.25 L=2.5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 mult={units} m={units}
xtp tailp vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={units} m={units}
xtn tailn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={units} m={units}

* damping stand-in: the node's -G cell, 1/G = 50 kOhm across the outputs, holds the differential mode
xrdamp outp outn 0 sky130_fd_pr__res_high_po W=1 L=150 mult=1 m=1

* node capacitance: floating halves, grounded parts, next-stage load
xcfp outp outn sky130_fd_pr__cap_mim_m3_1 W=35.7 L=35.7 MF=1 m=1
xcfn outn outp sky130_fd_pr__cap_mim_m3_1 W=35.7 L=35.7 MF=1 m=1
xcgp outp 0 sky130_fd_pr__cap_mim_m3_1 W=39.5 L=39.5 MF=1 m=1
xcgn outn 0 sky130_fd_pr__cap_mim_m3_1 W=39.5 L=39.5 MF=1 m=1
cloadp outp 0 0.2p
cloadn outn 0 0.2p

* estimated wiring: bottom plates at 1.7 % of the 5.8 pF of MIM on each side, plus 20 fF
cw_outp outp 0 119f
cw_outn outn 0 119f

* extra load current into both outputs, for the reach of the sinks
iextra vdd extra dc 0
vextra extra outp dc 0
fextra vdd outn vextra 1

* device under test, loop broken between ctl_out and ctl_in
xdut outp outn vcm vbn ctl_out ctl_in vdda 0 pp_cmfb units={units}
vinj ctl_in ctl_out dc 0 ac 1
iinj 0 ctl_in dc 0 ac 0

.control
echo "node of 29 units"
op
let ctl_v = v(ctl_out)
let cm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo "ctl_v = $&ctl_v"
echo "cm_error_mv = $&cm_error_mv"

tran 5n 2u
let cmfb_idd_ua = -1e6 * mean(i(vdda))
echo "cmfb_idd_ua = $&cmfb_idd_ua"

* voltage injection, then current injection
ac dec 20 10 1g
set di_plot = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let di_vx = {$di_plot}.v(ctl_out)
let di_vy = {$di_plot}.v(ctl_in)
let di_ix = i(vinj)
let di_iy = 1 - i(vinj)
.endc
.include benches/lib/double_injection.ctl
.control
echo "loop_gain_db = $&loop_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"

* Reach: the extra load current at which the common mode has risen by 50 mV, so the amplifier's
* output has run out of range. The ratio counts the sinks' own nominal current as well.
let sink_nominal_ua = 1e6 * @m.xdut.xm16.msky130_fd_pr__nfet_01v8[id]
set sink_nominal = "$&sink_nominal_ua"
echo "sink_nominal_ua = $sink_nominal"
dc iextra 0 40u 0.1u
let cm = (v(outp) + v(outn)) / 2
let cm_rise = cm - cm[0]
let reach_ua = -1
let reach_a = -1
meas dc reach_a when cm_rise=0.05 cross=1
if reach_a > 0
  let reach_ua = 1e6 * reach_a
end
if reach_ua < 0
  echo "Error: the common mode stays within 50 mV of vcm up to 40 uA of extra load current"
  quit 1
end
let reach_ratio = ($sink_nominal + reach_ua) / $sink_nominal
echo "reach_ua = $&reach_ua"
echo "reach_ratio = $&reach_ratio"
.endc

.control
* node 2
alterparam units=23
reset
echo "node of 23 units"
op
let ctl_v = v(ctl_out)
let cm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo "ctl_v = $&ctl_v"
echo "cm_error_mv = $&cm_error_mv"

tran 5n 2u
let cmfb_idd_ua = -1e6 * mean(i(vdda))
echo "cmfb_idd_ua = $&cmfb_idd_ua"

* voltage injection, then current injection
ac dec 20 10 1g
set di_plot = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let di_vx = {$di_plot}.v(ctl_out)
let di_vy = {$di_plot}.v(ctl_in)
let di_ix = i(vinj)
let di_iy = 1 - i(vinj)
.endc
.include benches/lib/double_injection.ctl
.control
echo "loop_gain_db = $&loop_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
.endc
.end
