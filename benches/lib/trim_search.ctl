* Trim search on v(out_i_p,out_i_n) under positive-frequency drive. The centre frequency of a code is
* the mean of its -3 dB edges. The including deck defines the parameter trim_code, the AC drive and the
* vectors fc_target (Hz), trim_sweep and trim_strict.
*
* trim_sweep = 0 is the successive approximation of a tuning loop on chip, which assumes that fc rises
* with the code. Bits 3 to 0 are kept while fc stays at or below the target, and the nearer of the last
* code kept and the code above it is taken. That takes four AC runs, or five when every trial lay above
* the target, because code 0 is then run last. A code with no -3 dB edges counts as above the target.
* trim_sweep = 1 runs all 16 codes, prints fc_mhz_codeN and fc_step_max_pct, and takes the nearest code.
* trim_strict = 1 fails the run when the code taken leaves fc more than 5 % from the target.
.control
let trim_fc = vector(16) * 0 - 1
let trim_runs = 0
let trim_kept = 0
let trim_bit = 8
let trim_try = 8
if trim_sweep = 1
  let trim_try = 0
end
let trim_more = 1
* made before the first analysis, so that they live in the constant plot
let fc_code = 0
let fc_code_mhz = 0

* one AC run a code; trim_fc holds fc, 0 for no -3 dB edges and -1 for a code not run
while trim_more = 1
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
  let fc_code = 0
  if trim_low > 0 & trim_high > trim_low
    let fc_code = (trim_low + trim_high) / 2
  else
    echo "note: trim code $trim_value has no -3 dB edges in the sweep"
  end
  let trim_fc[trim_try] = fc_code
  destroy
  let trim_runs = trim_runs + 1

  if trim_sweep = 1
    if fc_code > 0
      let fc_code_mhz = fc_code / 1e6
      echo "fc_mhz_code$trim_value = $&fc_code_mhz"
    end
    let trim_try = trim_try + 1
    if trim_try > 15
      let trim_more = 0
    end
  else
    let fc_code_mhz = fc_code / 1e6
    echo "trim trial: code $trim_value, fc $&fc_code_mhz MHz"
    if trim_bit >= 1
      if fc_code > 0 & fc_code <= fc_target
        let trim_kept = trim_try
      end
      let trim_bit = trim_bit / 2
      let trim_try = trim_kept + trim_bit
      if trim_bit < 1
        let trim_try = trim_kept
        if trim_fc[trim_kept] > -1
          let trim_more = 0
        end
      end
    else
      let trim_more = 0
    end
  end
end

* the nearest of the codes run with edges: all 16 in a sweep, the last code kept and the one above it
* otherwise; a tie goes to the lower code
let trim_best = -1
let fc_best = 0
let trim_first = trim_kept
let trim_last = trim_kept + 1
if trim_sweep = 1
  let trim_first = 0
  let trim_last = 15
end
if trim_last > 15
  let trim_last = 15
end
let trim_try = trim_first
while trim_try <= trim_last
  let fc_code = trim_fc[trim_try]
  if fc_code > 0
    if trim_best < 0
      let trim_best = trim_try
      let fc_best = fc_code
    end
    if abs(fc_code - fc_target) < abs(fc_best - fc_target)
      let trim_best = trim_try
      let fc_best = fc_code
    end
  end
  let trim_try = trim_try + 1
end

* largest step between neighbouring codes that both have edges
if trim_sweep = 1
  let fc_step_max = 0
  let trim_try = 1
  while trim_try < 16
    let fc_code = trim_fc[trim_try]
    let fc_prev = trim_fc[trim_try - 1]
    if fc_code > 0 & fc_prev > 0
      let fc_step = abs(fc_code / fc_prev - 1) * 100
      if fc_step > fc_step_max
        let fc_step_max = fc_step
      end
    end
    let trim_try = trim_try + 1
  end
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
echo "trim_ac_runs = $&trim_runs"
if trim_sweep = 1
  echo "fc_step_max_pct = $&fc_step_max"
end
if trim_strict = 1
  if abs(fc_best / fc_target - 1) > 0.05
    echo "Error: no trim code brings fc within 5 % of the target"
    quit 1
  end
end
.endc
