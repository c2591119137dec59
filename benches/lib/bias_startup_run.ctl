* One code of bias_startup.sp: the started state of pp_bias at the code in startup_code, then the
* transient from the supply ramp for startup.ctl
.control
alterparam trim_code=$startup_code
reset

* Plots of the previous code are dropped and the references cleared, so that a failed analysis at
* this code cannot reuse the results of the last one.
destroy all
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
let ref_tail_ua = -ref_in/tail_count*1e6
echo "started_tail_ua_code$startup_code = $&ref_tail_ua"
echo "started_vbn_v_code$startup_code = $&ref_vbn"
echo "started_vbp_v_code$startup_code = $&ref_vbp"

* the tail current is about 1 uA or more at every corner and code; near zero is the dead state
if ref_tail_ua < 0.5
  echo "Error: the operating point of the bias at code $startup_code is not its started state"
  quit 1
end

run
.endc
