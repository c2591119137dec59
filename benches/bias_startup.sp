pp_bias start-up from a supply ramp
.param tramp=1u
.param tsettle=15u

* separate supplies for the bias and for each load, one ramp for all
* The dc value serves the operating point of the started state, the ramp the transient.
vbias vddb 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vloadn vddn 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vloadp vddp 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* code 9: trim0 and trim3 high
xbias vddb 0 0 vddb vbn vbp vcm vddb 0 pp_bias

* filter loads: 220 tails on vbn, 210 PMOS loads on vbp, vcm decoupling
xtails vddn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=220 m=220
xloads 0 vbp vddp vddp sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=210 m=210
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

.control
* the started state at this corner, kept in the constant plot for the start-up measurement
let ref_in = 0
let ref_ip = 0
let ref_vbn = 0
let ref_vbp = 0
op
let ref_in = i(vloadn)
let ref_ip = i(vloadp)
let ref_vbn = v(vbn)
let ref_vbp = v(vbp)
set startup_reference
let ref_tail_ua = -ref_in/220*1e6
echo "started_tail_ua = $&ref_tail_ua"
echo "started_vbn_v = $&ref_vbn"
echo "started_vbp_v = $&ref_vbp"

* the design's tail current is a few uA at every corner; a reference near zero is the dead state
if ref_tail_ua < 0.5
  echo "Error: the operating point of the bias is not its started state"
  quit 1
end

save time v(vddb) v(vbn) v(vbp) v(vcm) i(vbias) i(vloadn) i(vloadp)
run
.endc
.include benches/lib/startup.ctl
.control
let ituu = -in_final/220*1e6
let ipu = -ip_final/210*1e6
let iddu = -idd_final*1e6
let vbnf = v(vbn)[length(time)-1]
let vbpf = v(vbp)[length(time)-1]
let vcmf = v(vcm)[length(time)-1]
echo "startup_us = $&startup"
echo "startup_vbn_us = $&startn"
echo "startup_vbp_us = $&startp"
echo "vbn_v = $&vbnf"
echo "vbp_v = $&vbpf"
echo "vcm_v = $&vcmf"
echo "it_load_ua = $&ituu"
echo "ip_load_ua = $&ipu"
echo "idd_bias_ua = $&iddu"
.endc
.end
