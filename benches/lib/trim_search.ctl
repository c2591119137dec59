* Trim search: the code whose centre frequency, the mean of the -3 dB edges of v(out_i_p,out_i_n)
* under positive-frequency drive, lies nearest to fc_target. The including deck defines the
* parameter trim_code, the AC drive and fc_target (Hz); trim_print = 1 prints fc at every code, and
* trim_strict = 1 fails the run when no code brings fc within 5 % of the target.
.control
let trim_try = 0
let trim_best = -1
let fc_best = 0
let fc_prev = 0
let fc_step_max = 0
let trim_failed = 0
while trim_try < 16
  set trim_value = "$&trim_try"
  alterparam trim_code=$trim_value
  reset
  ac dec 100 300k 10meg
  let trim_mag = vm(out_i_p, out_i_n)
  meas ac trim_peak max trim_mag > /dev/null
  let trim_level = trim_peak / sqrt(2)
  let trim_low = -1
  let trim_high = -1
  meas ac trim_low when trim_mag=trim_level rise=1 > /dev/null
  meas ac trim_high when trim_mag=trim_level fall=last > /dev/null
  if trim_low > 0 & trim_high > trim_low
    let fc_code = (trim_low + trim_high) / 2
    if trim_print = 1
      let fc_code_mhz = fc_code / 1e6
      echo "fc_mhz_code$trim_value = $&fc_code_mhz"
    end
    if fc_prev > 0
      let fc_step = abs(fc_code / fc_prev - 1) * 100
      if fc_step > fc_step_max
        let fc_step_max = fc_step
      end
    end
    let fc_prev = fc_code
    if trim_best < 0
      let trim_best = trim_try
      let fc_best = fc_code
    end
    if abs(fc_code - fc_target) < abs(fc_best - fc_target)
      let trim_best = trim_try
      let fc_best = fc_code
    end
  else
    let trim_failed = trim_failed + 1
    let fc_prev = 0
    echo "note: trim code $trim_value has no -3 dB edges in the sweep"
  end
  destroy
  let trim_try = trim_try + 1
end
if trim_best < 0
  echo "Error: trim search found no code with -3 dB edges"
  quit 1
end
set trim_value = "$&trim_best"
alterparam trim_code=$trim_value
reset
let fc_mhz = fc_best / 1e6
echo "trim_code = $&trim_best"
echo "fc_mhz = $&fc_mhz"
if trim_print = 1
  echo "fc_step_max_pct = $&fc_step_max"
end
if trim_strict = 1
  if abs(fc_best / fc_target - 1) > 0.05
    echo "Error: no trim code brings fc within 5 % of the target"
    quit 1
  end
end
.endc
