op_count case: the same divider with plain Newton skipped, so its one point steps gmin
v1 a 0 1.8
r1 a b 10k
d1 b 0 dmodel
.model dmodel d is=1e-14
.options noopiter
.op
.end
