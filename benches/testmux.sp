phonepolyphase testmux: the four select codes at DC
.param sel_code=0
xdut out_i_p out_i_n out_q_p out_q_n vcm vbn sel0 sel1 atest_p atest_n vdd 0 pp_testmux
vsupply vdd 0 {vdd}
vsel0 sel0 0 {vdd*(floor(sel_code/1) - 2*floor(sel_code/2))}
vsel1 sel1 0 {vdd*(floor(sel_code/2) - 2*floor(sel_code/4))}

* distinct levels on every input
* sel 3 gives copies of vcm and vbn, which read a few mV low (about 6 and 2 mV at tt)
vip out_i_p 0 1.30
vin out_i_n 0 1.10
vqp out_q_p 0 1.25
vqn out_q_n 0 1.15
vcm vcm 0 1.20
vbn vbn 0 0.76

* the test pins: 2 pF and a 10 MOhm meter each
ctp atest_p 0 2p
ctn atest_n 0 2p
rtp atest_p 0 10meg
rtn atest_n 0 10meg

.control
let code = 0
while code < 4
  set code_value = "$&code"
  alterparam sel_code=$code_value
  reset
  op
  let pin_p = v(atest_p)
  let pin_n = v(atest_n)
  echo "atest_p_v_sel$code_value = $&pin_p"
  echo "atest_n_v_sel$code_value = $&pin_n"
  destroy
  let code = code + 1
end
.endc
.end
