* Ideal complex gm-C bandpass with the pins of benches/lib/filter_fixture.sp.
* The node equations of pp_filter with ideal transconductors: G = 20 uS scaled by the trim code,
* Gin = 2 G, Gx = 17/3 G, C = sqrt(2) G / (2 pi 0.5 MHz). A 1 kOhm load on the supply draws 1.8 mA.
* The outputs follow n2 through y = x + cubic x^3; the including deck sets cubic.
.param g={20u*(1 + 0.04*(trim_code - 9))} gx={17/3*g} gin={2*g} cnode=9.0032p

vsupply vdd 0 {vdd}
rsupply vdd 0 1k
vcm_ground vcm 0 0

gin_i 0 n1i src_i_p src_i_n {gin}
gd_1i n1i 0 n1i 0 {g}
gc_1i n1i 0 n2i 0 {g}
gx_1i n1i 0 n1q 0 {gx}
c1i n1i 0 {cnode}

gin_q 0 n1q src_q_p src_q_n {gin}
gd_1q n1q 0 n1q 0 {g}
gc_1q n1q 0 n2q 0 {g}
gx_1q 0 n1q n1i 0 {gx}
c1q n1q 0 {cnode}

g21_i 0 n2i n1i 0 {g}
gd_2i n2i 0 n2i 0 {g}
gx_2i n2i 0 n2q 0 {gx}
c2i n2i 0 {cnode}

g21_q 0 n2q n1q 0 {g}
gd_2q n2q 0 n2q 0 {g}
gx_2q 0 n2q n2i 0 {gx}
c2q n2q 0 {cnode}

bout_i out_i_p 0 v = v(n2i) + {cubic} * v(n2i) * v(n2i) * v(n2i)
bout_q out_q_p 0 v = v(n2q) + {cubic} * v(n2q) * v(n2q) * v(n2q)
vout_in out_i_n 0 0
vout_qn out_q_n 0 0
