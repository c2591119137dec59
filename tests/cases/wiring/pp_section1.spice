* small section 1 for the wiring generator
.subckt pp_section1 a b vdd vss
xg a b
+ vdd vss pp_gm units=2
.ends pp_section1
