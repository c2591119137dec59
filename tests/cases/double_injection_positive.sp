double injection, two-pole loop with positive feedback
* stage 1: gain 10, pole at 100 kHz
g1 0 n1 y 0 1e-4
r1 n1 0 100k
c1 n1 0 15.915p

* stage 2: non-inverting gain 10 into 20k at the driver and 20k at the load, pole at 10 MHz
g2 0 x n1 0 1e-3
r2 x 0 20k
c2 x 0 1p
rin y 0 20k
cin y 0 0.5915p

* break between driver x and load y
vinj y x dc 0 ac 1
iinj 0 y dc 0 ac 0

.control
ac dec 50 100 1g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 100 1g
let di_vx = ac1.v(x)
let di_vy = ac1.v(y)
let di_ix = i(vinj)
let di_iy = 1 - i(vinj)
.endc
.include benches/lib/double_injection.ctl
.control
echo "loop_gain_db = $&loop_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
.endc
.end
