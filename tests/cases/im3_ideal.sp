* Stands in for benches/lib/filter_fixture.sp in benches/im3.sp: the ideal complex filter with a cubic of
* 4 V^-2 at its outputs. The ideal filter has no devices, so the headroom probes are left out.
.param vdd=1.8 cubic=4
.include tests/cases/complex_ideal_core.sp
