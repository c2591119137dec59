# Shared by the schematic generators of pp_gm and pp_bias

# trim pattern of the bias resistor and of every pp_gm ladder, in units: a fixed part and the
# segments that trim[0] to trim[3] short
set trim_fixed 16
set trim_segments {1 2 4 8}

# tail unit at I_t on vbn, for pp_gm and pp_bias; the hand-drawn tails of pp_cmfb use the same size
set tail_w 4
set tail_l 1

# a kit MOS symbol with the junction areas and perimeters that the kit's own symbols write
proc kit_mos {model name x y w l mult} {
    return "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name
L=$l
W=$w
nf=1
mult=$mult
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=$model
spiceprefix=X
}"
}
