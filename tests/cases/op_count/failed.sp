op_count case: the capacitor of fallback.sp with the transient fallback deselected
i1 0 1 1
c1 1 0 1n
.control
optran 1 1 1 0 10u 0
op
.endc
.end
