phonepolyphase testmode: pp_sequencer steps the filter through its tester modes
.param trim_code=9 xcouple_off_level=0 inputs_short_level=0
* hold_cycles of 200 is 4 us at 50 MHz, about 9 time constants of the slowest poles (0.45 us), so
* the 24 dB step into the lowpass mode settles to 0.02 dB. The measurement refuses a window that moves.
* trim_code 9 is the code that the filter bench chooses at tt with section 1 extracted. The deck runs
* no trim search, because ngspice hangs when a d_cosim instance meets a reset between analyses.
.param tone_amplitude=20m hold_cycles=200
.csparam hold_cycles={hold_cycles}
.include build/netlist/pp_section1_wired.spice
.include build/netlist/pp_section2_wired.spice
.include spice/pp_filter.spice

xdut vdd 0 in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n vcm
+ trim0 trim1 trim2 trim3 mode_xcouple_off mode_inputs_short atest_sel0 atest_sel1 atest_p atest_n pp_filter

* The static mode sources of filter_pins.sp drive the unused nodes xcouple_off and inputs_short
* here, because the sequencer drives the filter's mode pins.
.include benches/lib/filter_pins.sp

.include benches/lib/filter_nodesets.sp

* one +2 MHz tone
.param tone_frequency=2meg second_tone=0 second_frequency=1meg q_phase=0
.include benches/lib/tone_sources.sp

* tester: 50 MHz clock, reset, one start pulse between rising edges
vclk clk 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
vrst rst_n 0 pwl(0 0 50n 0 51n {vdd})
vstart start 0 pwl(0 0 101n 0 102n {vdd} 121n {vdd} 122n 0)

* hold_cycles, static
vhold0 hold0 0 {vdd*(floor(hold_cycles/1) - 2*floor(hold_cycles/2))}
vhold1 hold1 0 {vdd*(floor(hold_cycles/2) - 2*floor(hold_cycles/4))}
vhold2 hold2 0 {vdd*(floor(hold_cycles/4) - 2*floor(hold_cycles/8))}
vhold3 hold3 0 {vdd*(floor(hold_cycles/8) - 2*floor(hold_cycles/16))}
vhold4 hold4 0 {vdd*(floor(hold_cycles/16) - 2*floor(hold_cycles/32))}
vhold5 hold5 0 {vdd*(floor(hold_cycles/32) - 2*floor(hold_cycles/64))}
vhold6 hold6 0 {vdd*(floor(hold_cycles/64) - 2*floor(hold_cycles/128))}
vhold7 hold7 0 {vdd*(floor(hold_cycles/128) - 2*floor(hold_cycles/256))}
vhold8 hold8 0 {vdd*(floor(hold_cycles/256) - 2*floor(hold_cycles/512))}
vhold9 hold9 0 {vdd*(floor(hold_cycles/512) - 2*floor(hold_cycles/1024))}
vhold10 hold10 0 {vdd*(floor(hold_cycles/1024) - 2*floor(hold_cycles/2048))}
vhold11 hold11 0 {vdd*(floor(hold_cycles/2048) - 2*floor(hold_cycles/4096))}
vhold12 hold12 0 {vdd*(floor(hold_cycles/4096) - 2*floor(hold_cycles/8192))}
vhold13 hold13 0 {vdd*(floor(hold_cycles/8192) - 2*floor(hold_cycles/16384))}
vhold14 hold14 0 {vdd*(floor(hold_cycles/16384) - 2*floor(hold_cycles/32768))}
vhold15 hold15 0 {vdd*(floor(hold_cycles/32768) - 2*floor(hold_cycles/65536))}

* pp_sequencer in Icarus
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
abridge_in [clk rst_n start hold15 hold14 hold13 hold12 hold11 hold10 hold9 hold8 hold7 hold6 hold5
+ hold4 hold3 hold2 hold1 hold0] [d_clk d_rst_n d_start d_hold15 d_hold14 d_hold13 d_hold12 d_hold11
+ d_hold10 d_hold9 d_hold8 d_hold7 d_hold6 d_hold5 d_hold4 d_hold3 d_hold2 d_hold1 d_hold0] to_logic
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/testmode/pp_testmode_cosim.vvp"]
asequencer [d_clk d_rst_n d_start d_hold15 d_hold14 d_hold13 d_hold12 d_hold11 d_hold10 d_hold9
+ d_hold8 d_hold7 d_hold6 d_hold5 d_hold4 d_hold3 d_hold2 d_hold1 d_hold0]
+ [d_xcouple_off d_inputs_short d_strobe d_busy d_error] sequencer

* output drivers: 0.3 ns edges behind 1 kOhm, about a small standard cell
.model to_pin dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
abridge_out [d_xcouple_off d_inputs_short d_strobe d_busy d_error]
+ [drive_xcouple_off drive_inputs_short drive_strobe drive_busy drive_error] to_pin
rdrive_xcouple drive_xcouple_off mode_xcouple_off 1k
rdrive_short drive_inputs_short mode_inputs_short 1k
rdrive_strobe drive_strobe strobe 1k
rdrive_busy drive_busy busy 1k
rdrive_error drive_error error 1k

* wiring of the mode lines, tester pins on the flags
cwire_xcouple mode_xcouple_off 0 20f
cwire_short mode_inputs_short 0 20f
cpin_strobe strobe 0 2p
cpin_busy busy 0 2p
cpin_error error 0 2p

.control
set wr_singlescale
set wr_vecnames
save out_i_p out_i_n out_q_p out_q_n src_i_p src_i_n src_q_p src_q_n
+ strobe busy error mode_xcouple_off mode_inputs_short

* three modes of 2 x hold_cycles from the start edge at 110 ns, and 200 ns to spare
let stop_time = 310n + 6 * hold_cycles * 20n
tran 2n $&stop_time
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
let in_i = v(src_i_p) - v(src_i_n)
let in_q = v(src_q_p) - v(src_q_n)
let strobe_level = v(strobe)
let busy_level = v(busy)
let error_level = v(error)
let xcouple_level = v(mode_xcouple_off)
let short_level = v(mode_inputs_short)
linearize out_i out_q in_i in_q strobe_level busy_level error_level xcouple_level short_level
wrdata testmode.txt out_i out_q in_i in_q strobe_level busy_level error_level xcouple_level short_level
.endc
.end
