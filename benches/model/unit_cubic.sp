pp_gm unit on pp_bias: two-tone IM3 at trim code 9, 70 mV peak differential a tone
.param tone = 70m
vsupply vdd 0 {vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

xbias trim0 trim1 trim2 trim3 vbn vbp vcm vdd 0 pp_bias
* vcm is a high-impedance reference, so the held pins take it through a buffer
ebuffer cm 0 vcm 0 1

* tones at 1.9 and 2.1 MHz, outputs held at vcm
vip1 inp1 cm dc 0 sin(0 {tone/2} 1.9meg)
vip2 inp inp1 dc 0 sin(0 {tone/2} 2.1meg)
vin1 inn1 cm dc 0 sin(0 {-tone/2} 1.9meg)
vin2 inn inn1 dc 0 sin(0 {-tone/2} 2.1meg)
xunit inp inn outp outn trim0 trim1 trim2 trim3 vbn vbp vdd 0 pp_gm units=1
vop outp cm dc 0
von outn cm dc 0

.options reltol=1e-5 abstol=1e-15

.control
save i(vop) i(von)
tran 2n 12u 0 2n

* DFT of the differential output current over whole periods of 100 kHz
let iout = (i(vop) - i(von)) / 2
linearize iout
let t = time
let w = (t ge 2u) and (t lt 12u)
let n = mean(w)
let pi2 = 2 * pi
let a17 = 2 / n * abs(mean(w * iout * cos(pi2 * 1.7meg * t)) + j(1) * mean(w * iout * sin(pi2 * 1.7meg * t)))
let a19 = 2 / n * abs(mean(w * iout * cos(pi2 * 1.9meg * t)) + j(1) * mean(w * iout * sin(pi2 * 1.9meg * t)))
let a21 = 2 / n * abs(mean(w * iout * cos(pi2 * 2.1meg * t)) + j(1) * mean(w * iout * sin(pi2 * 2.1meg * t)))
let a23 = 2 / n * abs(mean(w * iout * cos(pi2 * 2.3meg * t)) + j(1) * mean(w * iout * sin(pi2 * 2.3meg * t)))
let product = (a17 + a23) / 2
let fundamental = (a19 + a21) / 2
let im3_unit_dbc = 20 * log10(product / fundamental)
echo "im3_unit_dbc = $&im3_unit_dbc"
.endc
.end
