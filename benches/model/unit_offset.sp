pp_gm unit on pp_bias: input offset at trim code 9
vsupply vdd 0 {vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

xbias trim0 trim1 trim2 trim3 vbn vbp vcm vdd 0 pp_bias
* vcm is a high-impedance reference, so the held pins take it through a buffer
ebuffer cm 0 vcm 0 1

* inputs at vcm, outputs held at vcm
vip inp cm dc 0 ac 0.5
vin inn cm dc 0 ac 0.5 180
xunit inp inn outp outn trim0 trim1 trim2 trim3 vbn vbp vdd 0 pp_gm units=1
vop outp cm dc 0
von outn cm dc 0

.control
op
let offset_current = (i(vop) - i(von)) / 2
set offset_text = "$&offset_current"
ac lin 1 10k 10k
let gm = real((i(vop) - i(von)) / 2)
let offset_mv = 1000 * $offset_text / gm
echo "offset_mv = $&offset_mv"
.endc
.end
