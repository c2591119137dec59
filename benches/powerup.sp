phonepolyphase powerup: the filter powered up from zero, idle swing and image rejection of 20 mV tones
.param trim_code=9 tramp=1u
.param tone_amplitude=20m tone_frequency=2meg tone_start=100u tone_flip=106u
.param xcouple_off_level=0 inputs_short_level=0
.include build/netlist/pp_section1_wired.spice
.include build/netlist/pp_section2_wired.spice
.include spice/pp_filter.spice

xdut vdd 0 in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n vcm
+ trim0 trim1 trim2 trim3 xcouple_off inputs_short atest_sel0 atest_sel1 atest_p atest_n pp_filter

.include benches/lib/filter_power_up.sp
.include benches/lib/filter_ports.sp

* test pins open, with a tester's 100 pF and 10 MOhm meter on each
vsel0 atest_sel0 0 0
vsel1 atest_sel1 0 0
ctester_p atest_p 0 100p
ctester_n atest_n 0 100p
rmeter_p atest_p 0 10meg
rmeter_n atest_n 0 10meg

.include benches/lib/power_up_tones.sp

.include benches/lib/filter_nodesets.sp
.options klu

.control
let fc_target = 2e6
let trim_sweep = 0
let trim_strict = 0
.endc
.include benches/lib/trim_search.ctl
.include benches/lib/power_up_run.ctl
.end
