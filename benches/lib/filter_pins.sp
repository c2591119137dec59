* Pins of pp_filter in its benches: supply, static control levels, 2 kOhm per input pin, loads.
* The including deck defines trim_code, xcouple_off_level and inputs_short_level (0 or 1).
.include benches/lib/filter_drive.sp

* test pins open
vsel0 atest_sel0 0 0
vsel1 atest_sel1 0 0
cload_tp atest_p 0 2p
cload_tn atest_n 0 2p
