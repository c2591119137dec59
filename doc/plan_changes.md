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
