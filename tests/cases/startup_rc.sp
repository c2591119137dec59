start-up measurement on two RC settlings of known time constant
* The supply reaches 95 % at 0.95 us. Both currents step at 2 us and settle as 1 - exp(-t/tau),
* inside 2 % after tau ln 50.
.param tau_n=1u tau_p=0.5u
vsupply vddb 0 pwl(0 0 1u 1.8)
vbias vddb bias_load 0
rbias bias_load 0 10k

vstep step 0 pwl(0 0 2u 0 2.001u 1)
rn step yn 1k
cn yn 0 {tau_n/1k}
vloadn yn zn 0
rloadn zn 0 1meg
rp step yp 1k
cp yp 0 {tau_p/1k}
vloadp yp zp 0
rloadp zp 0 1meg
* vbn and vbp follow the two settlings; the started state is the end of both
evbn vbn 0 yn 0 1
evbp vbp 0 yp 0 1
.tran 2n 12u
.control
let ref_in = 1/1.001meg
let ref_ip = 1/1.001meg
let ref_vbn = 1/1.001
let ref_vbp = 1/1.001
set startup_reference
save time v(vddb) v(vbn) v(vbp) i(vbias) i(vloadn) i(vloadp)
run
.endc
.include benches/lib/startup.ctl
.control
echo "startup_us = $&startup"
echo "startup_vbn_us = $&startn"
echo "startup_vbp_us = $&startp"
.endc
.end
