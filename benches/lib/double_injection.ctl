* Double-injection loop gain into the vectors loop_gain_db, phase_margin_deg and unity_gain_mhz, which
* the including deck prints. It leaves, in its current AC plot:
* di_vx di_vy (voltage run: driver side, load side) and di_ix di_iy (current run: into driver side, into load side).
.control
let di_missing = 0
let di_points = 0
let di_points = length(di_vx)
if di_points < 3
  echo "double_injection: error: vector di_vx is missing or too short"
  let di_missing = 1
end
let di_points = 0
let di_points = length(di_vy)
if di_points < 3
  echo "double_injection: error: vector di_vy is missing or too short"
  let di_missing = 1
end
let di_points = 0
let di_points = length(di_ix)
if di_points < 3
  echo "double_injection: error: vector di_ix is missing or too short"
  let di_missing = 1
end
let di_points = 0
let di_points = length(di_iy)
if di_points < 3
  echo "double_injection: error: vector di_iy is missing or too short"
  let di_missing = 1
end
if di_missing = 1
  quit 1
end
let di_points = length(frequency)
if length(di_vx) <> di_points | length(di_vy) <> di_points | length(di_ix) <> di_points | length(di_iy) <> di_points
  echo "double_injection: error: the four vectors and the frequency scale differ in length"
  quit 1
end

* T from the two injections
let di_tv = -di_vx / di_vy
let di_ti = di_ix / di_iy
let di_t = (di_tv * di_ti - 1) / (di_tv + di_ti + 2)
let di_db = db(di_t)
let di_logf = log10(real(frequency))

* phase from the first point, which is placed in (-270, 90] so that a positive-feedback loop reads negative
let di_phase = cph(di_t) * 180 / pi
let di_start = di_phase[0]
let di_shift = 0
while di_start + di_shift > 90
  let di_shift = di_shift - 360
end
while di_start + di_shift <= -270
  let di_shift = di_shift + 360
end
let di_phase = di_phase + di_shift

* gain at 1 kHz
if di_logf[0] > 3 | di_logf[di_points - 1] < 3
  echo "double_injection: error: the sweep does not contain 1 kHz"
  quit 1
end
let di_k = 0
while di_logf[di_k + 1] < 3
  let di_k = di_k + 1
end
let di_a = (3 - di_logf[di_k]) / (di_logf[di_k + 1] - di_logf[di_k])
let loop_gain_db = di_db[di_k] + di_a * (di_db[di_k + 1] - di_db[di_k])

* first unity-gain crossing from above
if di_db[0] < 0
  echo "double_injection: error: loop gain is below 0 dB at the start of the sweep"
  quit 1
end
let di_k = 0
let di_found = 0
while di_k < di_points - 1
  if di_db[di_k] >= 0 & di_db[di_k + 1] < 0
    let di_found = 1
    break
  end
  let di_k = di_k + 1
end
if di_found = 0
  echo "double_injection: error: no unity-gain crossing in the sweep"
  quit 1
end
let di_a = di_db[di_k] / (di_db[di_k] - di_db[di_k + 1])
let di_fu = 10 ^ (di_logf[di_k] + di_a * (di_logf[di_k + 1] - di_logf[di_k]))
let unity_gain_mhz = di_fu / 1e6
let phase_margin_deg = 180 + di_phase[di_k] + di_a * (di_phase[di_k + 1] - di_phase[di_k])
.endc
