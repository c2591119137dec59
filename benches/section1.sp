phonepolyphase section1: complex pole of node 1 alone, biased by pp_bias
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

* From zero the operating point of the CMFB loops is found only by ngspice's transient fallback, so
* Newton starts from the bias, the nodes and the CMFB lines near their settled values.
.nodeset v(xbias.ng)=0.78 v(xbias.nd)=0.43 v(vbn)=0.76 v(vbp)=0.42 v(vcm)=1.19
.nodeset v(n1_i_p)=1.19 v(n1_i_n)=1.19 v(n1_q_p)=1.19 v(n1_q_n)=1.19 v(cm_i)=0.7 v(cm_q)=0.7

* node 2 held at vcm, so node 1 is one lossy complex integrator with its pole at +Gx/C
xsec1 in_i_p in_i_n in_q_p in_q_n n1_i_p n1_i_n n1_q_p n1_q_n vcm vcm vcm vcm
+ trim0 trim1 trim2 trim3 vbn vbp vcm xcouple_off inputs_short cm_i cm_i cm_q cm_q vdd 0 pp_section1

* node 1 loads of the filter: section 2, whose outputs an ideal copy of vcm holds, and the top-level
* wiring of pp_filter
ehold2 hold2 0 vcm 0 1
xsec2 n1_i_p n1_i_n n1_q_p n1_q_n hold2 hold2 hold2 hold2
+ trim0 trim1 trim2 trim3 vbn vbp vcm xcouple_off cm2_i cm2_i cm2_q cm2_q vdd 0 pp_section2
cw_n1ip n1_i_p 0 30f
cw_n1in n1_i_n 0 30f
cw_n1qp n1_q_p 0 30f
cw_n1qn n1_q_n 0 30f

* +2 MHz: I = cos, Q = sin, through 2 kOhm per pin
vsig_i_p src_i_p vcm dc 0 ac 0.5
vsig_i_n src_i_n vcm dc 0 ac 0.5 180
vsig_q_p src_q_p vcm dc 0 ac 0.5 -90
vsig_q_n src_q_n vcm dc 0 ac 0.5 90
rsrc_ip src_i_p in_i_p 2k
rsrc_in src_i_n in_i_n 2k
rsrc_qp src_q_p in_q_p 2k
rsrc_qn src_q_n in_q_n 2k

.control
set num_threads=1
op
let cm_error_mv = 1000 * ((v(n1_i_p) + v(n1_i_n)) / 2 - v(vcm))
echo "cm_error_mv = $&cm_error_mv"

* |H| of one complex pole is symmetric about the pole, so the pole is the mean of the -3 dB points
ac lin 801 0.5meg 5meg
let h = abs(v(n1_i_p) - v(n1_i_n))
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
