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

## Bias copies, start-up codes and the test pin

### Bias copies

The vbn and vbp copies of pp_bias were sized for speed, at 4 I_t (M5, M6) and 7 I_t (M7, M8). Both
now run at 2 I_t, which saves 7 I_t of supply current. The smaller vbp copy settles more slowly
after the kick, and the kick device MK at L 0.5 pulled vbp below its final value, so MK is now L 1.
The rest of pp_bias is unchanged.

| Device | Before | Now |
|---|---|---|
| M5, M6 (vbn copy) | mult 4 | mult 2 |
| M7, M8 (vbp copy) | mult 7 | mult 2 |
| MK (vbp kick) | W 1, L 0.5 | W 1, L 1 |

The filter bench at tt (run /tmp/c/idd_tt, section 1 extracted, the other cells schematic) reads a
supply current of 657.2 uA, within the 662 uA that we aim for and the 750 uA row. The same run takes
code 9 at 2.017 MHz, with a passband gain of -0.28 dB and image rejection of 35.7 dB.

### Start-up at both ends of the trim range

The trim code sets I_t, so the bias starts against the same load of tail and PMOS load gates with
about three times less current at code 0 than at code 15. The bias_startup bench now starts the bias
at codes 0 and 15 in one deck and reports the longer time as startup_us. The time is counted from
the moment the supply reaches 95 % until the tail and load currents stay within 2 % of their final
values, and the final state must be the started one. A run at 100 us ramps that reads 0 us was
settled before the supply reached 95 %.

| Corner | Ramp | Code 0 | Code 15 | startup_us | Run |
|---|---|---|---|---|---|
| ss | 1 us | 3.31 us | 2.33 us | 3.31 us | /tmp/c/bias_startup_ss |
| ss | 100 us | 0 us | 0.32 us | 0.32 us | /tmp/c/bias_startup_ss |
| tt | 1 us | 2.05 us | 2.36 us | 2.36 us | /tmp/c/bias_startup_tt |
| tt | 100 us | 0 us | 0 us | 0 us | /tmp/c/bias_startup_tt |
| ff | 1 us | 2.70 us | 2.28 us | 2.70 us | /tmp/c/bias_startup_ff |
| ff | 100 us | 0 us | 0 us | 0 us | /tmp/c/bias_startup_ff |

Every run is met against the 5 us row (pp_bias schematic, with the filter's 220 tail and 210 load
gates as devices). The load current on vbp is the last to settle in each of the 1 us cases. The
settled tail current is 1.15 and 3.00 uA at ss, 1.68 and 4.83 uA at tt and 2.40 and 7.74 uA at ff
(codes 0 and 15), and the bias itself draws 11 to 77 uA over the same range. No run fell back on a
transient operating point.

### Copies of vbn and vcm on the test pins

At atest_sel = 3 the test mux used to switch vcm and vbn straight to atest_p and atest_n. A tester
pin is a large capacitor that starts at 0 V or at some other level, and connecting it shares its
charge with the vcm decoupling and with every tail gate. pp_testmux now drives the pins from a copy
of each: a diode of four tail units fed at 4 I_t for vbn, and a unity-gain follower with a 4 I_t
tail for vcm. The copies load vbn with the gates of five tail units (one in the vbn copy, four in
the follower's tail) and vcm with one gate of the follower.

The testpin bench runs the trim search, then two transients with 100 pF and 10 MOhm on each test
pin, the pins discharged at the start. One holds atest_sel at 0, the other steps it to 3 at 100 ns,
and both read the +2 MHz gain from I input to I output over 6 to 8 us. testpin_gain_shift is the
difference between them.

| Design | Gain at sel 0 | Gain at sel 3 | Gain shift | Run |
|---|---|---|---|---|
| With the copies | -0.284 dB | -0.284 dB | 0.0000007 dB | /tmp/c/testpin_tt |
| Commit c730f20, vcm and vbn switched to the pins | -0.284 dB | -54.2 dB | 53.9 dB | /tmp/c/testpin_old_tt |

Both runs are at tt, code 9, with section 1 extracted and the other cells schematic. The row (at
most 0.1 dB) is met with the copies and missed without them (53.9 dB), because the discharged pin
pulls the vcm line down to 0.45 V (read on atest_p). The run of c730f20 was made in a scratch
checkout of that commit with only the bench files of this change copied in (benches/testpin.sp,
benches/post/testpin.tcl and benches/lib/filter_drive.sp, tone_sources.sp and trim_search.ctl) and
the testpin bench and row added to its configuration.

With the copies, vbn reads 0.761 V at the end of the sel 3 run, against 0.732 V in c730f20. The pins
themselves charge slowly into 100 pF: at 8 us atest_p reads 0.846 V and atest_n 0.725 V, well short
of vcm and vbn. The copies read 1 to 3 mV (vbn) and 4 to 9 mV (vcm) low once settled (testmux
bench), so a tester must wait for the pins before it reads them. The settling time into 100 pF was
not simulated.

## One common tail in pp_gm

With one tail a side, each tail's noise current reaches the differential output through T/(1+T),
and at ss, 85 C the tails made 22.8 % of the output noise power (attempt 3, schematic, code 15). We
replace the two tails by one common tail at the midpoint of a centre-tapped ladder. Its noise is then
common mode and leaves the differential output. The pairs, loads, capacitors and r_s are unchanged.
The fixed part of the ladder between the pair sources is one unit shorter (15 r_s instead of 16), so
R = (30 - code) r_s, for the reason given under "Loop and trim code" below. The price is headroom,
because the tail now sits below half the ladder and carries 2 I_t.

### The changed block

Every device of pp_gm is placed `units` times (mult = units) unless the table says otherwise.

| Device | Before | Changed |
|---|---|---|
| tail | M3 on sp, M4 on sn, W 2, L 4, I_t each at vbn | M3, W 4, L 1, mult = 2 units, drain on net tail, 2 I_t at vbn |
| ladder | one string sp to sn: 8, 1, 2, 4, 8, 8 r_s | two half-ladders, sp to tail and sn to tail, 15 fixed r_s in all |
| trim switches | M7 to M10, one a bit, W 8, L 0.15, across 1, 2, 4, 8 r_s | MpT0 to MpT3 and MnT0 to MnT3, one a bit in each half, W 16, L 0.15 |
| pairs M1, M2 | W 1.25, L 2.5 | unchanged |
| loads M5, M6 | W 8, L 4, 1.07 I_t at vbp | unchanged |

Each half-ladder runs from its pair source downwards through 7.5 r_s (half the fixed part), then the
segments at half weight: 4 r_s, 2 r_s, 1 r_s and r_s / 2. The r_s / 2 piece is two pieces of 1 r_s
in parallel, so no piece is shorter than the unit. The switch of bit k in each half shorts that half's
piece of weight 2^k / 2 r_s, gate on trim k, body on vss. The switches sit at the low end next to the
tail, where the ladder is lowest and their gate drive largest. The two switches of a bit are in series
across the ladder, which is why each is twice the old width. One switch reads 45 ohm at ss, -40 C,
1.71 V and 72 ohm at ss, 85 C (gm_unit, schematic), so the two are 2.3 to 3.8 % of the nominal r_s.

| Piece (res_high_po_0p69, r_s = 3.856 kOhm) | Count a half | L |
|---|---|---|
| 7.5 r_s | 1 | 60.29 um |
| 4 r_s | 1 | 31.63 um |
| 2 r_s | 1 | 15.26 um |
| 1 r_s | 3 (one as bit 1, two in parallel as bit 0) | 7.07 um |

L = (n r_s - 525.7 ohm) / 470.98 ohm/um as before. The resistor body of a unit is 256.78 um against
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

These runs were made before the change of the fixed part (see "Loop and trim code"). With 15 fixed
r_s and section 1 extracted the bench trims to code 14 (fc 1.978 MHz) and reads 171.6 uVrms. All of
them are inside the build's aim of 185 uVrms, and the 150 uVrms row stays out of reach.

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

Before the change of the fixed part, the headroom row (im3 bench, least Vds - Vdsat of every pair
and tail over the two-tone run, section 1 extracted) read 120.5 mV at ss, 85 C (code 15) and 210.1 mV at ss, -40 C (code 14), against 63.4 and
171.9 mV with split tails. IM3 read -41.1 dBc at ss, 85 C and -38.3 dBc at ss, -40 C in the same runs,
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

### Loop and trim code

Before the change of the fixed part, cmfb_loop read (lower of the two nodes, 1.71 V, high passives at
85 C):

| Run | Code | Loop gain | Phase margin |
|---|---|---|---|
| ss, -40 C, schematic | 13 | 38.37 dB | 65.0 deg |
| ss, 85 C, schematic | 14 | 30.56 dB | 66.3 deg |
| ss, 85 C, section 1 extracted | 15 | 27.63 dB | 54.5 deg |

We opened the node 2 loop at 1 kHz (ctl_in held through a large capacitor, ctl_out fed through a large
inductor) in a copy of the cmfb_loop deck at ss, 85 C, schematic, with the code fixed. At code 14 the
loop gain of 30.56 dB is the amplifier's gain of 4.64 from node common mode to ctl, times 93.4 uS of
sink transconductance, times a node common-mode impedance of 77.9 kOhm (both sides driven together,
so 156 kOhm a side). The pair drains (about 185 MOhm a unit) and the cascoded sinks are negligible. Of
the 6.42 uS a side, the loads take 4.69 uS and the common tails the other 1.73 uS. The tail of a unit
reads gds 2.17 uS at 7.8 uA (Vds 0.239 V, Vdsat 0.111 V), so the damping cells, whose inputs are the
node itself, draw a common-mode current through their tails. The cross-coupling cells do the same from
node Q, which follows node I by 6 %. With every tail replaced by an ideal source of the same current
(the operating point moves by 0.02 mV) the impedance rises to 106.6 kOhm, exactly the loads, and the
loop gain to 33.3 dB. So the short tail costs 2.7 dB, which the split tails at L 4 did not.

Code 15 costs another 2.9 dB, in the schematic as well, so the extracted 27.63 dB comes from the code
and not from the wiring. I_t rises from 4.14 to 4.61 uA, vcm follows from 1.296 to 1.324 V, the loads'
Vsd falls from 0.408 to 0.381 V and their gds rises by 70 %, and the node impedance falls to 50.4 kOhm.

Wider or longer tails help little, because Vds - Vdsat stays near 0.13 V (schematic, code 14, every
copy on vbn scaled alike):

| Tail unit | Tail gds, 17 units | Loop gain |
|---|---|---|
| W 4, L 1 | 36.6 uS | 30.56 dB |
| W 8, L 1 | 29.8 uS | 31.00 dB |
| W 8, L 2 | 30.1 uS | 31.09 dB |
| W 16, L 2 | 27.3 uS | 31.18 dB |

The extracted section 1 needed code 15 because its centre frequency at code 14 was 1.916 MHz against
2.003 MHz in the schematic (-4.3 %, against -3.85 % with split tails). Removing the extracted wire
capacitance of node 1 from the netlist brings 1.979 MHz, and removing that of the ladder nets (sp, sn,
tail and the nodes between pieces) 1.931 MHz. Node 1 carries 880 to 970 fF of wiring a side against
775 to 866 fF before, because the unit is 87 um wide instead of 64.4 um, and the section 1 schematic has
no wire load at all. The other part is the tail current. A tail unit carries 0.94 of its diode's
current, so the pairs run at 0.942 I_t and the schematic's fc at code 14 is 1.8 % below that of the
split tails (2.039 MHz). Restoring the pair current (tail W 4.25, pp_bias M7 W 4.37) raises fc at code
14 by 1.2 % at ss, 85 C and at code 1 by 1.6 % at ss, -40 C, low passives, but it leaves the sinks
almost nothing to carry (ctl 0.62 V, CM error -18 mV at code 14 with W 4.25 alone).

The search takes code 14 at ss, 85 C only when fc at code 14 is at least 1.949 MHz (the midpoint to
code 15 at a 5.3 % step), and code 1 at ss, -40 C, low passives only while fc at code 1 is at most
2.030 MHz (a 3.0 % step to code 0). Before the fix the extracted section read 1.916 and 1.985 MHz, so a
shift of fc by the same factor at both ends had to lie between +1.7 and +2.3 %. We shortened the fixed
part of the ladder instead, from 16 to 15 r_s (the 8 r_s piece of each half becomes 7.5 r_s, L 60.29
um). It lowers R by one r_s at every code, which is 5.9 % at code 14 but only 3.3 % at code 1, so it
lifts the hot end more than the cold end. scripts/draw_gm.tcl takes one unit less than trim_fixed in
scripts/schematic_common.tcl, and the bias keeps its 16 fixed units, so I_t at a given code,
the op point and hence the loop gain at that code are unchanged. A larger amplifier gain was tried too
(pp_cmfb RD at L 146.18 um, 1.25 times the resistance): 32.38 dB, but the phase margin of node 1 with
section 1 extracted fell to 44.6 deg, below the 45 deg row, so it was not taken.

After the fix, section 1 extracted (make core, DRC and LVS clean), the other cells schematic:

| Bench | Corner | Code | fc | Figure |
|---|---|---|---|---|
| cmfb_loop | ss, 85 C, 1.71 V, high passives | 14 | 1.978 MHz | 30.67 dB, 55.9 deg (node 1: 30.95 dB) |
| cmfb_loop | ss, -40 C, 1.71 V, low passives | 1 | 2.022 MHz | 39.20 dB, 56.1 deg |
| cmfb_loop | tt, -40 C | 8 | 1.998 MHz | 40.03 dB, 63.2 deg |
| cmfb_loop | ff, -40 C, 1.89 V, low passives | 1 | 2.014 MHz | 40.61 dB, 65.6 deg |
| cmfb_loop | ff, 85 C, 1.71 V, low passives | 3 | 2.029 MHz | 36.81 dB, 58.6 deg |
| noise | ss, 85 C | 14 | 1.978 MHz | 171.6 uVrms, gain_plus -1.32 dB |
| im3 | ss, 85 C | 14 | 1.978 MHz | -45.3 dBc, headroom 131.5 mV |
| im3 | ss, -40 C | 13 | 2.000 MHz | -36.1 dBc, headroom 214.9 mV |
| im3 | ss, -40 C, 1.71 V, low passives | 1 | 2.022 MHz | -32.2 dBc, headroom 208.3 mV |
| im3 | ff, -40 C | 1 | 2.014 MHz | -33.0 dBc, headroom 196.3 mV |
| im3 | ff, 85 C | 2 | 1.977 MHz | -45.4 dBc, headroom 122.3 mV |

The crossing rows are from signoff/crossings.toml and the others from signoff/phonepolyphase.toml, one
bench at one corner a run. Every row they judge is met, including both spare-code rows (codes 14 and
1), but two have little margin. The loop gain at ss, 85 C is 0.67 dB above its 30 dB row. IM3 at ss,
-40 C, low passives is 0.22 dB inside the -32 dBc row, against -32.83 dBc with split tails
(runs/crossings.log) and -38.3 dBc at ss, -40 C before this change. The likely cause is that the
chosen code now has one r_s less of degeneration at the same I_t. The tail unit itself is unchanged,
so the loop's 2.7 dB loss to the tails is still there. Larger Vds on the tail (a lower pair Vgs) or a
node that does not carry the damping cells' common-mode current would recover it, and neither has
been tried. ctl reads 0.751 V at ss, 85 C, code 14.

### Area

A unit's tail gate area falls from 16 to 8 um2, the switch gate area rises from 4.8 to 19.2 um2 and the
resistor body grows by 9.7 um. The present layout generator draws the gm unit (24 devices) in 87.0 um
x 66.5 um against 64.4 um x 73.8 um, and section 1 in 2888.4 um x 443.2 um. LVS of section 1 passes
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
switches. The layout script reads a mult of 2 units. The made-up extraction of the headroom probe
tests (tests/cases/headroom) has common tails of two and four devices on each unit's tail net and a
bit-0 switch there that must not be probed, and section 2 is probed at M1, M2 and M3. test_headroom.tcl
and test_headroom_margin.tcl pass.

### Not run yet

The CI run of commit 25e8734 ran the filter, offset, lowpass, im3, noise, cmfb_loop, bias_startup,
testpin and model benches at their corners, with the mismatch samples of the locked rows, on the
ladder of 15 fixed r_s (README, "Results"), and `make noise-breakdown` was run on it (169.4 uVrms,
schematic with the drawn wiring). Not run with 15 fixed r_s: `make crossings` (the crossings of the
filter, testmux and bias_startup benches), `make corners` with the full trim sweep (the largest fc
step), the tail share under mismatch, `make mc-long` and the cmfb_unit bench on a common-tail node. The
gm_unit and operating-point tables under "Headroom" are from the ladder of 16 fixed r_s.
