* Pins of pp_filter in its benches but the test pins: supply, static control levels, 2 kOhm per
* input pin, output loads
.include benches/lib/filter_levels.sp
.include benches/lib/filter_ports.sp
