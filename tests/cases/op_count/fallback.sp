op_count case: a current source into a capacitor, which only the transient fallback settles
i1 0 1 1
c1 1 0 1n
.op
.end
