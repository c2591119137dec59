* pp_filter in its bench fixture. The including deck drives src_i_p, src_i_n, src_q_p and src_q_n
* with sources referenced to the vcm pin.
.include build/netlist/pp_section1_wired.spice
.include build/netlist/pp_section2_wired.spice
.include spice/pp_filter.spice

xdut vdd 0 in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n vcm
+ trim0 trim1 trim2 trim3 xcouple_off inputs_short atest_sel0 atest_sel1 atest_p atest_n pp_filter

.include benches/lib/filter_pins.sp

.include benches/lib/filter_nodesets.sp

* KLU for the AC and transient runs; the .noise decks set klu=0 after this include, because KLU
* breaks .noise
.options klu
