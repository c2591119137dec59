# |H| of I under +f drive (f < 0 for -f) of tests/cases/complex_ideal_core.sp at code 9. With
# z = v_I + j v_Q the node equations give z2 = G Gin / (D^2 + G^2) z_in, D = G + j (2 pi f C - Gx).
proc ideal_gain {frequency} {
    set g 20e-6
    set gin [expr {2 * $g}]
    set gx [expr {17.0 / 3 * $g}]
    set x [expr {2 * acos(-1) * $frequency * 9.0032e-12 - $gx}]
    return [expr {$g * $gin / hypot(2 * $g * $g - $x * $x, 2 * $g * $x)}]
}
