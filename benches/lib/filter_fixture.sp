* pp_filter in its bench fixture. The including deck drives src_i_p, src_i_n, src_q_p and src_q_n
* with sources referenced to the vcm pin.
.include build/netlist/pp_section1_wired.spice
.include spice/pp_section2.spice
.include spice/pp_filter.spice

xdut vdd 0 in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n vcm
+ trim0 trim1 trim2 trim3 xcouple_off inputs_short atest_sel0 atest_sel1 atest_p atest_n pp_filter

.include benches/lib/filter_pins.sp

* operating-point guesses
* From all-zero guesses, gmin and source stepping fail at ss with mismatch, and ngspice falls back on
* a transient operating point that could settle a bias or CMFB loop in a wrong state. The four CMFB
* loops and the nodes that they hold need a start near the biased state, and the bias nodes keep
* Newton off the beta multiplier's zero-current solution. The values (ss, -40 C, code 7) lie close
* enough at every corner and code.
.nodeset v(xdut.xcore.xbias.ng)=0.78 v(xdut.xcore.xbias.nd)=0.43 v(xdut.xcore.vbn)=0.76
+ v(xdut.xcore.vbp)=0.42 v(vcm)=1.19
.nodeset v(xdut.xcore.n1_i_p)=1.19 v(xdut.xcore.n1_i_n)=1.19 v(xdut.xcore.n1_q_p)=1.19
+ v(xdut.xcore.n1_q_n)=1.19 v(out_i_p)=1.19 v(out_i_n)=1.19 v(out_q_p)=1.19 v(out_q_n)=1.19
.nodeset v(xdut.cm_1i)=0.7 v(xdut.cm_1q)=0.7 v(xdut.cm_2i)=0.7 v(xdut.cm_2q)=0.7
