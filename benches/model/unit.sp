* pp_gm unit on pp_bias: transconductance and output conductance at every trim code
* Included after the corner header and the cell netlist; prints gm_us_codeN and gout_us_codeN.
.param trim_code=9

vsupply vdd 0 {vdd}
vtrim0 trim0 0 {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}

xbias trim0 trim1 trim2 trim3 vbn vbp vcm vdd 0 pp_bias
* vcm is a high-impedance reference, so the held pins take it through a buffer
ebuffer cm 0 vcm 0 1

* transconductance: inputs driven, outputs held at vcm
vgm_ip gm_inp cm dc 0 ac 0.5
vgm_in gm_inn cm dc 0 ac 0.5 180
xgm gm_inp gm_inn gm_outp gm_outn trim0 trim1 trim2 trim3 vbn vbp vdd 0 pp_gm units=1
vgm_op gm_outp cm dc 0
vgm_on gm_outn cm dc 0

* output conductance: inputs at vcm, outputs driven
xgout cm cm gout_outp gout_outn trim0 trim1 trim2 trim3 vbn vbp vdd 0 pp_gm units=1
vgout_op gout_outp cm dc 0 ac 0.5
vgout_on gout_outn cm dc 0 ac 0.5 180

.control
let code = 0
while code < 16
  set code_text = "$&code"
  alterparam trim_code=$code_text
  reset
  ac lin 1 10k 10k
  let gm_us = 1e6 * real((i(vgm_op) - i(vgm_on)) / 2)
  let gout_us = -1e6 * real((i(vgout_op) - i(vgout_on)) / 2)
  echo "gm_us_code$code_text = $&gm_us"
  echo "gout_us_code$code_text = $&gout_us"
  destroy
  let code = code + 1
end
.endc
