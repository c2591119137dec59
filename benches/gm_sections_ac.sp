pp_section1 and pp_section2 together: positive- and negative-frequency AC response

.param it = 2.6u
.param vocm = 1.2
.include build/netlist/pp_section1_wired.spice
.include build/netlist/pp_section2_wired.spice

vdd vdd 0 {vdd}
vss vss 0 0

* bias diodes of the interface devices
ibn vdd vbn dc {it}
xmbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
ibp vbp vss dc {1.07*it}
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
vcm vcm 0 {vocm}

* trim code 9, cross-coupling on, inputs live
vt0 trim0 0 {vdd}
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}
vxoff xcouple_off 0 0
vshort inputs_short 0 0

* I = cos and Q = sin for +2 MHz, through 2 kOhm per pin
vsip sip vcm dc 0 ac 0.5
vsin sin vcm dc 0 ac 0.5 180
vsqp sqp vcm dc 0 ac 0.5 -90
vsqn sqn vcm dc 0 ac 0.5 90
rsip sip in_i_p 2k
rsin sin in_i_n 2k
rsqp sqp in_q_p 2k
rsqn sqn in_q_n 2k

xsec1 in_i_p in_i_n in_q_p in_q_n n1_i_p n1_i_n n1_q_p n1_q_n out_i_p out_i_n out_q_p out_q_n
+ trim0 trim1 trim2 trim3 vbn vbp vcm xcouple_off inputs_short cm1_i cm1_i cm1_q cm1_q vdd vss pp_section1
xsec2 n1_i_p n1_i_n n1_q_p n1_q_n out_i_p out_i_n out_q_p out_q_n
+ trim0 trim1 trim2 trim3 vbn vbp vcm xcouple_off cm2_i cm2_i cm2_q cm2_q vdd vss pp_section2

* next stage
cl_ip out_i_p 0 0.2p
cl_in out_i_n 0 0.2p
cl_qp out_q_p 0 0.2p
cl_qn out_q_n 0 0.2p

.control
op
let cm_out_i = (v(out_i_p) + v(out_i_n)) / 2
let cm_n1_i = (v(n1_i_p) + v(n1_i_n)) / 2
echo "cm_out_i_v = $&cm_out_i"
echo "cm_n1_i_v = $&cm_n1_i"

ac lin 301 0.5meg 3.5meg
let h = abs(v(out_i_p) - v(out_i_n))
let hdb = 20 * log10(h)
let peak = vecmax(h)
let peak_db = 20 * log10(peak)
let at_peak = h ge peak
let f_peak = mean(at_peak * real(frequency)) / mean(at_peak)
let edge = peak / sqrt(2)
meas ac f_low when h = edge rise = 1
meas ac f_high when h = edge fall = last
meas ac h2_pos find h at = 2meg
let fc_mhz = (f_low + f_high) / 2e6
let f_peak_mhz = f_peak / 1e6
let bw_mhz = (f_high - f_low) / 1e6
echo "peak_gain_db = $&peak_db"
echo "f_peak_mhz = $&f_peak_mhz"
echo "fc_mhz = $&fc_mhz"
echo "bw_mhz = $&bw_mhz"
let h2_pos_db = 20 * log10(h2_pos)
echo "gain_2meg_db = $&h2_pos_db"
set pos = "$&h2_pos"

* the image, Q advanced instead of delayed
alter vsqp acphase = 90
alter vsqn acphase = -90
ac lin 301 0.5meg 3.5meg
let hn = abs(v(out_i_p) - v(out_i_n))
meas ac h2_neg find hn at = 2meg
let irr_db = 20 * log10($pos / h2_neg)
echo "ratio_pos_neg_2meg_db = $&irr_db"
.endc
.end
