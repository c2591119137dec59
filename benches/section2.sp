phonepolyphase section2: complex pole of node 2 alone, biased by pp_bias
.param trim_code=9
.include build/netlist/pp_section1_wired.spice
.include build/netlist/pp_section2_wired.spice

vsupply vdd 0 {vdd}
vtrim0 trim0 0 {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vxcouple xcouple_off 0 0
vshort inputs_short 0 0

xbias trim0 trim1 trim2 trim3 vbn vbp vcm vdd 0 pp_bias
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=33 MF=1 m=1

.nodeset v(xbias.ng)=0.78 v(xbias.nd)=0.43 v(vbn)=0.76 v(vbp)=0.42 v(vcm)=1.19
.nodeset v(out_i_p)=1.19 v(out_i_n)=1.19 v(out_q_p)=1.19 v(out_q_n)=1.19 v(cm2_i)=0.7 v(cm2_q)=0.7

* node 1 driven about vcm by ideal sources at +2 MHz (I = cos, Q = sin), so node 2 is one lossy
* complex integrator with its pole at +Gx/C
ecm1 cm1 0 vcm 0 1
vsig_i_p n1_i_p cm1 dc 0 ac 0.5
vsig_i_n n1_i_n cm1 dc 0 ac 0.5 180
vsig_q_p n1_q_p cm1 dc 0 ac 0.5 -90
vsig_q_n n1_q_n cm1 dc 0 ac 0.5 90

xsec2 n1_i_p n1_i_n n1_q_p n1_q_n out_i_p out_i_n out_q_p out_q_n
+ trim0 trim1 trim2 trim3 vbn vbp vcm xcouple_off cm2_i cm2_i cm2_q cm2_q vdd 0 pp_section2

* node 2 loads of the filter: the feedback cells of section 1, whose node 1 the sources hold, and the
* top-level wiring of pp_filter. The off switches of pp_testmux, which is not drawn, are left out.
xsec1 vcm vcm vcm vcm n1_i_p n1_i_n n1_q_p n1_q_n out_i_p out_i_n out_q_p out_q_n
+ trim0 trim1 trim2 trim3 vbn vbp vcm xcouple_off inputs_short cm1_i cm1_i cm1_q cm1_q vdd 0 pp_section1
cw_outip out_i_p 0 40f
cw_outin out_i_n 0 40f
cw_outqp out_q_p 0 40f
cw_outqn out_q_n 0 40f

.control
set num_threads=1
op
let cm_error_mv = 1000 * ((v(out_i_p) + v(out_i_n)) / 2 - v(vcm))
echo "cm_error_mv = $&cm_error_mv"

* |H| of one complex pole is symmetric about the pole, so the pole is the mean of the -3 dB points
ac lin 801 0.5meg 5meg
let h = abs(v(out_i_p) - v(out_i_n))
let edge = vecmax(h) / sqrt(2)
meas ac f_low when h = edge rise = 1
meas ac f_high when h = edge fall = last
let f_pole_mhz = (f_low + f_high) / 2e6
let bw_mhz = (f_high - f_low) / 1e6
let peak_db = 20 * log10(vecmax(h))
echo "f_pole_mhz = $&f_pole_mhz"
echo "bw_mhz = $&bw_mhz"
echo "peak_db = $&peak_db"
.endc
.end
