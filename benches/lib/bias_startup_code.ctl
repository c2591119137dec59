* One code of bias_startup.sp, the code in startup_code: started state, transient, start-up time, and
* the end state of the bias and its loads
.include benches/lib/bias_startup_run.ctl
.include benches/lib/startup.ctl
.include benches/lib/startup_worst.ctl
.control
let tail_ua = -in_final/tail_count*1e6
let load_ua = -ip_final/load_count*1e6
let bias_ua = -idd_final*1e6
let vcm_end = v(vcm)[length(time)-1]
echo "vbn_v_code$startup_code = $&vbn_final"
echo "vbp_v_code$startup_code = $&vbp_final"
echo "vcm_v_code$startup_code = $&vcm_end"
echo "tail_ua_code$startup_code = $&tail_ua"
echo "load_ua_code$startup_code = $&load_ua"
echo "idd_bias_ua_code$startup_code = $&bias_ua"
.endc
