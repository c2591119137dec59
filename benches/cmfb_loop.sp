phonepolyphase cmfb_loop: CMFB loops of section 1 and section 2 by double injection in the filter
.param trim_code=9 xcouple_off_level=0 inputs_short_level=0
.include build/netlist/pp_section1_wired.spice
.include build/netlist/pp_section2_wired.spice
.include spice/pp_filter.spice

xdut vdd 0 in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n vcm
+ trim0 trim1 trim2 trim3 xcouple_off inputs_short atest_sel0 atest_sel1 atest_p atest_n
+ cm_1i_out cm_1i_in cm_1q cm_1q cm_2i_out cm_2i_in cm_2q cm_2q pp_filter_core
.include benches/lib/filter_pins.sp
.include benches/lib/core_nodesets.sp

vsig_i_p src_i_p vcm dc 0 ac 0.5
vsig_i_n src_i_n vcm dc 0 ac 0.5 180
vsig_q_p src_q_p vcm dc 0 ac 0.5 -90
vsig_q_n src_q_n vcm dc 0 ac 0.5 90

* probes in the I-channel CMFB control line of node 1 and of node 2
vinj1 cm_1i_in cm_1i_out dc 0 ac 0
iinj1 0 cm_1i_in dc 0 ac 0
vinj2 cm_2i_in cm_2i_out dc 0 ac 0
iinj2 0 cm_2i_in dc 0 ac 0

.control
let fc_target = 2e6
let trim_sweep = 0
let trim_strict = 1
* made here, in the constant plot, so that they outlive the analyses below
let ctl_1_v = 0
let ctl_2_v = 0
let cm_error_1_mv = 0
let cm_error_2_mv = 0
let loop_gain_1_db = 0
let loop_gain_2_db = 0
let phase_margin_1_deg = 0
let phase_margin_2_deg = 0
.endc
.include benches/lib/trim_search.ctl
.control
op
let ctl_1_v = v(cm_1i_out)
let ctl_2_v = v(cm_2i_out)
let cm_error_1_mv = 1000 * ((v(xdut.n1_i_p) + v(xdut.n1_i_n)) / 2 - v(vcm))
let cm_error_2_mv = 1000 * ((v(out_i_p) + v(out_i_n)) / 2 - v(vcm))

alter @vsig_i_p[acmag] = 0
alter @vsig_i_n[acmag] = 0
alter @vsig_q_p[acmag] = 0
alter @vsig_q_n[acmag] = 0

* node 1
alter @vinj1[acmag] = 1
ac dec 20 10 1g
set voltage_plot = $curplot
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 20 10 1g
alter @iinj1[acmag] = 0
let di_vx = {$voltage_plot}.v(cm_1i_out)
let di_vy = {$voltage_plot}.v(cm_1i_in)
let di_ix = i(vinj1)
let di_iy = 1 - i(vinj1)
.endc
.include benches/lib/double_injection.ctl
.control
let loop_gain_1_db = loop_gain_db
let phase_margin_1_deg = phase_margin_deg

* node 2
alter @vinj2[acmag] = 1
ac dec 20 10 1g
set voltage_plot = $curplot
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 20 10 1g
let di_vx = {$voltage_plot}.v(cm_2i_out)
let di_vy = {$voltage_plot}.v(cm_2i_in)
let di_ix = i(vinj2)
let di_iy = 1 - i(vinj2)
.endc
.include benches/lib/double_injection.ctl
.control
let loop_gain_2_db = loop_gain_db
let phase_margin_2_deg = phase_margin_deg
echo "loop loop_gain_db phase_margin_deg ctl_v cm_error_mv" > cmfb_loops.txt
echo "1 $&loop_gain_1_db $&phase_margin_1_deg $&ctl_1_v $&cm_error_1_mv" >> cmfb_loops.txt
echo "2 $&loop_gain_2_db $&phase_margin_2_deg $&ctl_2_v $&cm_error_2_mv" >> cmfb_loops.txt
.endc
.end
