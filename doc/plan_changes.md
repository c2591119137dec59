# Changes to the plan

## Degenerated CMFB sinks

The correction sinks of pp_cmfb were the largest noise source of the first cut. They run near weak
inversion, where gm/I is highest, and their noise current reaches the node one for one. We keep the
sinks and their control diode and put a res_high_po_0p69 under each side's sinks and under the diode.
Everything else in the CMFB (amplifier, fold, cascodes, the mirror ratio of units to 4) stays.

### The changed block

| Device | Before | Changed |
|---|---|---|
| sinks M16, M17 | `units` devices a side, W 0.42, L 0.5, sources on vss | sources of each side joined on deg_p or deg_n |
| RP, RN (new) | | one res_high_po_0p69 a side, deg to vss, R_s = 222 kOhm / units |
| diode M11 | 4 devices, W 0.42, L 0.5, source on vss | source on deg_d |
| RD (new) | | one res_high_po_0p69, deg_d to vss, R_d = 222 kOhm / 4 = 55.5 kOhm |
| grounded node capacitors (sections) | 7 units a side | 11 units a side |
| floating node capacitors (sections) | two halves of 10 units | two halves of 9 units |

R_s is one resistor a side, not one a unit, because `units` parallel copies of 222 kOhm would take
units squared times the area. For 29 units R_s is 7.66 kOhm (L = 15.15 um), for 23 units 9.65 kOhm
(L = 19.38 um), and R_d is 55.5 kOhm (L = 116.72 um), with L = (R - 525.7 ohm) / 470.98 ohm/um as in
pp_gm. That rule holds for one straight piece, since every further series segment adds 525.7 ohm of
heads, so each resistor is drawn as one piece. In the schematic L is an expression of `units`. Each
sink unit sees R_s units, as each of the diode's 4 devices sees R_d 4, so the mirror ratio stays
units / 4. The differential capacitance stays at 20 + 7/2 = 18 + 11/2 = 23.5 units.

The sizing that comes before this change (attempt 2 in the design notes) needs no review: the loads
carry 1.07 I_t, so the sinks carry 0.07 I_t a unit, the fold source M9 is W 0.68, and the sinks and
the diode are L 0.5.

### Noise

A sink with R_s units in its source has x = (gm + gmb) R_s units. The single-unit deck of the review
gave a noise power of 0.20 (tt) and 0.18 (ss, 85 C) of the undegenerated sink at 444 kOhm units,
which matches the drop from 15.1 % to 2.8 % of the output noise seen in the filter. At 222 kOhm
units (about 40 mV at tt) the sinks fall from 14.5 % to 4.8 % of the output noise power at ss, 85 C,
code 15 (noise breakdown a2b against a3, schematic).

### Headroom

The sink sources sit at I R, 40 mV at tt and 70 mV at ss, 85 C, code 15. The sink drains are held by
the cascodes at 0.61 to 0.67 V, so every sink keeps more than 0.5 V of Vds. The nodes, the loads, the
pairs and the tails see no change.

### CMFB output range

ctl = Vgs(sink) + I R. In the filter it reads 0.66 V at tt, 0.73 V at ss (-40 C), 0.58 V at ff and
0.69 V at the crossing ss_hot_high (cmfb_loop, schematic), against 0.61, 0.69, 0.53 and 0.62 V without
the resistors. The downward range is unchanged (zero sink current).

Upwards, the reach is the largest sink current that the loop can draw. The cmfb_unit bench now pushes
extra load current into both outputs and reports where the common mode has risen by 50 mV, as a
ratio of the sinks' nominal current. It reads 2.43 at tt, 1.97 at ss, 85 C, 2.33 at ff, 85 C and 2.46
at ss, -40 C (node of 29 units, schematic). Without the resistors the same bench gives 2.37, 1.96 and
2.30 at tt, ss, 85 C and ff, 85 C, so the reach is set by the amplifier's current, not by ctl, at
this degeneration. The plan's first figure of 4.6 times counted the whole fold current and was wrong.
A reach of about 2 covers a load-to-tail surplus of twice the nominal 0.07 I_t.

### Loop

The loop gain is the amplifier's gm times units / 4 times the node's common-mode resistance, and the
degeneration scales the diode and the sinks alike. The second pole at the control node drops by
1 + x, which the larger grounded capacitors pay for. cmfb_loop on the built cells (schematic):

| Corner | Loop gain | Phase margin |
|---|---|---|
| tt, 27 C | 41.3 dB | 62.2 deg |
| tt, -40 C / 85 C | 43.6 / 38.4 dB | 63.3 / 61.9 deg |
| ss, -40 C / 85 C | 40.7 / 31.6 dB | 60.9 / 59.6 deg |
| ff, 85 C / -40 C | 40.3 / 44.6 dB | 64.3 / 65.0 deg |
| crossing ss_hot_high | 31.6 dB | 59.6 deg |

### Area

The three resistors of one amplifier have 147 to 156 um of body, about 600 um2 for the four
amplifiers with spacing and heads. Each node grows by 6 MIM units (8 grounded, 2 floating fewer),
about 850 um2 a node.

### Review findings

| # | Finding | Action |
|---|---|---|
| 1 | At 444 kOhm units the amplifier's output limit caps the sink current at about twice nominal, and the range statement was wrong. | Degeneration halved to 222 kOhm units. The reach is measured in cmfb_unit at tt, ss and ff, 85 C and ss, -40 C (above); it is the same with and without the resistors. The cmfb_loop bench belongs to the sign-off rows and is not changed; the reach stays in the block bench. Range statement corrected. |
| 2 | The quoted phase margin came from 12 grounded units, not 11, and only tt was reported. | Built with 11 units and run at tt, ss and ff at both temperatures and at the crossing (table above). |
| 3 | The noise equation left out gamma and body effect. | The formula is replaced by the single-unit deck and the filter's measured drop. |
| 4 | Resistor area low, MIM growth high, folded segments change R. | One straight piece per resistor; area figures corrected. |

## One common tail in pp_gm

With one tail a side, each tail's noise current reaches the differential output through T/(1+T),
and at ss, 85 C the tails made 22.8 % of the output noise power (attempt 3, schematic, code 15). We
replace the two tails by one common tail at the midpoint of a centre-tapped ladder. Its noise is then
common mode and leaves the differential output. The pairs, loads, capacitors, r_s and the trim code
are unchanged, and the ladder between the pair sources is still R = (31 - code) r_s, so G at every
code stays where it was. The price is headroom, because the tail now sits below half the ladder and
carries 2 I_t.

### The changed block

Every device of pp_gm is placed `units` times (mult = units) unless the table says otherwise.

| Device | Before | Changed |
|---|---|---|
| tail | M3 on sp, M4 on sn, W 2, L 4, I_t each at vbn | M3, W 4, L 1, mult = 2 units, drain on net tail, 2 I_t at vbn |
| ladder | one string sp to sn: 8, 1, 2, 4, 8, 8 r_s | two half-ladders, sp to tail and sn to tail |
| trim switches | M7 to M10, one a bit, W 8, L 0.15, across 1, 2, 4, 8 r_s | MpT0 to MpT3 and MnT0 to MnT3, one a bit in each half, W 16, L 0.15 |
| pairs M1, M2 | W 1.25, L 2.5 | unchanged |
| loads M5, M6 | W 8, L 4, 1.07 I_t at vbp | unchanged |

Each half-ladder runs from its pair source downwards through 8 r_s (half the fixed part), then the
segments at half weight: 4 r_s, 2 r_s, 1 r_s and r_s / 2. The r_s / 2 piece is two pieces of 1 r_s
in parallel, so no piece is shorter than the unit. The switch of bit k in each half shorts that half's
piece of weight 2^k / 2 r_s, gate on trim k, body on vss. The switches sit at the low end next to the
tail, where the ladder is lowest and their gate drive largest. The two switches of a bit are in series
across the ladder, which is why each is twice the old width. One switch reads 45 ohm at ss, -40 C,
1.71 V and 72 ohm at ss, 85 C (gm_unit, schematic), so the two are 2.3 to 3.8 % of the nominal r_s.

| Piece (res_high_po_0p69, r_s = 3.856 kOhm) | Count a half | L |
|---|---|---|
| 8 r_s | 1 | 64.38 um |
| 4 r_s | 1 | 31.63 um |
| 2 r_s | 1 | 15.26 um |
| 1 r_s | 3 (one as bit 1, two in parallel as bit 0) | 7.07 um |

L = (n r_s - 525.7 ohm) / 470.98 ohm/um as before. The resistor body of a unit is 264.96 um against
247.10 um with the single string. A unit holds 2 pair and 2 load devices, one tail device of two
units, 12 resistor pieces and 8 switches.

The bias keeps its own trimmed resistor of the beta-multiplier core (16 fixed units and 1, 2, 4, 8
units of res_high_po_0p69, L 2.07 um, two strings in parallel, switches MT0 to MT3 W 20, L 0.15).
It is not a replica of the cell's ladder and does not change. What changes in pp_bias and pp_cmfb are
the devices that copy the tail unit on vbn:

| Block | Device | Before | Changed |
|---|---|---|---|
| pp_bias | M6, vbn diode, 4 copies at 4 I_t | W 2, L 4 | W 4, L 1 |
| pp_bias | M7, sink that sets vbp, 7 copies | W 2.10, L 4 | W 4.20, L 1 |
| pp_bias | MJ, sink of the vbp slew boost | W 0.5, L 8 | W 0.5, L 1 (still 1/8 of a tail unit's W/L) |
| pp_bias | M10, M11, vcm reference | W 1, L 2 and W 2, L 4, 2 copies each | unchanged |
| pp_cmfb | M1, M2, amplifier tails, I_t each | W 2, L 4 | W 4, L 1 |
| pp_cmfb | M7, pbias copy | W 2, L 4 | W 4, L 1 |

The vcm reference still takes vcm = vgs(M11) / 0.629 from a W 2, L 4 device at I_t, so vcm does not
follow the new tail. In the filter it reads 1.296 V at code 14 and 1.324 V at code 15 (ss, 85 C,
1.71 V, operating point, schematic).

### Noise

The noise bench at ss, 85 C, 1.71 V, high passives:

| Run | Code | fc | gain_plus | noise_uvrms |
|---|---|---|---|---|
| schematic | 14 | 2.0025 MHz | -1.58 dB | 177.6 |
| section 1 extracted | 15 | 2.0147 MHz | -2.21 dB | 178.4 |
| split tails, section 1 extracted (present cells) | 14 | | | 195.9 |

Both runs are inside the build's aim of 185 uVrms, and the 150 uVrms row stays out of reach.

`make noise-breakdown` (ss, 85 C, schematic, code 14) against attempt 3 with split tails (schematic,
code 15):

| Group (% of output noise power) | Split tails | Common tail |
|---|---|---|
| CMFB sinks | 4.8 | 7.54 |
| loads | 35.9 | 46.29 |
| pairs | 23.4 | 29.33 |
| tails | 22.8 | 0.00 |
| degeneration | 9.4 | 12.37 |
| switches | 3.5 | 4.25 |
| source | | 0.21 |
| section 1 / section 2 | 38.5 / 61.3 | 38.13 / 61.66 |
| output noise | 118.4 uVrms | 104.75 uVrms |
| input-referred | 195.3 uVrms | 177.6 uVrms |

The tail share is zero within the printed digits because the schematic is symmetric. Mismatch between
the halves will bring back a small part of it, which no run has measured yet.

### Headroom

The gm_unit bench holds inputs and outputs at 1.2 V and feeds the cell from I_t = 2.6 uA (the tt value
of the bias) through a diode of one tail unit. It prints the drop across a half-ladder (sp to tail)
and Vds - Vdsat of the pair, the tail and the load at codes 0 and 15 (schematic):

| Corner | Code | Drop | Tail Vds / Vdsat | Tail margin | Pair margin | Load margin | Tail current |
|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 0 / 15 | 145 / 77 mV | 215 / 80, 282 / 80 mV | 135 / 202 mV | 648 mV | 419 mV | 4.85 / 4.93 uA |
| ss, -40 C, 1.71 V | 0 / 15 | 153 / 82 mV | 169 / 64, 239 / 64 mV | 104 / 175 mV | 720 mV | 352 mV | 4.71 / 4.82 uA |
| ss, 85 C, 1.71 V | 0 / 15 | 167 / 89 mV | 191 / 94, 267 / 94 mV | 97 / 172 mV | 617 mV | 310 mV | 4.84 / 4.94 uA |
| ff, -40 C, 1.89 V | 0 / 15 | 122 / 64 mV | 236 / 63, 292 / 63 mV | 172 / 229 mV | 690 mV | 533 mV | 4.83 / 4.89 uA |

In the filter the bias sets I_t, which at ss, 85 C is 4.14 uA at code 14 and 4.61 uA at code 15, so
the bench's fixed I_t understates the drop there. An operating point of the filter (the cmfb_loop
deck with the code fixed, schematic, ss, 85 C, 1.71 V, 17-unit cell of section 1) reads:

| Code | I_t | Drop | Tail Vds | Tail margin | Pair margin | Load margin | ctl |
|---|---|---|---|---|---|---|---|
| 14 | 4.14 uA | 149 mV | 238 mV | 128 mV | 635 mV | 165 mV | 0.758 V |
| 15 | 4.61 uA | 156 mV | 239 mV | 124 mV | 640 mV | 126 mV | 0.767 V |

The headroom row (im3 bench, least Vds - Vdsat of every pair and tail over the two-tone run, section 1
extracted) reads 120.5 mV at ss, 85 C (code 15) and 210.1 mV at ss, -40 C (code 14), against 63.4 and
171.9 mV with split tails. IM3 reads -41.1 dBc at ss, 85 C and -38.3 dBc at ss, -40 C in the same runs,
against -48.4 and -37.4 dBc.

A tail unit carries 0.94 of its diode's current in the filter (1.884 I_t a cell unit at ss, 85 C),
because its Vds of 0.24 V is well below the 0.65 V of the diode M6 and L 1 gives it little output
resistance. The pairs then carry 0.942 I_t and the loads 1.026 I_t, so the CMFB sinks carry 0.084 I_t
a unit at code 14 and 0.080 I_t at code 15, against the nominal 0.07 I_t.

### CMFB output range

ctl reads 0.755 V at ss, 85 C (code 14, schematic), 0.763 V at ss, 85 C with section 1 extracted
(code 15) and 0.743 V at ss, -40 C (code 13, schematic), against 0.69 and 0.73 V with split tails.
The sinks run at 1.2 times their nominal current, inside the reach of about 2 measured with split
tails. The cmfb_unit bench still models the node with split tails and has not been rerun.

### Loop

cmfb_loop, lower of the two nodes:

| Run | Code | Loop gain | Phase margin |
|---|---|---|---|
| ss, -40 C, schematic | 13 | 38.37 dB | 65.0 deg |
| ss, 85 C, schematic | 14 | 30.56 dB | 66.3 deg |
| ss, 85 C, section 1 extracted | 15 | 27.63 dB | 54.5 deg |

The loop gain at ss, 85 C with section 1 extracted misses the 30 dB row, against 31.9 dB with split
tails at the same crossing. Section 1 extracted also needs code 15 there (the schematic needs 14, and the split-tail cells
took 14), which leaves no spare code above it where the trim_spare_hot_high row allows 14. The cell
carrying about 6 % less than 2 I_t probably accounts for most of the shift. Both are open, and the
plan must change before it is built.

The loop gain is read at 1 kHz and the extraction is of capacitance only, so the 2.9 dB between the
schematic and the extracted run most likely comes from the code (15 against 14) and the larger I_t
that goes with it, not from the wiring. One trial with every tail unit at W 8, L 2 (same W/L, pp_gm
M3, pp_bias M6, M7 at W 8.40 and MJ at W 1, L 2, pp_cmfb M1, M2, M7; edited copies of the netlists, no
layout) reads 31.09 dB and 63.2 deg at ss, 85 C, code 14, ctl 0.733 V (cmfb_loop, schematic), against
30.56 dB with L 1. It gains 0.5 dB and doubles the tail area, so the longer tail alone does not
restore the margin. Its extracted run and its noise were not made.

### Area

A unit's tail gate area falls from 16 to 8 um2, the switch gate area rises from 4.8 to 19.2 um2 and the
resistor body grows by 17.9 um. The present layout generator draws the gm unit (24 devices) in 87.0 um
x 70.5 um against 64.4 um x 73.8 um, and section 1 in 2888.4 um x 443.2 um. LVS of section 1 passes
(make core).

### Supply current

The filter bench (schematic) reads 632.7 uA at tt (code 8, fc 2.000 MHz, image rejection 35.74 dB,
gain -0.46 dB) and 626.2 uA at ff, 85 C, 1.89 V (code 1), against 676.9 uA at tt with split tails.
The typical code moves from 9 to 8.

### Benches and scripts

gm_unit feeds the cell from a diode of one tail unit and prints the headroom figures above.
scripts/headroom_ctl.tcl takes the pairs of section 1 by the unit's sp and sn nets and the tail by
the unit's tail net with its gate on vbn, because the bit-0 switches touch the tail net too; in
section 2 it probes M1, M2 and M3. The noise breakdown groups M3 as the tail and MpT0 to MnT3 as
switches. The layout script reads a mult of 2 units. The headroom probe tests (headroom-1,
headroom-2) still describe split tails and fail until their case is redrawn.

### Not run yet

The noise bench, noise breakdown and cmfb_loop at tt and ff, the filter bench at ss, the offset
bench, the crossings, the filter's figures with section 1 extracted, bias_startup, the model, mismatch samples of any bench, the tail share under
mismatch, and the cmfb_unit bench on a common-tail node. Only the runs named above were made.
