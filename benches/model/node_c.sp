* Node capacitance and conductance of pp_filter, node by node
* Included after the corner header, the cell netlist and the top-level body of pp_filter_core (made
* by the model bench from spice/pp_filter.spice), with the CMFB control pairs joined as pp_filter
* joins them. Every node is held at vcm and one at a time is driven differentially at 2 MHz, so the
* admittance that its sources see is its own: C = Im(Y) / (2 pi f), including the floating MIM, half
* the grounded parts, the wiring and the cells' own capacitance. Prints c_pf_NODE and g_us_NODE.
.param trim_code=9

vsupply vdd 0 {vdd}
vground vss 0 0
vtrim0 trim0 0 {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vxcouple xcouple_off 0 0
vshort inputs_short 0 0
vsel0 atest_sel0 0 0
vsel1 atest_sel1 0 0
ebuffer cm 0 vcm 0 1

* the pins as in the filter benches
rsrc_ip cm in_i_p 2k
rsrc_in cm in_i_n 2k
rsrc_qp cm in_q_p 2k
rsrc_qn cm in_q_n 2k
cload_ip out_i_p 0 0.2p
cload_in out_i_n 0 0.2p
cload_qp out_q_p 0 0.2p
cload_qn out_q_n 0 0.2p
cload_tp atest_p 0 2p
cload_tn atest_n 0 2p

* every node held
vhold_1ip n1_i_p cm dc 0 ac 0
vhold_1in n1_i_n cm dc 0 ac 0
vhold_1qp n1_q_p cm dc 0 ac 0
vhold_1qn n1_q_n cm dc 0 ac 0
vhold_2ip out_i_p cm dc 0 ac 0
vhold_2in out_i_n cm dc 0 ac 0
vhold_2qp out_q_p cm dc 0 ac 0
vhold_2qn out_q_n cm dc 0 ac 0

.control
foreach node 1i 1q 2i 2q
  alter vhold_{$node}p ac = 0.5
  alter vhold_{$node}n ac = -0.5
  ac lin 1 2meg 2meg
  let admittance = -(i(vhold_{$node}p) - i(vhold_{$node}n)) / 2
  let c_pf = 1e12 * imag(admittance) / (2 * pi * 2e6)
  let g_us = 1e6 * real(admittance)
  echo "c_pf_$node = $&c_pf"
  echo "g_us_$node = $&g_us"
  alter vhold_{$node}p ac = 0
  alter vhold_{$node}n ac = 0
  destroy
end
.endc
