phonepolyphase testpin: passband gain with a tester on the test pins, sel 3 against sel 0
.param trim_code=9
.param tone_amplitude=20m tone_frequency=2meg second_tone=0 second_frequency=2meg q_phase=0
.param xcouple_off_level=0 inputs_short_level=0
.param sel_level=0
.include build/netlist/pp_section1_wired.spice
.include build/netlist/pp_section2_wired.spice
.include spice/pp_filter.spice

xdut vdd 0 in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n vcm
+ trim0 trim1 trim2 trim3 xcouple_off inputs_short atest_sel0 atest_sel1 atest_p atest_n pp_filter

.include benches/lib/filter_drive.sp

* test pins: sel 0, or sel 3 from 100 ns on, with a tester's 100 pF and 10 MOhm meter on each pin
* The pins start at 0 V, as a tester's discharged pins do, so selecting sel 3 meets them empty.
vsel0 atest_sel0 0 pwl(0 0 100n 0 110n {vdd*sel_level})
vsel1 atest_sel1 0 pwl(0 0 100n 0 110n {vdd*sel_level})
ctester_p atest_p 0 100p
ctester_n atest_n 0 100p
rmeter_p atest_p 0 10meg
rmeter_n atest_n 0 10meg

.include benches/lib/filter_nodesets.sp

.include benches/lib/tone_sources.sp

.control
let fc_target = 2e6
let trim_sweep = 0
let trim_strict = 0
.endc
.include benches/lib/trim_search.ctl

* The same settling and window as the filter bench: 6 us after the start, four whole periods.
.control
set wr_singlescale
set wr_vecnames
save out_i_p out_i_n src_i_p src_i_n atest_p atest_n xdut.xcore.vbn

alterparam sel_level=0
reset
tran 2n 8u 6u
let out_i = v(out_i_p) - v(out_i_n)
let in_i = v(src_i_p) - v(src_i_n)
linearize out_i in_i
wrdata tone_sel0.txt out_i in_i

alterparam sel_level=1
reset
tran 2n 8u 6u
let vbn_end = v(xdut.xcore.vbn)[length(time)-1]
let atest_p_end = v(atest_p)[length(time)-1]
let atest_n_end = v(atest_n)[length(time)-1]
echo "vbn_sel3_v = $&vbn_end"
echo "atest_p_sel3_v = $&atest_p_end"
echo "atest_n_sel3_v = $&atest_n_end"
let out_i = v(out_i_p) - v(out_i_n)
let in_i = v(src_i_p) - v(src_i_n)
linearize out_i in_i
wrdata tone_sel3.txt out_i in_i
.endc
.end
