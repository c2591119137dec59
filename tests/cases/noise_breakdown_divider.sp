noise breakdown known answer: three resistors on one output node
* 10 k from the source, 20 k and 20 k to ground: each puts 4kT/R into 5 kOhm, so the shares are 50, 25 and 25 %.
.subckt piece a b value=1k
rbody a b {value}
.ends
.subckt cell a b value=1k
xr1 a b piece value={value}
.ends
.subckt wrap a b value=1k
xgx_i a b cell value={value}
.ends
.subckt sinks a b value=1k
xcmfb_i a b cell2 value={value}
.ends
.subckt cell2 a b value=1k
xr1 a b piece value={value}
.ends
.subckt core src out
xsection1 src out wrap value=10k
xsection2 out 0 sinks value=20k
.ends

vsig_i_p src 0 dc 0 ac 1
xdut src out_i_p top
.subckt top src out
xcore src out core
.ends
rstray out_i_p 0 20k
vref out_i_n 0 0

.include benches/lib/noise_breakdown.ctl
.end
