op_count case: a diode divider whose two operating points converge by plain Newton
v1 a 0 1.8
r1 a b 10k
d1 b 0 dmodel
.model dmodel d is=1e-14
.control
op
alter v1 dc=1.2
op
.endc
.end
