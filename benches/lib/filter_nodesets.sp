* Operating-point guesses of pp_filter as xdut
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
