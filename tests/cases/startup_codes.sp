start-up measurement at two trim codes, each an RC settling of known time constant
* As startup_rc.sp, with the time constants and the settled level of each code set by trim_code.
* A step of 2u in place of 1 leaves that code at 2 pA, the zero-current state of a dead bias.
.param trim_code=0
.param tau_code0=1u tau_code15=0.5u step_code0=1 step_code15=1
.param tau={trim_code < 1 ? tau_code0 : tau_code15}
.param step={trim_code < 1 ? step_code0 : step_code15}
vsupply vddb 0 pwl(0 0 1u 1.8)
vbias vddb bias_load 0
rbias bias_load 0 10k

vstep step 0 pwl(0 0 2u 0 2.001u {step})
rn step yn 1k
cn yn 0 {tau/1k}
vloadn yn zn 0
rloadn zn 0 1meg
rp step yp 1k
cp yp 0 {tau/2k}
vloadp yp zp 0
rloadp zp 0 1meg
evbn vbn 0 yn 0 1
evbp vbp 0 yp 0 1
.tran 2n 12u

.control
let startup_worst = -1
let startup_codes = 0
let startup_code_count = 2
let ref_in = 1/1.001meg
let ref_ip = 1/1.001meg
let ref_vbn = 1/1.001
let ref_vbp = 1/1.001
set startup_reference
save time v(vddb) v(vbn) v(vbp) i(vbias) i(vloadn) i(vloadp)
.endc

.control
set startup_code = 0
alterparam trim_code=0
reset
run
.endc
.include benches/lib/startup.ctl
.include benches/lib/startup_worst.ctl

.control
set startup_code = 15
alterparam trim_code=15
reset
run
.endc
.include benches/lib/startup.ctl
.include benches/lib/startup_worst.ctl

.include benches/lib/startup_report.ctl
.end
