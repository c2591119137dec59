# Design notes

Each design failure met on the way, with its cause and its fix. Figures name the run that made them;
all of them come from the schematic.

## Netlisting

xschem writes a schematic's parameters (units=1) on its `.subckt` line only when it netlists the cell
as a child. Netlisted as the top cell, pp_gm came out without `units`, and ngspice would have refused
every `units=6` instance. `scripts/netlist.tcl` therefore places each leaf symbol once in a throw-away
parent sheet and cuts the leaf's own `.subckt` block out of the parent's netlist.

## Control loops in ngspice

The trim search sets the code with `alterparam`. Written as `alterparam trim_code = $value`, ngspice 45
refused it ("Wrong format") and silently kept the old code, so every pass simulated the same code.
Written without spaces (`alterparam trim_code=$value`) it takes the value.

## Kit devices and ngspice

- `mult` alone does not multiply a kit device here: it scales the mismatch only, and the device carried
  one unit of current. The CMFB sinks and the bias core (K = 4 acted as K = 1, 0.1 uA) both failed this way
  in hand-written decks. The xschem symbols write `mult` and `m` together, which is what the cells use.
- `alter ... ac phase` is ignored without a message; the source parameter is `acphase`. A sections run
  that relied on it read 6 dB of image rejection.
- `alter ... dc = $&vdd` inside an AC plot gave 0, so code 15 simulated as code 0. The trim pins are now
  driven by parameter expressions and the code is set with `alterparam`.
- ngspice `.param` expressions have no `mod()`; the trim bits use `floor()` arithmetic.
- Under signoff, `max()` in a deck is a two-argument function, so the largest value of a vector is taken
  with `vecmax()`.
- A vector made with `let` after an analysis lives in that analysis' plot and is gone for the next one.
  The CMFB loop bench lost its node-1 results this way ("no such variable"); they are now made at the start,
  in the constant plot.

## pp_gm

- The trim switches at W = 4 gave 221 ohm at ss, -40 C with low R, about 7 % of one segment. At W = 8 they
  give 106 ohm (gm_unit bench, schematic).
- The pair gives gm = 23 uS at 2.55 uA rather than the 26.8 uS of the plan, and body effect adds to the
  degeneration, so a unit is 5.25 uS instead of 6.7 uS at T near 1 (gm_unit at tt, schematic). T was kept
  near 1 for IM3, and the node capacitors were sized from the measured G (7.1 pF differential).
- The ladder moved from res_high_po at W = 1, which has no layout, to res_high_po_0p69. Lengths follow
  R = 525.7 ohm + 470.98 ohm/um L, fitted from two lengths at tt, 27 C, so every piece keeps its resistance
  (fixed halves 67.68 um, segments 6.53, 14.17, 29.46 and 60.03 um). The gm_unit bench at tt reads
  Rs = 42.897 kOhm against 42.899 before, G = 5.247 uS at code 9, 4.379 at code 0 and 6.048 at code 15,
  all within 0.01 % of the W = 1 ladder (schematic, plain ngspice with the signoff header at tt).
- With the 0p69 ladder, the 17-unit cell of gm_unit read 0.63 uS a unit. ngspice passes a subcircuit's m
  on to a nested kit subcircuit only when that subcircuit is also placed with m somewhere in the deck, and
  res_high_po_0p69 is a wrapper around res_high_po. Once pp_bias moved to fixed-width resistors as well,
  no deck placed res_high_po with m, and the merged filter at tt found no trim code with -3 dB edges
  (int_filter run, schematic). Every configuration now includes spice/ngspice_m_fix.spice, one idle
  res_high_po with m and both ends on ground, and the same filter run reads 2.003 MHz at code 9. A plain
  deck with one 0p69 piece of L = 60 in a cell of 17 units reads 28.8 kOhm without that line and
  1.69 kOhm with it, and its phase at 10 MHz shows 17 times the parasitic capacitance of one piece, as it
  should (ngspice 45, tt). The block benches hold the same idle piece themselves.

## pp_cmfb

- PMOS diode loads in the amplifier put its diode node level with the pair sources at ss, -40 C (pfet Vsg
  1.12 to 1.33 V), so the pairs were in triode. The vcm-side current is now folded through a PMOS cascode
  with its gate at vss.
- The first control node, a 1.3 uA diode mirrored 17:1 into L = 2 sinks, put the second pole near 4 to
  5 MHz and left 28.9 degrees. One short, narrow sink device a unit and 0.6 I_t in a four-device diode give
  64 degrees (cmfb_unit at tt, schematic).
- L = 1 sinks nearly halved the node's common-mode resistance (38 dB). The sinks are now cascoded, with the
  cascode gate on its own 0.4 I_t long diode, because a vbn gate left the sinks at 0.12 V.
- A block fixture without a differential load drifted by 100 to 430 mV under mismatch and saturated the
  amplifier pairs. The fixture now has a 50 kOhm res_high_po across the outputs for the node's damping cell.

## pp_bias

- A start-up pull-up (W = 0.42, L = 8, gate at vss) was stronger than the detector, so the injector never
  turned off. The pull-up is now gated by the core's NMOS gate and the detector is stronger.
- vcm from vdd - I_t R or from a plain diode did not track from -40 C to 85 C at ss: one overshot and the
  other undershot the narrow window at ss, 85 C. A tail replica whose gate is on a divider from vcm, which
  multiplies a nearly constant Vgs, fixes it.
- One pair unit in the core gave sigma(I_t) of 9.7 %. Two units, with the resistor units doubled in
  parallel, give 5.5 % (16 samples, schematic).
- vbp slewed its 40 pF of load gates in 2.75 us at ss. A self-disabling pull-down booster brings start-up
  to 1.29 us (bias_startup at ss, 1 us ramp, schematic).

## Filter

- Noise misses its row: 261 uVrms at ss, 85 C against 150 in the first sign-off run, 241 uVrms after vcm
  was lowered (see Crossings), both schematic. The three attempts are in the Noise section below.
- At ss, -40 C with mismatch, the operating point converged only through ngspice's transient fallback
  (gmin and source stepping fail) in 11 of the 51 analyses of three offset runs, and in 8 of 16 codes of
  one sample in an op-only deck. With vbn, vbp and vcm forced by sources the fallback still came, so the
  bias is not the cause. From all-zero guesses Newton does not find the four CMFB loops and their nodes,
  which hold every node's common mode through a high-gain loop each. Nodesets on the bias nodes alone
  (3 fallbacks in 8 codes) or on the CMFB lines alone (5 in 8) were not enough; nodesets on the bias
  nodes, the eight node voltages and the four CMFB lines together gave none. They stand in
  benches/lib/filter_fixture.sp, with the reason beside them. With the present pp_bias the offset bench
  ran 16 samples at ss and 16 at tt, the filter bench 16 samples at tt, and `make mc-long` 4 samples of
  both benches at tt and ss, without one "Transient op started" in any run log (op_ss_final,
  op_tt_final, idd_tt2 and mc_long runs, schematic).

## Benches

- The start-up bench measured only how long the load currents took to come within 2 % of their final
  values. A copy of pp_bias with the injector gate on vss stays in the zero-current state at tt (vbn
  0.053 V, 2.2 pA a tail), settles at once and read 0.051 us, a pass. The bench now takes the started
  state at its corner from an operating point with nodesets on the bias (the supplies have a dc value
  beside their ramp), and the end of the transient must lie within the 2 % band of both load currents
  and within 10 mV of vbn and vbp, which a 2 % current error moves by 2 mV at most. Otherwise the bias
  had not started within the run, and the run's length after the 95 % point stands as the start-up
  time, so the row fails. Known-answer tests startup-5 to startup-8 (tests/cases/startup_dead.sp).
- The lowpass bench drove I and Q together with a complex tone. A complex filter passes that equally
  with the cross-coupling on or off, so a stuck xcouple_off read the same gain match. The bench now
  drives I alone and Q alone. With the mode taken the leakage between the channels is -180.8 dB at tt;
  with the alterparam of xcouple_off removed it is -7.4 dB and the lowpass gains fall to -24.8 dB, and
  the post fails the run above -40 dB (lp1 and lps runs, schematic).
- The offset bench drove its inputs at dc 0 against vcm, which a stuck inputs_short reads the same. It
  now repeats the transient with 50 mV differential on the pins: with the inputs shorted 2e-10 % of the
  step reaches the outputs at tt, without the alterparam of inputs_short 8.1 % (I) and 3.4 % (Q), because
  the bandpass has little gain at DC. The post fails the run above 0.5 % (of1 and ofs runs, schematic).

## Crossings

`make crossings` runs the filter, im3, cmfb_loop, testmux and bias_startup benches once at the crossings
of the ranges (signoff/crossings.toml), outside CI, and keeps the log in runs/crossings.log. The same
configuration holds the CMFB loop gain and phase margin at ss, 85 C, 1.71 V with high passives as rows,
which `signoff run signoff/crossings.toml` judges with one cmfb_loop run.

- At ss, 85 C with high passives the trim needs code 15, the bias current is 1.6 times typical, and vcm
  was 1.371 V. The loads were left with about 15 mV, the CMFB loop gain fell to 24.5 dB against the
  30 dB limit and the passband gain to -3.77 dB (crossing run, schematic). The vcm divider of pp_bias was
  15:22 units. At 14:22 the loop gain read 27.9 dB with 85 mV of pair and tail headroom; at 13:22 it reads
  30.3 dB with 58 mV of headroom, the passband gain -1.91 dB and IM3 -47.4 dBc (crossing runs, schematic).
  13:22 is kept. The pairs and tails keep less than the plan's 0.1 V there, and the loop gain has almost
  no margin at that crossing.
- At ss, -40 C with low passives, ff at -40 C and ss, 85 C with high passives the trim sits at an end of
  its range (codes 0, 0 and 15) and still lands within 3 % of 2.00 MHz, but there is no code to spare for
  mismatch at those crossings.

### Trim range at the crossings

A fit of 1/fc, linear in code, to the 16 codes of each crossing in runs/crossings.log gives
fc = A / (R(code) + Rp) with R = 33 - code units and Rp of 1.4 to 2.5 units (switches and the cells' own
parasitics). The code that would give 2.00 MHz is -0.81 at ss, -40 C with low passives, -0.59 at ff,
-40 C, 2.13 at ff, 85 C, 1.71 V, 7.80 at tt, -40 C and 15.27 at ss, 85 C with high passives. The ladder
must therefore span 33.81 / 17.73 = 1.91 in R + Rp. With F fixed units and R linear in code, one code to
spare at each end needs (F + 14) / (F + 1) of at least 1.91, so F of 13 or less, and the top step is
then 7.1 % in fc. Taking a code to spare as the nearest code not being 0 or 15 still needs F of 14 or
less and a top step of 6.6 %. F of 16 or more keeps the step under 6 % but leaves the cold crossings
below code 0. A series-segment ladder with R linear in code cannot give both, so the trim range stays
open in signoff/pending. Mismatch moves fc by 0.5 % sigma at tt (16 samples, idd_tt2 run), about a tenth
of a code. A ladder whose steps are equal in fc (segments weighted towards the short end) or a fifth bit
would close it; both change pp_gm. The figures above come from the crossing runs before the change of
pp_bias below. The crossing runs on the present pp_bias (runs/crossings.log) still choose codes 0, 8, 0,
2 and 15; their fit needs a span of 1.88, one spare code then costs a top step of 7.2 %, and the nearest
code off the ends 6.2 % with F = 15, so the conclusion stands. IM3 there reads -34.5 dBc at ss, -40 C
with low passives and -34.2 dBc at ff, -40 C (0.5 to 1 dB worse than before), and start-up takes
2.09 us at most (ss, 85 C, high passives, 1 us ramp), all schematic.

## pp_bias on fixed-width resistors

- pp_bias is typed out by scripts/draw_bias.tcl, with the trim pattern (18 fixed units, segments of 1,
  2, 4 and 8) at its top. The resistors are the kit's res_high_po_0p69 (core) and _0p35 (vcm divider).
- With mult=2 m=2, the kit's fixed-width wrapper inside pp_bias carried the current of one device: the
  m of the wrapper instance is lost one level down, and the bias current fell to a third (0.9 uA a tail
  against 2.74 uA at tt, bias op deck, schematic). Each unit is now two strings of single devices.
- The 16 tt samples of the filter bench drew 651 to 753.8 uA from the core's mismatch (sigma(I_t)
  5.7 % in a bias op deck with the filter's loads). Pair devices of W 6, L 12 in place of W 1, L 2, and
  PMOS mirrors of W 16, L 8 in place of W 8, L 4, bring sigma(I_t) to 1.75 % (16 samples, bias op deck,
  schematic). The filter bench at tt then reads 709.5 uA nominal and 684.0 to 728.1 uA over 16 samples,
  mean 703.9 uA and sigma 12.6 uA, so mean + 3 sigma is 741.5 uA (idd_tt2 run, schematic). The larger
  gates slow start-up at ss with the 1 us ramp from 1.29 to 2.21 us (tt 1.92 us, ff 1.53 us,
  bias_startup runs, schematic); a twice wider injector did not change it, because vbp sets the time.
- The core unit is 1.86 um of res_high_po_0p69, fitted so that code 9 at tt gives 2.72 uA a tail as
  before (2.74 uA). The heads are a larger share of each unit than at W = 1, which is why the spread over
  corners moved.

## Noise

The noise row is taken at ss, 85 C, where the trim sits at code 15. `make noise-breakdown` splits the
output noise power of I into device groups and sections; its total equals the noise bench's output
noise. Every figure below is from the schematic at ss, 85 C, code 15.

| Group (% of output noise power) | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|
| CMFB sinks | 29.7 | 14.5 | 4.8 |
| loads | 26.2 | 32.2 | 35.9 |
| pairs | 19.4 | 21.0 | 23.4 |
| tails | 15.6 | 20.4 | 22.8 |
| degeneration | 6.5 | 8.5 | 9.4 |
| switches | 2.4 | 3.2 | 3.5 |
| section 1 / section 2 | 36.7 / 63.2 | 38.5 / 61.3 | 38.5 / 61.3 |
| output noise | 137.2 uVrms | 125.0 uVrms | 118.4 uVrms |
| passband gain | -1.86 dB | -1.34 dB | -1.34 dB |
| input-referred (noise_uvrms) | 240.4 uVrms | 206.1 uVrms | 195.3 uVrms |

Attempt 1 is the first cut with the 0p69 ladder (runs nb0 and noise1, 240.4 uVrms, against 241.4 with
the W = 1 ladder). Two findings of its breakdown set the course. Flicker noise is not small at 2 MHz:
it is 38 % of the sinks' noise power and 44 % of the pairs' (W 1, L 2), and the sinks (W 0.42, L 1)
run at gm/I = 13 /V, so they make more noise than the loads for an eighth of the current. The passband
gain at code 15 is low because the nodes' output conductance rises with the current: at ss, 85 C a
17-unit pair has gds = 3.3 uS beside 3.9 uS for its loads, and 29 such units on a node add about a
third to the damping G.

Attempt 2 is sizing alone:
- The loads carry 1.07 I_t instead of 1.15 I_t (sinkw 2.10 in the bias generator), so the sinks carry
  0.07 I_t a unit. The fold source M9 of pp_cmfb is W 0.68, which leaves 0.28 I_t for the diode
  (W 0.8 gave 1.40 I_t instead of 1.28, because narrow pfets carry more than their width says, and the
  common mode sat 17 mV low). Sinks and diode are L 0.5, which keeps the control pole at the lower
  diode current. The supply current at tt falls from 714 to 661 uA.
- The pairs are W 1.25, L 2.5, the bias core's W/L at 1.6 times its area: less flicker noise and a
  lower gds. W 2, L 4 gave 193 uVrms, but the passband gain at ss, -40 C rose to +0.88 dB and IM3 at
  ff, -40 C to -31.5 dBc, above the specification's -32 (ff, 1.89 V, low passives, the crossing
  ff_cold). W 1.5, L 3 gave 201 uVrms. W 1.25, L 2.5 keeps -33.4 dBc there (-34.7 before).

Runs of attempt 2 (schematic, a2b): noise_uvrms 206.1 at ss, 85 C; filter at tt irr 35.9 dB, gain
-0.22 dB, fc 2.009 MHz, 661 uA; filter at ss gain -0.17 dB, at ff -0.29 dB; im3 -38.8 dBc at ss,
-40 C, -43.4 at ff, -33.4 at ff, -40 C; headroom 63.7 mV at ss, 85 C and 172.6 mV at ss, -40 C;
cmfb_loop at least 40.2 dB and 57.8 degrees at tt, ss and ff, 31.6 dB and 53.3 degrees at the
crossing ss_hot_high (30.3 dB before). The common mode sits 4 to 11 mV below vcm.

Attempt 3 changes the CMFB (reviewed, doc/plan_changes.md): one res_high_po_0p69 of 222 kOhm / units
under each side's sinks and 55.5 kOhm under the control diode, and 11 grounded MIM units a side with
floating halves of 9 units. The sinks fall to 4.8 % of the output noise power. The noise bench reads
195.3 uVrms at ss, 85 C (noise_a3, schematic), the same as the breakdown (a3). The other rows on the
built cells (a3 runs, schematic): filter at tt irr 36.0 dB, gain -0.22 dB, fc 2.006 MHz, 661 uA; gain
-0.16 dB at ss and -0.29 dB at ff; im3 -38.7 dBc at ss, -40 C, -43.4 dBc at ff, -33.4 dBc at ff,
-40 C; headroom 64.0 mV at ss, 85 C and 171.8 mV at ss, -40 C; cmfb_loop at least 31.6 dB and 59.6
degrees over tt, ss and ff at -40 C and 85 C and at the crossing ss_hot_high. With 16 mismatch samples at tt the
image rejection is 35.2 dB or more (a3_filter_tt_mc), the offset 5.3 mV or less (a3_offset_tt) and the
I/Q gain match 0.068 dB or less (a3_lowpass_tt). The supply current is 661 uA nominal with a sigma of
28 uA over those samples, which puts mean + 3 sigma near 745 uA against the 750 uA limit. bias_startup
at ss reads 1.28 us (a3_startup_ss). gm_unit at tt gives G = 5.27 uS,
T = 1.00 and an output conductance of 0.046 uS a unit (0.055 before) at code 9.

Tried and dropped while sizing:
- Loads W 12, L 6 (same W/L as the bias copy M8, W 8, L 4) gave 185 uVrms, but the loads then carried
  less than the tails and the sinks switched off (0.007 % of the noise), so the CMFB had lost the node.
  A longer load needs its bias copy changed with it, which the bias generator has no parameter for.
- Loads W 6 with the bias copy's current raised (sinkw 3.01) lowered the output noise by 7 %, but the
  loads came near triode at ss, 85 C and the gain fell 1.35 dB, so the input-referred noise rose to
  262 uVrms.
- Tails W 4, L 8 put fc out of the trim range at ss, 85 C.
- vcm one divider unit lower (ra 12) gave 192.3 uVrms, but the headroom at ss, 85 C fell from 64 to
  38 mV, and trim switches of W 16 gave 194.8 uVrms. Neither was kept.

The row stays in signoff/pending. With F = (195.3 / 77)^2 = 6.4, meeting 150 uVrms needs F of 3.8 or
C and G about 1.7 times larger. The remaining noise is in the loads, pairs, tails and ladder, whose
gm/I is fixed by the 1.71 V headroom at ss, 85 C, and 1.7 times the cell current (about 950 uA for
the cells at tt) is beyond the specification's 750 uA.
### Attempt 4: one common tail

With one tail under each source, each tail's noise current reached the output through T/(1+T),
about 0.5, and the tails carried 22.8 % of the output noise power at ss, 85 C, as much as the pairs.
Attempt 4 puts one NMOS tail at the midpoint of a symmetric ladder, with two half-ladders that each
carry half the DC current and their own trim switches, so tail noise and tail mismatch stay common
mode (doc/plan_changes.md, "One common tail in pp_gm"). The change was reviewed before it was built
(doc/design_review.rst, R5.1 to R5.6).

`make noise-breakdown` at ss, 85 C before (attempt 3, split tails, schematic without wiring, code 15)
and after (common tail, schematic with the drawn wiring of section 1, code 14):

| Group (% of output noise power) | Attempt 3 | Attempt 4 |
|---|---|---|
| loads | 35.9 | 45.39 |
| pairs | 23.4 | 30.52 |
| tails | 22.8 | 0.00 |
| degeneration | 9.4 | 12.16 |
| CMFB sinks | 4.8 | 7.30 |
| switches | 3.5 | 4.38 |
| output noise | 118.4 uVrms | 105.03 uVrms |
| input-referred | 195.3 uVrms | 169.39 uVrms |

The noise bench reads 171.6 uVrms at ss, 85 C, code 14, with section 1 extracted (`signoff sim
signoff/phonepolyphase.toml noise --corner ss --at temp=85`), against 195.9 with split tails. The
row stays out of reach: the noise left falls as 1/gm at a fixed gm/I, so 150 uVrms needs
(171.6/150)^2 = 1.31 times the cells' current, near 840 uA at tt against 750 uA.

The first build failed two rows with section 1 extracted. The CMFB loop gain at ss, 85 C, high
passives read 27.63 dB against 30, and the trim needed code 15 there, which left no spare code. Two
causes stacked. The L 1 tail unit runs at Vds 0.24 V against 0.65 V on its diode and carries 0.94 of
the diode current, so the pairs lost 6 % of their current and fc at code 14 fell 1.8 % below the split
tails' (2.003 against 2.039 MHz, schematic). The extracted wiring took another 4.3 % (1.916 MHz), and the
trim moved to code 15, where I_t is 11 % higher, vcm 28 mV higher and the loads' output conductance 70 %
higher, which costs 2.9 dB of loop gain. The tails' own output conductance costs a further 2.7 dB
against ideal tails, because the damping cells draw common-mode current through them. Wider or longer
tails gained 0.4 to 0.6 dB, a CMFB amplifier of 1.25 times the gain gained 1.8 dB but took node 1's
phase margin to 44.6 deg, and restoring the pair current with a wider tail left the sinks almost
nothing to carry (CM error -18 mV). None was kept. The fix shortens the fixed part of the ladder from
16 to 15 r_s, which lowers R by 5.9 % at code 14 and 3.3 % at code 1 and so lifts the hot end of the
trim more than the cold end. ss, 85 C then trims to code 14 (fc 1.978 MHz) with 30.67 dB of loop gain,
and ss, -40 C, low passives to code 1. IM3 at that cold crossing reads -32.2 dBc, 0.22 dB inside the
row, against -32.83 with split tails, because the chosen code carries one r_s less degeneration.

## Layout of section 1

- The first GDS of the gm unit extracted its ladder as res_generic_po, and LVS failed. Magic had lost
  the RPM layer of the resistors in the GDS because its DRC ran before the write. The script now writes
  the GDS first and runs DRC after it (signoff extract on one unit, then on the section).
- Via4 drawn on the top plate of a MIM unit overlapped the generator's capm contact in the subcell, which
  Magic's DRC refuses. The via now sits on a metal4 stub just outside the plate (Magic DRC, make core).
- Magic returns 0 after an error in its script. The drawing script catches every error and leaves with
  exit 1, so make core fails on it.
- The first full section was 3.15 mm long and put 1.8 pF of extracted wiring on each node side,
  750 fF of it between the two sides (signoff extract, extracted), against the 104 fF estimate. The
  pole of node 1 fell 17 %. Multi-finger devices shortened the rows to 2.24 mm, the node straps moved to
  the bottom of the bank with 2 um of space, and the MIM top contact was narrowed because Magic counts
  metal4 over metal3 inside a MIM as wiring. The node sides now carry about 1.0 pF each, 250 fF of it
  between the sides, and the pole at tt is 1.846 MHz against 2.034 MHz on the schematic (section1
  bench). In the whole filter at tt this moved the trim from code 9 to 10 and the supply current to
  765.7 uA against the 750 uA limit (filter bench, extracted section 1, cells before the degenerated
  sinks). With the present cells the same step gives 708.3 uA against 660.7 uA (filter bench at tt,
  extracted against schematic section 1). About 0.6 pF less differential node capacitance would make
  up for the wiring; that sizing is outside the layout.
- With the extracted wiring, node 1 alone at code 9 reaches 1.529 MHz at ss, below the 1.53 MHz that
  code 15 needs to bring it to 2.00 MHz (section1 row of signoff/core.toml, extracted section 1). The
  vss line between the p and n bottom lines of the MIM array, wider top lines and a narrower top
  contact took the node sides from about 1.0 pF to 0.94 to 0.97 pF. Moving the node straps to the top
  of the bank, next to the cells, shortened their lanes and took the sides to 0.79 to 0.84 pF; the
  pole at ss is then 1.535 MHz (same row, extracted section 1).
- Magic crashed ("Box out of bounds") on the sink resistors of pp_cmfb, whose L is an expression of
  units: the netlist reader took it as 0. W and L are now read as expressions and evaluated with the
  cell's units.
- To make up for the wiring, section 1 now has floating halves of 8 units and 12 grounded units a side
  (section 2 keeps 9 and 11): 0.43 pF less differential capacitance, where the wiring added about
  0.5 pF. Node 1 alone at code 9 then reads 1.624 MHz at ss (limit 1.53), 1.991 MHz at tt and
  2.517 MHz at ff, and the whole filter at tt chooses code 9 again, with 656 uA (section1 row and filter
  bench, extracted section 1).
- The dummy MIM units of the ring had their plates shorted but tied to nothing. Each was a node with no
  DC path, the matrix was singular there, and every bench with the drawn section reached its operating
  point only through ngspice's transient fallback (section1 at tt, ss and ff, filter at tt, im3 at ss).
  The dummies' bottom plates now go to the vss line of their column, and the same runs show no
  fallback (section1 and filter at tt, extracted section 1).
- The headroom of the im3 bench read Vds and Vdsat of the pair and tail devices by their schematic
  names, which the extracted section 1 does not have, so every im3 run failed. `make core` now writes
  the probes of section 1 from the extracted netlist (`signoff extract`, the same netlist that signoff
  simulates), finding the devices by their unit's source nets, and takes Vds as a magnitude because
  Magic may write drain and source the other way round (known-answer tests headroom-1 to headroom-4).
  im3 at ss then reads 63.1 mV of headroom at 85 C and -37.4 dBc at -40 C (extracted section 1).
- With halves of 8 and 12 grounded units, the whole sign-off run read the CMFB phase margin at 46.5
  degrees at ss (limit 45), and the crossings row at ss, 85 C, 1.71 V with high passives failed at
  41.7 degrees, against 59.6 on the schematic (signoff run of both configurations, extracted section 1).
  Node 2, still schematic, kept 69 degrees. Deleting the extracted wiring of the CMFB amplifier's nets
  alone from the netlist gave 57.5 degrees, of its control node alone (cm_i_in, cm_i_out, deg_d, about
  105 fF) 47.7, and of the sinks' drain and source nodes alone 45.1, so the drawn amplifier adds poles
  all along the loop. Four more grounded units a side, added to the same netlist, gave 50.4 degrees.
  Section 1 now has floating halves of 6 units and 20 grounded units a side, the same differential
  capacitance with more of it to ground, which lowers the loop's unity-gain frequency: 60.0, 60.5 and
  61.9 degrees at ss, tt and ff and 57.1 degrees at the crossing (cmfb_loop, extracted section 1). A
  shorter CMFB cell would be the better cure and is left for a later layout.

## Crossings on the final cells

`make crossings` on the cells with section 1 drawn, and the ladder of 18 fixed units, missed one row:
IM3 at ss, -40 C, 1.71 V with low passives read -31.97 dBc against the specification's -32 (code 0),
where the same crossing read -32.88 dBc with section 1 as a schematic. The constant-gm bias scales the
Gx cells' overdrive with gm over mobility, so cold, low passives is the IM3 corner, and with the trim
at code 0 the filter ran 1 % below 2.00 MHz, with the least current.

The ladder of 16 fixed units (attempt 1 of "Trim range: attempts" below) mends it. The search now
picks code 1 there, 2.028 MHz, and IM3 reads -32.83 dBc (runs/crossings.log, section 1 extracted).
The codes at the five crossings are 1, 8, 1, 2 and 14, so every crossing keeps a code to spare, with
a largest fc step of 5.76 %. Image rejection is 34.98 dB or more, the CMFB loop gain 31.9 dB and its
phase margin 57.3 degrees or more, the headroom 64 mV. The IM3 row and the two spare codes are now
rows of signoff/crossings.toml, which CI runs. The attempts on the IM3 miss with the old ladder are
kept under "IM3 at the cold crossing: attempts".

## Real-number model

- The tone testbench read I and Q amplitudes 0.1 % apart for a complex tone that the model passed as
  a perfect circle. SystemVerilog rounds a real to the nearest integer in a cast, so the `+ 0.5` we
  had added made every window one step longer than its whole periods. Fixed with $rtoi. Found with
  the ideal parameters in Icarus.
- The model did not move at all in Icarus 13: `$isunknown` on a concatenation of the known controls
  returned 1. The unknown-control test is now a reduction XOR compared with 1'bx.
- Verilator's $sscanf returns -1, not the count of conversions, when a line has fewer words than the
  format, so every parameter line looked blank and the file seemed empty. The model now splits its
  parameter lines into words itself, which both simulators treat alike.
- The model reads 0.2 to 0.5 % below the transistor filter at every corner (make model). The node
  bench puts the CMFB sinks and switches into the node conductance at about 0.3 % of node 1's, which
  the model leaves out; the rest is not traced. It is far inside the 3 % of the specification, so the
  model is left as the design's equations.

## Test sequencer

- The first reset test asserted reset at 25 ns, after the first clock edge, and read no unknown output
  on a copy of pp_sequencer whose strobe register was left out of the reset. At that edge rst_n was
  still X, and Icarus took the else branches of the unknown conditions and loaded strobe with 0. The
  test now asserts reset at 2 ns, before any clock edge, and the same copy reads 9 unknown outputs
  (benches/sequencer/reset_tb.sv in Icarus). The committed RTL reads 0.
- The first reading of the flow's slack report appended a corner's setup and hold values under the
  corner itself instead of under the check, so only the last group of each corner counted. The tests
  slack-1 and worst-2 of tests/test_flow_report.tcl failed on it, and the reading now keeps a list a
  corner and a check.

## Test mode and datasheet benches

- A deck that runs an analysis, then `reset`, then another analysis with a d_cosim instance hangs
  ngspice (a small deck around pp_sequencer with op, reset and op again never returned). The testmode
  bench therefore runs no trim search and holds trim code 9, the code that the filter bench chooses at
  tt with section 1 extracted. A run at another corner needs that corner's code in the deck.
- Tcl's `string is double` accepts nan and inf, so a wrdata table with a NaN read as numbers.
  measure::read_table now refuses both (test testmode-15).
- One testmode run, 24.3 us of transient with the 50 MHz clock and section 1 extracted, takes about
  11 minutes on one thread, against about 6 minutes that a row of the sign-off may take. hold_cycles
  cannot go much below 200, because the 24 dB step into the lowpass mode needs about 8.6 time
  constants of 0.45 us to come within 0.03 dB. The bench therefore has its own configuration,
  testmode/testmode.toml, outside signoff/.

## Trim range: attempts

The trim search on main picks code 0 at ss, -40 C, 1.71 V with low passives (ss_cold_low), code 1 at
ff, -40 C (ff_cold) and code 15 at ss, 85 C, 1.71 V with high passives (ss_hot_high). We count a
crossing as having a spare code when the search picks a code from 1 to 14, and the largest fc step of
the 16-code sweep must be 6 % or less. Every attempt below was netlisted, section 1 was redrawn and
extracted with `make core`, and the filter bench ran with --samples 0 at those three crossings
(signoff/crossings.toml) and at tt. Figures are from section 1 extracted and the other blocks as
schematics, and the lines that the bench printed are kept in runs/trim_attempts.log.

We planned the attempts with a fit of 1/fc = b (R + Rp) at each crossing, with R the bias resistor in
units of the main bias unit. It fits the 16 codes of runs/crossings.log within 0.35 %. The exact code
c* below is interpolated between the two codes around 2.00 MHz, so it shows how much of the spare code
is left.

| Attempt | Crossing | trim_code | c* | fc_mhz | fc_step_max_pct | idd_ua | irr_db |
|---|---|---|---|---|---|---|---|
| main | ss_cold_low | 0 | 0.36 | 1.9805 | 4.87 | 404 | 36.46 |
| main | ff_cold | 1 | 0.52 | 2.0270 | 5.11 | 417 | 36.02 |
| main | ss_hot_high | 15 | 15.3 (fit) | 1.9752 | 4.74 | 1033 | 34.85 |
| 1 | ss_cold_low | 1 | 0.52 | 2.0282 | 5.43 | 420 | 36.16 |
| 1 | ff_cold | 1 | 0.66 | 2.0199 | 5.76 | 416 | 36.03 |
| 1 | ss_hot_high | 14 | 14.39 | 1.9601 | 5.29 | 1018 | 34.98 |
| 1 | tt | 9 | | 2.0166 | 5.57 | 677 | 35.73 |
| 2 | ss_cold_low | 1 | 0.94 | 2.0032 | 6.14 | 411 | 36.28 |
| 2 | ff_cold | 1 | 1.08 | 1.9948 | 6.13 | 407 | 36.13 |
| 2 | ss_hot_high | 14 | 14.04 | 1.9960 | 5.99 | 1054 | 34.67 |
| 2 | tt | 9 | | 2.0286 | 6.11 | 683 | 35.68 |
| 3 | ss_cold_low | 1 | 0.81 | 2.0107 | 5.69 | 415 | 36.23 |
| 3 | ff_cold | 1 | 1.28 | 1.9816 | 5.86 | 396 | 36.22 |
| 3 | ss_hot_high | 14 | 14.00 | 2.0004 | 5.56 | 1086 | 34.44 |
| 3 | tt | 9 | | 2.0238 | 5.78 | 681 | 35.70 |

Attempt 1 keeps the ladder and shortens its fixed part from 18 to 16 units. Every unit grows by 1.071
to recentre, which is r_s from 3.6 to 3.856 k in pp_gm and the bias unit from L = 1.86 to 2.07 um.
gm and Rs move by the same factor, so T stays where it was. The fit predicted codes 1, 1 and 14 with
a largest step of 5.76 %, and the runs (a1_cross, a1_tt) give exactly that, so it meets the target.
The target sits at c* of 0.52 and 0.66 on the cold side and 14.39 on the hot side. A sample is still
trimmed to within half a step while its c* stays between -0.5 and 15.5, which leaves about one code
(5 % of fc) for mismatch on each side. F = 15 would put c* near 1 and 14 but give a 6.1 % step, by the
same fit.

Attempt 2 starts again from main and keeps the series ladder, but moves the segment weights off 1, 2,
4 and 8. With binary segments every odd code shorts the same LSB, so the fc steps near code 0 are
smaller than they need to be, while the top step sets the limit. Segments of 1, 2.05, 4.25 and 8.7 units
with 16 fixed units and every unit scaled by 1.050 let the lower codes reach further for the same top
step. r_s is 3.776 k in pp_gm. In pp_bias a segment off the unit grid is made of the nearest number of
devices, each lengthened to the segment's share (8.7 units as 9 devices of L = 1.91 um, for example),
and the head and per-length values of res_high_po_0p69 moved to scripts/schematic_common.tcl so that
both generators use them. The runs (a2_cross, a2_tt) give codes 1, 1 and 14 with the target at c* of
0.94, 1.08 and 14.04, but steps of 6.14 % at ss_cold_low and 6.13 % at ff_cold, so it misses. The fit
had predicted 5.87 %. A fit of 1/fc to the four bits separately shows why. The effective weights are
1, 2.12, 4.46 and 9.19 at ss_cold_low (1, 2.06, 4.19 and 8.43 on main). A closed switch leaves about
0.06 units in place of its segment, which explains all three ratios, so the LSB is effectively 6 %
short against the MSB. The largest steps are therefore at codes 7 to 8 and 11 to 12, not at the top.

Attempt 3 is built on attempt 2 and changes two things. The first is the untrimmed spread. The bias
resistor moves to res_high_po_0p35 near the kit's minimum length (a unit is two devices of L = 0.52 um
in parallel), so about half of every device is in its heads. In the kit's model the heads have no
temperature coefficient and a process spread of 12.5 % against 14.8 % for the body, so the bias
resistor, and gm with it, moves less between the cold, low and the hot, high crossings. The cells'
ladders stay on long 0p69 pieces, so by the kit's model T rises by about 2 % from cold to hot. The second change sets the
weights to 1, 2.05, 4.15 and 8.5 with every unit scaled by 1.057 (r_s 3.806 k), from a fit that
includes the switch resistance found in attempt 2. The runs (a3_cross, a3_tt) give codes 1, 1 and 14
with a largest step of 5.86 % (ff_cold, codes 13 to 14), so it meets the target. The target sits at
c* of 0.81, 1.28 and 14.00. Against the fit without the 0p35 resistor the span between ss_cold_low and
ss_hot_high shrank by 0.14 code (about 0.8 % of fc), less than the 1.2 % we had estimated from the
kit's model, and the whole range came out 0.7 % low in fc. There are costs. Each 0p35 device is
0.18 um2, so from the kit's mismatch coefficients the bias resistor's sigma at code 9 is about 0.9 %
against 0.4 % on main (an estimate, no mismatch run was made). The supply current at ss_hot_high rose to
1086 uA (1033 uA on main) and the passband gain there fell to -1.71 dB (-1.39 dB on main). At the
other two crossings the search picks code 8 at tt, -40 C and code 3 at ff, 85 C, 1.71 V with steps of
5.83 and 5.64 % (a3_cross2). IM3 (a3_im3) reads -32.66 dBc at ss_cold_low, now at code 1 and no
longer past the specification's -32 (-31.97 dBc on main at code 0), and -32.40 dBc at ff_cold
(-33.37 on main). Start-up (a3_startup, at the bench's default ramp) takes 1.80 us at ss_cold_low
and 2.04 us at ss_hot_high.

Attempts 1 and 3 leave a spare code at every crossing with the step under 6 %. We keep attempt 1,
which changes only sizes, keeps the bias resistor on the long 0p69 pieces and its matching, and gives
the better IM3 at the cold crossing (-32.83 dBc against -32.66). Neither leaves the
2.00 MHz target strictly inside codes 1 to 14, which would take c* of at least 1 at ss_cold_low. By the
fit that still needs a step of about 6.1 % with four series segments. Only the filter bench was run on
these attempts, and im3 and bias_startup on attempt 3 at two crossings. The other benches (noise,
offset, cmfb_loop) and the mismatch samples have not been rerun, and the operating point at ff_cold needed gmin and source stepping in
attempts 1 to 3.

## IM3 at the cold crossing: attempts

These attempts were made on the ladder of 18 fixed units, before the trim change that mended the
miss (see "Crossings on the final cells"), and none of them is in the design. "Present" below means
those cells. The crossing ss, -40 C, 1.71 V with low passives (ss_cold_low) read -31.97 dBc against
the specification's -32 dBc with section 1 extracted. The constant-gm bias fixes gm, and with it the current
that centres fc, so the pair overdrive Vov = 2 I / gm is smallest where the mobility is highest. Each
attempt raises Vov or the degeneration and pays for it in current, and the noise row at ss, 85 C is
the one that resists. Every figure below is from `signoff sim` with section 1 extracted after
`make core` on that attempt's cells and the other cells as schematics. Runs b are the present cells
rerun the same way, and the ff_cold figure of the present cells comes from runs/crossings.log.

| Figure (bench, corner) | Present (b) | Attempt 1 (a1) | Attempt 2 (a2) | Attempt 3 (a3d) |
|---|---|---|---|---|
| im3_dbc, crossings, ss_cold_low (code) | -31.97 (0) | -33.16 (0) | -34.73 (1) | -32.12 (1) |
| im3_dbc, crossings, ff_cold (code) | -33.4 (0) | -34.55 (0) | -35.02 (1) | -33.20 (1) |
| im3_dbc, ss at -40 C / 85 C | -37.39 / -48.39 | -38.85 / -50.41 | -39.19 / -46.56 | -37.55 / -46.06 |
| sat_margin_mv, ss at -40 C / 85 C | 171.9 / 63.4 | 150.1 / 37.0 | 169.4 / 58.7 | 179.2 / 66.1 |
| filter, tt: code, fc_mhz | 9, 1.982 | 9, 1.984 | 9, 1.972 | 9, 1.963 |
| filter, tt: irr_db, gain_db | 35.90, -0.26 | 35.87, -0.28 | 35.85, -0.35 | 36.49, +0.23 |
| filter, tt: idd_ua | 656.5 | 701.0 | 698.2 | 698.1 |
| filter, crossings, ss_hot_high: code, fc_mhz | 15, 1.975 | 15, 1.974 | 15, 1.967 | 15, 1.961 |
| filter, crossings, ss_hot_high: irr_db, gain_db | 34.85, -1.39 | 34.78, -1.48 | 34.36, -1.93 | 34.93, -1.40 |
| noise_uvrms, ss at 85 C | 195.9 | 200.7 | 204.2 | 195.2 |

Attempt 1 lowers the pair W/L and raises the tail mirror. The pair goes to W 1.2, L 2.6 (W/L 1.083
times smaller than the bias core at the same area), the tails to W 2.17 and the loads to W 8.67, so
the cells carry 1.083 I_t with the same gm and 8 % more overdrive. IM3 is met with 1.2 dB to spare,
but the noise rises to 200.7 uVrms and the supply current by 45 uA, so the attempt fails the noise
constraint. The headroom at ss, 85 C falls from 63 to 37 mV, probably because the vcm replica still
copies a tail at I_t and does not follow the larger pair Vgs.

Attempt 2 raises the degeneration at the same G. The ladder unit r_s goes from 3.6 to 3.73 kOhm and
the bias resistor unit from 1.86 to 1.75 um of res_high_po_0p69 (about 4 % less resistance), so gm
rises by about 4 %, T from 1.00 to about 1.08 and the current by about 8 % at every code. IM3 is met
with 2.7 dB to spare and the cold crossing now leaves code 0 free, but the noise rises to 204.2 uVrms.
The output noise (the input-referred figure times the gain) falls slightly. The extra current raises the output conductance on the nodes at
ss, 85 C, code 15, so the passband gain there falls by 0.54 dB, and the input-referred noise rises
with it.

Attempt 3 builds on attempt 2 and spends most of its IM3 margin on noise. The pairs go to W 1.75,
L 3.5 (the W/L of the bias core at 2.5 times its area), which lowers their flicker noise and output
conductance, so the gain at ss, 85 C returns to -1.40 dB and the noise to 195.2 uVrms. The higher gain
cold costs 2.6 dB of IM3 at ss_cold_low, where the row is now met by 0.12 dB. The passband gain
rises with it: +0.48 dB in the filter bench at ss (a3d_filter_ss) and +0.73 and +0.92 dB at ff_cold and ss_cold_low (a3d_filter_cold, +0.10 and
+0.32 dB in runs/crossings.log), against the specification's +1 dB. Eight mismatch samples at tt
(a3d_filter_tt_mc) read 689.9 to 741.0 uA, mean 710.0 uA and sigma 21.0 uA, so mean + 3 sigma is
about 773 uA. The same samples of the present cells (b_filter_tt_mc) read 639.7 to 662.5 uA with
a sigma of 7.8 uA, all at code 9. With attempt 3 the nominal fc at tt sits at 1.963 MHz, so mismatch
moves some samples to code 10 and about 35 uA more (sigma of the code 0.52). Other steps on top of
attempt 2 were dropped (noise at ss, 85 C and im3 at ss_cold_low, extracted section 1):

| Step on attempt 2 | noise_uvrms | im3_dbc at ss_cold_low |
|---|---|---|
| loads W 10, L 5, bias copies M8 and MQ the same size (run a3) | 201.6 | -34.53 |
| loads W 12, L 6, bias copies the same size (a3b) | 200.8 | not run |
| vcm divider 13:23 instead of 13:22 (a3c, headroom 44.5 mV at ss, 85 C) | 201.1 | not run |
| pairs W 1.75, L 3.5 and divider 13:23 (a3e) | 192.4 | -30.77 |

A lower vcm helps the loads at ss, 85 C but costs IM3 cold, so the divider stays at 13:22.

None of the three attempts meets the IM3 row together with every constraint. Attempts 1 and 2 miss
the noise. Attempt 3 meets IM3, noise, headroom, fc and image rejection, but the IM3 and the gain at
ss_cold_low are within 0.12 and 0.08 dB of their limits, and the supply current no longer leaves room
for mismatch, because the trim at tt now falls between codes 9 and 10. Every attempt costs about 42
to 45 uA at tt, which is most of the room below 750 uA.

## Bench repairs of the second review

- The IM3 bench's own stimulus had no known answer, so a tone amplitude of 35 mV read -49.4 dBc
  against -36.8 at ss and nothing failed. The tone sources now sit in benches/lib/tone_sources.sp, and
  im3-known-1 runs an ideal complex filter with a known cubic through them and post/im3.tcl.
- ngspice has no `pi` in a .param expression, so the ideal filter of the known-answer case typed its
  constants out. `--at` only reaches a deck through a {param}, and the control language cannot read a
  .param, so the known-answer deck reads its tone level back from a resistor's value.
- A 5 ns time step read IM3 0.03 dB low against the hand figure; the known-answer case runs at the
  bench's own step.
- A second tone swapped to -f read only 0.12 dB under the answer, which a tolerance would have hidden.
  post/im3.tcl now refuses tones of unequal level, and im3-known-3 plants the swap.
- Test edits made with `string map` went silently unapplied when the pattern had drifted. Every such
  edit in the tests must now match exactly once, or the test fails (trim-sar-9).
- In Tcl, `$corner(` reads as an array element. The names are written `${corner}`.
- A run deck of signoff replayed under plain ngspice used more than one thread, because signoff sets
  the thread count in the .spiceinit that it writes in its run folder (spice/.spiceinit), not in the
  deck. Replays run with that .spiceinit.
- The headroom measure printed an error for a probe missing from the run and went on, exit 0, with the
  least margin of the probes that were left (test margin-6 recorded it as a listed miss). It now counts
  the probes that it could not read and quits with status 1, and margin-6 and margin-7 expect that.
- After the trim search moved to successive approximation, the testpin deck still set `trim_print`,
  which the search no longer reads, and left `trim_sweep` undefined, which ngspice takes as false.
  trim-sar-10 now requires every deck that includes the search to define fc_target, trim_sweep and
  trim_strict.
- signoff/core.toml did not include spice/ngspice_m_fix.spice, which every other configuration does.
  Its schematic run of the section1 bench (`--schematic`) then read no pole at all (the -3 dB search
  found nothing), because the units of the fixed-width res_high_po simulated as one. With the include
  the same run reads 2.199 MHz and the extracted run 2.013 MHz (2.014 before).
- Section 1's schematic view carried no wiring. At tt, code 9 its pole read 2.199 MHz against 2.013
  extracted. `make wiring` now takes the loads from the extraction (README, "Layout").

## CI on the common-tail cells

- The whole CI run of commit 25e8734 failed the planted fault startup_injector_off. With the injector
  gate on vss the bias at ff, 1 us ramp, no longer sits still in its dead state (vbn 0.156 V, vbp
  1.824 V at the end of the run), so its load currents never held the 2 % band for 5 us and the bench
  quit with status 1. signoff takes a run that gives no value as an error, not as a row that went from
  pass to fail. A load current that never settles now reads the run's length from the 95 % point as
  its start-up time, like a bias that settles somewhere other than its started state, so the row
  fails on its figure (startup-3). On a clean clone of the mended commit the fault's run read 15.05
  to 20 us at every corner.
- The same run took 77.9 minutes on 8 cores against the aim of 30 (README, "Run time"). The
  common-tail cell doubled the trim switches, so section 1's extraction grew from 760 to 1172
  transistors, and a filter run at tt from 120 to 218 s on one core. Eight runs at once slow each by a
  further 1.7 times.
- The noise row ended in an error in every run of signoff/phonepolyphase.toml, because the locked row held
  its out_of_reach records as text while signoff reads each entry as the path of a record file. The pending
  row blamed the tool, but the lock was at fault. The lock now names doc/noise/attempt1.md to attempt4.md,
  one record an attempt with its change, run, figure and breakdown, and the pending row gives the row's own
  reason: unmet and out of reach at 171.6 uVrms.
- In the same run signoff noted that some runs of the filter, offset and lowpass benches reached their
  operating point only through ngspice's transient fallback. The nodesets (benches/lib/
  filter_nodesets.sp) were taken at ss, -40 C, code 7 on the split-tail cell, and the common tail moved
  the tail and ladder nodes. The cause has not been confirmed and no fix is in yet.

## Image rejection by AC

The filter bench now takes image rejection and passband gain from two small-signal AC runs at 2 MHz
at the code of the trim search (benches/lib/ac_runs.ctl). I is driven at 0 degrees and Q at -90 for
+2 MHz, then Q is moved to +90 for -2 MHz with `alter @vsig_q_p[acphase]` and its n twin, no reset
needed. Image rejection is the lower of the I and Q ratios of +2 over -2 MHz, and the gain is |out_i|
over the source voltage ahead of the 2 kOhm resistors in the +2 MHz run, as the tone method took them.
The supply current comes from a transient with the tones at zero (benches/lib/idd_run.ctl), the mean
from 1 to 2 us at a 20 ns step. The transient with 20 mV tones stays in its own bench, filter_tone,
which runs the AC pair at the same code and prints both figures and their difference. Its row holds the
difference to 0.1 dB at tt, ss and ff without mismatch.

The known answer of the AC method is the ideal complex filter of tests/cases/complex_ideal_core.sp,
whose node equations give 36.1398 dB at code 9. The AC runs read 36.1398 and the tone runs 36.1424 at
their 5 ns step (filter-1, tone-bench-1 in tests/test_measure.tcl).

### Two methods on the transistors

All figures below come from section 1 extracted and the other cells as schematics, no mismatch.

| Run (commit) | Corner | Code | irr_db | gain_db | idd_ua | ngspice |
|---|---|---|---|---|---|---|
| tones, 2 ns, settled 6 us, `signoff sim signoff/phonepolyphase.toml filter --corner tt --samples 0` (9d1d687) | tt | 9 | 35.7491 | -0.2169 | 657.455 | 240 s |
| AC, `signoff sim signoff/phonepolyphase.toml filter --corner tt,ss --samples 0 -j 2` (a267963) | tt | 9 | 35.7484 | -0.2165 | 657.453 | 79 s |
| the same run | ss | 13 | 36.198 | 0.0922 | 562.12 | 152 s |

The ngspice times are the spans of each run folder's files on a machine shared with other runs, so
they move by tens of percent from run to run. Most of what is left is operating points: every AC and
every transient solves its own, and each took 1193 Newton iterations of gmin stepping at tt. The alter
saves the reset, not the second operating point (the AC pair read 1193 and 2386 iterations in
`rusage totiter`).

filter_tone at its 5 ns step, settled 4 us (`signoff sim signoff/phonepolyphase.toml filter_tone --corner
tt,ss,ff --samples 0 -j 2`, commit a267963, section 1 extracted):

| Corner | Code | irr_tone_db | irr_ac_db | irr_method_diff_db | gain_tone_db | gain_ac_db | ngspice |
|---|---|---|---|---|---|---|---|
| tt | 9 | 35.7520 | 35.7484 | 0.0036 | -0.2166 | -0.2165 | 154 s |
| ss | 13 | 36.2022 | 36.1980 | 0.0042 | 0.0926 | 0.0922 | 177 s |
| ff | 2 | 35.7840 | 35.7812 | 0.0028 | -0.3735 | -0.3731 | 129 s |

No run of either bench fell back to a transient operating point.

### Step and settling of the transients

A replay of the tt run deck above (build/sim/base_tt, plain ngspice with its .spiceinit, code 9) ran
each tone transient from 0 to 8 us at three steps and read four periods from each settling time.

| Step | settled 2 us | 3 us | 4 us | 5 us | 6 us |
|---|---|---|---|---|---|
| 2 ns | 35.7322 | 35.7456 | 35.7495 | 35.7491 | 35.7491 |
| 5 ns | 35.7339 | 35.7481 | 35.7520 | 35.7516 | 35.7515 |
| 10 ns | 35.7396 | 35.7573 | 35.7606 | 35.7602 | 35.7602 |

Settling needs 4 us, and a 5 ns step reads 0.0024 dB high. Note that 5 ns settled 3 us lands within
0.001 dB of 2 ns settled 6 us only because the two errors cancel. filter_tone runs at 5 ns, settled
4 us (0.003 dB above the reference, against a row of 0.1 dB), in 1200 points a run in place of 4000.

The supply current with the tones at zero read 657.4532 uA over every window from 0.5 to 8 us, at
10 ns and at 20 ns steps, and the tone runs' mean was 657.455 uA. The settled operating point is flat
from the start, so 2 us at 20 ns is enough, and a short transient keeps the check against a false
operating point.

### KLU

The same replay with `.options klu`, both runs at once (AC pair, one tone transient at 5 ns, the idd
transient), read the AC magnitudes within 1e-10 and the tone amplitudes within 5e-6 relative
(0.00004 dB), and idd equal. It took 98 s against 173 s, but that is mostly the operating points: KLU
took 2392 iterations for each AC operating point against 1193, and the sparse solver's transient
operating point went on to source stepping. Per Newton iteration KLU was about twice as fast. KLU stays
out of these decks until the fixture sets it with its operating point.

### Failures met

- wrdata writes a complex vector as two columns under one name, which the table reader refuses. The
  AC runs write the real and imaginary parts as vectors of their own (out_i_re, out_i_im).
- The first baseline run failed its post: signoff copies the deck when the run starts but runs the
  post script from the tree when it ends, and the post had been changed in between. The baseline's
  figures were read with the post script of its own commit. Do not edit a post while its bench runs.
- In a control-language `foreach`, `wrdata cmp_$step.txt` substituted the variable `step.txt`, so
  every table of the loop went to one file. The replay unrolled the loop.

## Operating point of the filter benches

Every whole-filter bench now starts Newton from a nodeset on every node of the filter, and its
operating points converge by plain Newton, with no gmin or source stepping, at every corner, crossing,
trim code and test mode that we tried, with mismatch too. An operating point that would still need
ngspice's transient fallback now fails its run.

### Baseline

The logs of the last CI run were not kept, so these runs at commit 9d1d687 stand for them. The counts
are operating points, and how many of them started each rung of ngspice's ladder
(`tclsh scripts/op_count.tcl FOLDER`). Section 1 was extracted, the other cells schematic.

| Run at 9d1d687 | Points | Dynamic gmin | True gmin | Source | Transient | Wall time |
|---|---|---|---|---|---|---|
| offset, ss, 4 samples, `-j 3` (op_base_offset_ss) | 24 | 24 | 13 | 13 | 13 | 9 min 45 s |
| filter, tt, ss, ff, no mismatch, `-j 2` (op_base_filter) | 18 | 18 | 5 | 1 | 0 | 10 min 45 s |
| lowpass, tt, ss, ff, no mismatch, `-j 3` (op_base_lowpass) | 18 | 18 | 4 | 0 | 0 | 3 min 6 s |

Every point stepped gmin. In the offset runs at ss every source stepping failed and ended in the
transient fallback (2, 6, 2 and 3 of the 6 points of the four samples).

### Causes

- The old benches/lib/filter_nodesets.sp set 17 nodes to values of the split-tail cell. The other
  nodes (tails, ladder taps, CMFB folds and pbias, the test mux) started where the first Newton
  iterations left them, and from there Newton did not converge within its 100 iterations.
- Dynamic gmin stepping clears the node voltages before its first step, so nodesets only ever help the
  plain Newton rung. A start that is almost right is worth nothing once Newton fails.
- Nodesets from the converged point at tt, 1.8 V, 27 C, code 8 (369 nodes) converged directly at ff,
  85 C, but not at ss, -40 C, where vbp and the CMFB pbias lie 150 to 160 mV lower and the test mux
  follower nodes 290 mV. Raising itl1 to 500 did not help. The same nodesets taken at tt, 1.71 V,
  -40 C converged directly at ss, -40 C, and at codes 0 and 15. Supply and temperature move the nodes
  more than process does, and a deck knows the first two.
- With cross-coupling off the test switches flip their logic nodes and move the Gx inputs to vcm. A
  start taken in normal mode stepped gmin at ss, -40 C (lowpass bench), so the mode enters the fit.

### Nodesets

`make nodesets` runs benches/op/nodesets.sp with benches/op/nodesets.toml (typical process, 1.71 and
1.89 V at -40 and 85 C, and 1.8 V at 27 C) with section 1 extracted. Each run writes every node at
codes 0, 8 and 15 in normal mode and at code 8 with xcouple_off and with inputs_short. scripts/nodesets.tcl
fits each node by least squares as

    a + b (vdd - 1.8) + c t + d t^2 + e k + f k^2 + g xcouple_off_level + h inputs_short_level

with t the temperature less 27 C and k the trim code less 7.5, and writes
benches/lib/filter_nodesets.sp. Nodes held by a source and the inner nodes of the kit resistors get no
nodeset. The largest fit error is 72 mV, on the switch logic nodes; the analog nodes fit within
58 mV. Rerun `make nodesets` after any change to a cell or to the layout of section 1, because the
fits hold the operating point of the cells as they were run.

A .param expression cannot read the temperature. The file holds `.param nodeset_temp=27` and a control
line `alterparam nodeset_temp=$temp`, which takes effect at the next `reset`. Every bench that includes
the file resets before its first analysis (the trim search does), except testmode.sp, which cannot
reset and so starts from the 27 C fit. The same control block deselects the transient fallback
(`optran 1 1 1 0 10u 0`). An operating point that stepping cannot reach then ends with "Error: The
operating point could not be simulated successfully", which voids the run. The `optran` setting stays
across `reset`.

Changing the trim code with `alter` on the trim sources without `reset` was not pursued. ngspice
starts each operating point in its junction-initialisation mode, which ignores the last solution, so
only the nodesets carry a start from one analysis to the next.

Direct checks with plain ngspice on a copy of the offset deck (section 1 extracted, one `op` each):

| Process, vdd, temperature, passives | Code, mode, mismatch seed | Stepping | Time |
|---|---|---|---|
| ss, 1.71 V, -40 C, high | 8, normal, none | none | 11.0 s |
| ss, 1.71 V, -40 C, high | 13, normal, seed 3 | none | 9.1 s |
| ss, 1.71 V, -40 C, high | 13, xcouple_off, seed 2 | none | 8.8 s |
| ss, 1.71 V, -40 C, high | 13, inputs_short, seed 4 | none | 7.1 s |
| ff, 1.89 V, 85 C, low | 4, normal, none | none | 9.0 s |
| ff, 1.89 V, 85 C, low | 2, xcouple_off, seed 3 | none | 7.8 s |
| ss, 1.71 V, -40 C, low (ss_cold_low) | 0, normal, seed 5 | none | 9.7 s |
| ss, 1.71 V, 85 C, high (ss_hot_high) | 15, normal, seed 6 | none | 9.0 s |
| ff, 1.71 V, 85 C, low (ff_hot_low_supply) | 8, normal, seed 7 | none | 9.8 s |
| ff, 1.89 V, -40 C, low (ff_cold) | 3, normal, seed 8 | none | 11.6 s |

The same point took 15 to 42 s with gmin stepping before.

### Final runs

At commit 4b0e988, section 1 extracted, with the counts of `scripts/op_count.tcl`:

| Run | Points | Stepped | Transient | Wall time | Worst figure (baseline) |
|---|---|---|---|---|---|
| offset, tt, ss, ff, 4 samples, with lowpass, `-j 3` (op_final_ol) | 144 | 0 | 0 | 6 min 26 s for 24 runs | offset 5.115 mV at ff sample 3; ss 3.8186 mV (3.8185) |
| lowpass, same run | | | | | gain match 0.0968 dB at ss sample 2 |
| filter, tt, ss, ff, no mismatch, `-j 2` (op_final_filter) | 18 | 0 | 0 | 7 min 17 s | irr 35.749, 36.2, 35.782 dB (same); gain at tt -0.21687 dB (-0.21692) |

The noise bench at ss, 85 C (op_check_noise, commit 90cf266) reached its 6 points by plain Newton
on the sparse solver and read 171.61 uVrms at code 14, as before.

The im3 bench at ss, -40 C and 85 C and the testpin bench at ss (op_check_im3_testpin, commit 90cf266,
no mismatch) reached all 21 points by plain Newton: IM3 -36.101 dBc, headroom 131.46 mV at 85 C, test
pin gain shift 2.5e-6 dB. No baseline of these two was run.

The filter runs took the same trim codes (9, 13, 2) and read the same centre frequency, image
rejection and supply current as the baseline to the printed digits (657.45 against 657.46 uA at tt).
These runs hold the offset bench's old 5 ns step.

### KLU

The fixture sets `.options klu`. noise.sp and noise_breakdown.sp set `klu=0` after their include, and
the later option wins (checked in a two-line deck). A replay of the offset run at ss, sample 3 took
56.3 s with KLU and 60.6 s with the sparse solver, with offset_i_mv 1.79015 and offset_q_mv -3.81855
in both (replays of the op_final_ol deck, plain ngspice, two other runs beside it).

### Transient steps

The offset bench's two transients start at the exact operating point, inputs shorted, with the pin
step already in the DC sources, so they only hold it. Replays of its run at ss, sample 3 (op_final_ol
deck, KLU, plain ngspice, one or two other runs beside it):

| `tran` | offset_i_mv | offset_q_mv | short_through_pct | Time |
|---|---|---|---|---|
| 2.5 ns, 5 us, mean of 4 to 5 us | 1.79015 | -3.81855 | 4.4e-10 | 82.7 s |
| 5 ns, 5 us (before) | 1.79015 | -3.81855 | 9.9e-10 | 56.3 s |
| 10 ns, 5 us (kept) | 1.79015 | -3.81855 | 1.4e-10 | 36.2 s |
| 5 ns, 3 us, mean of 2 to 3 us | 1.79015 | -3.81855 | 8.1e-10 | 39.9 s |

Step and length leave the offset unchanged to six digits, and the share of the step that gets through
stays at numerical noise, far below the post's limit of 0.5 %. The bench now runs `tran 10n 5u 4u`.
We kept the 5 us length, so that a run whose start was not settled would still show it in the last
microsecond.

The offset bench with the 10 ns step at ss, 4 samples (op_final_offset_t10n, `-j 3`) took 2 min 47 s
against 9 min 45 s at 9d1d687, with 24 points by plain Newton and the same worst offset, 3.8186 mV at
sample 3.

The start-up bench ran at ss, -40 C, 1.71 V (pp_bias schematic, plain ngspice replays, no mismatch):

| `.tran` step | startup_us, 1 us ramp | Time | startup_us, 100 us ramp | Time |
|---|---|---|---|---|
| 1 ns | 3.96871 | 5.1 s | 1.54728 | 33.4 s |
| 2 ns (kept) | 3.95398 | 3.1 s | 1.54856 | 19.6 s |
| 4 ns | 3.93969 | 2.3 s | 1.55104 | 11.0 s |

The figure moves by 15 to 30 ns per halving of the step, under 1 % of the limit of 5 us, and the time
roughly doubles with each halving. We keep 2 ns. Note that ngspice caps its internal step at the
`.tran` step, so the bench's `maxstep=20n` never binds: 10, 20 and 40 ns gave the same figures to six
digits.

### CMFB loop benches, new cells and schematic views

- cmfb_loop.sp and datasheet/cmfb_loop.sp place pp_filter_core as xdut and break the I-channel CMFB
  lines open, so the filter's nodesets name nodes that they do not have. scripts/nodesets.tcl now
  writes benches/lib/core_nodesets.sp beside the filter's file, with the same fits under the core's
  names and both sides of each broken line at the closed line's value. cmfb_loop at tt, ss and ff and
  at ss_hot_high and ss_cold_low then reached its 46 points by plain Newton (commit bd17ed6).
- The crossing-margin change of the cells (see Crossing margins) moved every node, so `make
  nodesets` was rerun on the new cells (commit 0bf0f74). filter, offset and lowpass at ss and ff with
  2 samples reached their 90 points by plain Newton.
- The first CI run with the new nodesets (commit fee344d) passed, but every schematic run of a filter
  bench (breakdown/schematic.toml, make noise-breakdown, the datasheet's decks) stopped with
  ".nodeset syntax error". ngspice 45 warns about a nodeset on a node that does not exist and skips
  it, but only when the value is a plain number. A value from a {} expression comes back padded with
  spaces, and the parser then reads the number as the next node name. The extracted net names inside
  section 1 (the tails, ladder taps and source nodes of the units, the CMFB amplifiers' inner nodes)
  do not exist in its schematic view. The generator now keeps a node of section 1 only if the
  schematic view (spice/pp_section1.spice) names it too, which drops 108 of the 369 nodes, and the
  same nodes of section 2, which is schematic in both views, keep theirs. Without those 108 nodesets
  filter, offset and lowpass at tt, ss and ff with 2 samples (126 points) and cmfb_loop and im3 at
  ss_hot_high and ss_cold_low (28 points) still converged by plain Newton, and the schematic runs of
  noise and cmfb_loop at ss, 85 C and of section1 at tt run again (commit 4ea09f1).
- The section1 bench of signoff/core.toml places pp_section1 alone and has no nodesets. In the CI runs
  of fee344d and 4ea09f1 its 6 operating points still stepped gmin (6 dynamic, 2 of them true gmin), with no
  transient fallback.
- testmode.sp cannot reset, so it starts from the 27 C fit. `make testmode` on the cells of 4ea09f1
  reached its operating point by plain Newton (runs/testmode.log).

## Headroom of the loads and sinks

The headroom row read only the pairs and tails of the gm cells, while the PMOS loads sit at the nodes
with the least Vsg to spare. The im3 bench now prints a second figure, load_margin_mv, the least
|Vds| - |Vdsat| over the two-tone run of the PMOS loads of every pp_gm and of the CMFB sinks and
their cascodes (M14 to M17 of pp_cmfb) in both sections. `make core` writes the probes with the
others (scripts/headroom_ctl.tcl). In section 1 the loads are found in the extracted netlist as the
PMOS devices with the gate on vbp between vdd and an output net of a pp_gm instance, counted by net,
and the sinks and cascodes as the NMOS devices on the instance's sink_p and sink_n nets. Section 2 is
probed by its schematic names. ngspice reports a PMOS Vds and Vdsat in its own polarity (positive in
saturation, Vds negative when the extraction swaps drain and source), so both are taken as
magnitudes. A plain ngspice deck with one pfet_01v8 at tt showed both cases. Known-answer tests
headroom-5 to headroom-8 and margin-8 to margin-15 cover the search and the measure.

The runs below are at commit 2db7d29, whose cells are those of 9d1d687, with section 1 extracted and
the other blocks as schematics:

| Run | Corner | Code | sat_margin_mv | load_margin_mv | im3_dbc |
|---|---|---|---|---|---|
| `signoff sim signoff/phonepolyphase.toml im3 --corner ss --at temp=-40,85` | ss, -40 C | 13 | 214.76 | 243.06 | -36.10 |
| same run | ss, 85 C | 14 | 131.46 | 93.36 | -45.51 |
| `signoff sim signoff/crossings.toml im3 --corner ss_hot_high,ss_cold_low` | ss_hot_high | 14 | 131.46 | 93.36 | -45.51 |
| same run | ss_cold_low | 1 | 208.19 | 229.60 | -32.25 |

ss at 85 C and ss_hot_high are the same conditions (ss, 1.71 V, high passives) and read the same.
The loads and sinks hold 93 mV there under the two 70 mV tones, against 131 mV for the pairs and
tails, so the new figure is the tighter one hot. Cold they keep more than the pairs. The figure does
not say which device sets it; the 127 mV that the loads showed at code 13 on the schematic and the
90 mV estimate for code 14 with section 1 extracted agree with a load setting it. The project row
load_headroom holds it at 0 mV or more at ss, -40 C and 85 C, and load_headroom_crossings at
ss_hot_high and ss_cold_low. tt_cold, ff_cold and ff_hot_low_supply were not run on this figure.

## Crossing margins

Two crossing rows hold little margin: IM3 at ss_cold_low and the CMFB loop gain at ss_hot_high. We
aimed at 1 dB on each (-33 dBc, and 31 dB at both nodes). Before the attempt below, the runs on the
cells of commit 2db7d29 (section 1 extracted) read:

| Figure | Run | Value | Row |
|---|---|---|---|
| im3_dbc, code 1, fc 2.0215 MHz | `signoff sim signoff/crossings.toml im3 --corner ss_cold_low` | -32.25 dBc | at most -32 |
| loop_gain_db, node 1 / node 2 | `signoff sim signoff/crossings.toml cmfb_loop --corner ss_hot_high` | 30.95 / 30.67 dB | at least 30 |
| phase_margin_deg, node 1 / node 2 | same run | 55.5 / 65.5 deg | at least 45 |
| cm_error_mv, node 1 / node 2 | same run | 5.03 / 5.11 mV | |
| load_margin_mv, sat_margin_mv at ss_hot_high | im3 runs above | 93.4, 131.5 mV | at least 0 |

The two targets pull in opposite directions, which is why every earlier attempt that helped one cost
the other or the noise row. IM3 at the cold crossing improves with pair overdrive and degeneration
(T), and both are paid for in cell current at fixed gm, because the constant-gm bias fixes gm and
the trim fixes fc. The loop gain at the hot crossing falls with the nodes' common-mode conductance,
which the loads' output conductance sets, and that rises with the same current. The records give the
sizes of these moves:
- More degeneration at the same G ("IM3 at the cold crossing: attempts", attempt 2) bought 2.7 dB of
  IM3 for about 8 % more current at every code, 4 % more input-referred noise at ss, 85 C, and
  0.54 dB less passband gain there. The loop gain of that attempt was not recorded, but the same
  current raises the loads' output conductance at code 14. Scaled by a quarter for the 0.75 dB that
  we need, it would cost about 13 uA at tt and 1 % of noise (about 1.7 uVrms), and it moves the
  loop gain the wrong way (an estimate from the records, not simulated).
- A pair of lower W/L (attempt 1 there) missed the noise and took 26 mV of pair headroom at ss, 85 C.
  Longer pairs (attempt 3) lowered the noise but cost 2.6 dB of IM3 cold.
- A lower vcm helps the loads hot and costs IM3 cold (run a3e, -30.77 dBc); a higher vcm does the
  reverse. With 93 mV of load margin at code 14 there is room for a few tens of mV of vcm, but
  every 10 mV of vcm taken from the loads raises their output conductance at the corner where the
  loop gain is short.
- The loop gain at the hot crossing is limited by node 2 (section 2, 23 CMFB units, schematic), with
  node 1 only 0.28 dB above it. The amplifier gain and the sink transconductance per unit belong to
  pp_cmfb, a hand-drawn cell outside the generators, and the number of sinks of section 1 is drawn.
  Longer or wider tails gained 0.4 to 0.6 dB in attempt 4 ("Attempt 4: one common tail"), but the
  tail size is shared with the hand-drawn tails of pp_cmfb and with the bias copies, and the longer
  tail moves the pair current share and with it the trim codes. The cold crossing holds its spare
  code by about half a code (fc 2.0215 MHz at code 1), so a few percent more pair current would put
  it at code 0 and fail trim_spare_cold_low.

One move changes sizes in the generators alone and, by the records, helps the loop gain without
costing the load margin: loads of W 10, L 5 with the bias copies M8 and MQ of pp_bias at the same
size keep W/L and Vdsat and lower the loads' output conductance by about a fifth. On the cells of
attempt 2 it read -34.53 against -34.73 dBc at ss_cold_low and 201.6 against 204.2 uVrms (run a3),
so it costs about 0.2 dB of IM3 cold, which the IM3 row cannot spare today. It also grows section 1
by the loads' area, and with it the wiring capacitance and fc. It has not been run on the present
cells. From the records alone we concluded that neither 1 dB margin could be reached by sizes in the
generators without giving up some of the other row, the noise row or a spare trim code, and that the
next step needed a change of pp_cmfb (more amplifier gain with its phase margin, 55.5 deg at node 1)
or of the load bias. The attempt below shows that this was too pessimistic. The amplifier's gain is
set by the value of its diode resistor, an existing device, and the records never tried moving
degeneration from the hot end of the trim range to the cold end, which costs the hot crossing
nothing.

### Attempt 1: a longer ladder at the low codes and a larger diode resistor

The attempt changes the values of three kinds of existing devices and leaves every device and net in
place.

| Cell | Device | Before | Attempt 1 |
|---|---|---|---|
| pp_gm (scripts/draw_gm.tcl) | ladder fixed part, r_s | 15 r_s, 3.856 kOhm | 13 r_s, 4.407 kOhm |
| pp_gm | R between sp and sn at code 1 / 14 | 111.8 / 61.7 kOhm | 119.0 / 61.7 kOhm |
| pp_cmfb (hand-drawn) | RD, the control diode's degeneration | L 116.72 um, 55.5 kOhm | L 128.50 um, 61.0 kOhm |

The ladder reads R = (28 - code) r_s in place of (30 - code) r_s. At code 14 it keeps exactly the
resistance that it had, so the hot crossing keeps its trim code, its currents and its operating
point. The bias keeps its 16 fixed units, so gm at a given code does not move, and at code 1 the cells
get 6.4 % more degeneration at the same current. T at code 0 is now 9.7 % above T at code 14, against
2.8 % before, so the cold corners get the larger T. The lower G moves fc at code 1 down by about 3 %,
and the cold crossing now trims to code 2, with about 3 % more pair current, which helps IM3 further.

RD sets the mirror from the control diode to the sinks, so 1.1 times RD gives 1.1 times the
amplifier's gain. Attempt 4 ("Attempt 4: one common tail") took 1.25 times, gained 1.7 dB and left
node 1 at 44.6 deg, so we took a step of about a third of that in dB. The sink current at balance
rises with the mirror, so the CM error moves a little. IM3 is differential and does not see the CMFB.

Every run below is `signoff sim` on the uncommitted trial on commit 13879f8, after `make netlist
core` (section 1 redrawn with 0 Magic DRC errors, LVS and extraction by `signoff extract`), with
section 1 extracted and the other cells as schematics. The trial's cell netlists and extracted
section 1 are byte for byte those of commit 55be100, which adds only the schematics' text notes and
the regenerated wiring of the schematic view. The figures before are from the runs of commit 2db7d29
(above and in "Headroom of the loads and sinks"), from the noise run in README.md and from CI of
commit 25e8734, whose cells are the same.

| Figure | Run | Before | Attempt 1 | Row |
|---|---|---|---|---|
| im3_dbc (code, fc) | `signoff sim signoff/crossings.toml im3 --corner ss_cold_low` | -32.25 dBc (1, 2.0215 MHz) | -33.72 dBc (2, 2.0223 MHz) | at most -32 |
| sat_margin_mv, load_margin_mv | same run | 208.19, 229.60 mV | 203.79, 236.14 mV | at least 0 |
| loop_gain_db, node 1 / node 2 | `signoff sim signoff/crossings.toml cmfb_loop --corner ss_hot_high` | 30.95 / 30.67 dB | 31.72 / 31.40 dB | at least 30 |
| phase_margin_deg, node 1 / node 2 | same run | 55.5 / 65.5 deg | 50.8 / 62.1 deg | at least 45 |
| cm_error_mv, node 1 / node 2 | same run | 5.03 / 5.11 mV | 3.09 / 3.19 mV | |
| trim_code, fc_mhz | same run | 14, 1.9782 | 14, 1.9781 | codes 1 to 14 |
| sat_margin_mv, load_margin_mv | `signoff sim signoff/crossings.toml im3 --corner ss_hot_high` | 131.46, 93.36 mV | 131.46, 95.78 mV | at least 0 |
| noise_uvrms (code) | `signoff sim signoff/phonepolyphase.toml noise --corner ss --at temp=85` | 171.6 uVrms (14) | 171.49 uVrms (14) | at most 150, out of reach |
| trim_code, fc_mhz | `signoff sim signoff/phonepolyphase.toml filter --corner tt --samples 0` | 9, 2.028 (CI) | 9, 1.9903 | 1.90 to 2.10 MHz |
| irr_db, idd_ua | same run | 35.75 dB, 657.5 uA (CI) | 35.857 dB, 657.27 uA | at least 28 dB, at most 750 uA |
| gain_db | same run | | -0.257 dB | -4 to +1 dB |
| im3_dbc (code), ss, -40 C | `signoff sim signoff/phonepolyphase.toml im3 --corner ss --at temp=-40,85` | -36.10 dBc (13) | -35.95 dBc (13) | at most -32 |
| sat_margin_mv, load_margin_mv, ss, -40 C | same run | 214.76, 243.06 mV | 213.18, 244.43 mV | at least 0 |
| im3_dbc (code), ss, 85 C | same run | -45.51 dBc (14) | -45.86 dBc (14) | at most -32 |
| sat_margin_mv, load_margin_mv, ss, 85 C | same run | 131.46, 93.36 mV | 131.46, 95.78 mV | at least 0 |
| loop_gain_db, lower node | `signoff sim signoff/phonepolyphase.toml cmfb_loop --corner ss,ff` | 38.26 dB at ff (CI, worst corner) | 38.96 dB (ss, code 13), 38.50 dB (ff, code 3) | at least 30 |
| phase_margin_deg, lower node | same run | 55.35 deg at ss (CI, worst corner) | 50.76 deg (ss), 56.96 deg (ff) | at least 45 |

Both aims are met, with 0.72 dB of IM3 beyond the aim and 0.40 dB of loop gain, and every row run
above still holds, so the change is kept. IM3 cold gained 1.47 dB, part of it from the move to code 2.
The loop gain at the hot crossing rose by 0.77 and 0.73 dB for 4.7 and 3.4 deg of phase margin, and
node 1 at ss now holds the least phase margin of the corners run (50.76 deg). The noise at ss, 85 C
and the supply current at tt did not move, since code 14 and the tt code are unchanged. IM3 at ss,
-40 C lost 0.15 dB, probably because fc at code 13 moved from 2.000 to 1.991 MHz. The centre
frequency at tt is now 0.5 % under 2.00 MHz where it was 1.4 % over, so mismatch can move a sample
to code 10, at about 30 uA more (an estimate).

Because the RD step costs phase margin at every corner, we also ran the loop at the other crossings,
and IM3 at the two cold ones, on commit a22e8ec (the cells of 55be100, section 1 extracted, the
other cells schematic):

| Crossing | cmfb_loop: code, lower loop gain, lower phase margin | im3: code, im3_dbc, sat_margin_mv, load_margin_mv |
|---|---|---|
| ss_cold_low | 2, 39.55 dB, 50.61 deg | (above) |
| tt_cold | 8, 40.52 dB, 58.50 deg | 8, -34.51 dBc, 202.42 mV, 214.77 mV |
| ff_cold | 2, 41.05 dB, 60.43 deg | 2, -34.16 dBc, 191.10 mV, 177.87 mV |
| ff_hot_low_supply | 3, 37.16 dB, 54.37 deg | not run |

The runs were `signoff sim signoff/crossings.toml cmfb_loop --corner
ss_cold_low,tt_cold,ff_cold,ff_hot_low_supply -j 2` and `signoff sim signoff/crossings.toml im3
--corner ff_cold,tt_cold -j 2`. The least phase margin of all the runs is 50.61 deg at ss_cold_low.
tt_cold trims to 1.956 MHz at code 8, 2.2 % under 2.00 MHz. Not run on these cells: the mismatch
runs (image rejection, offset, gain match), the filter bench at the crossings, start-up, the testpin,
testmux and lowpass benches, the noise breakdown and the model.

### Steps of the im3 transient

The im3 bench settles 6 us and then reads IM3 over 10 us, whole periods of both tones and both
products, with a 5 ns step. We compared it with a finer step, a coarser one and a longer settle at
ss_cold_low, the crossing where the IM3 row is tightest. Each was a copy of benches/im3.sp with only
its tran line changed, run with `signoff sim` on a scratch configuration at commit 2db7d29 (section 1
extracted). The time is ngspice's own and includes the operating point and five AC runs of the trim
search. Each run had a different neighbour on the machine (the longer settle only the unit tests), so
the times compare only roughly.

| Step, end, start of the window | im3_dbc | Against 5 ns | load_margin_mv | ngspice time |
|---|---|---|---|---|
| 2.5 ns, 16 us, 6 us | -32.248 | -0.002 dB | 229.60 | 261 s |
| 5 ns, 16 us, 6 us (the bench) | -32.246 | | 229.60 | 231 s |
| 10 ns, 16 us, 6 us | -32.236 | +0.010 dB | 229.61 | 160 s |
| 5 ns, 22 us, 12 us | -32.246 | 0.000 dB | 229.60 | 225 s |

The figure has settled by 6 us and the step moves it by 0.01 dB at most, against a row with 0.25 dB
to spare. The 10 ns step would save some of the run, but its error, small as it is, reads the IM3
lower, on the side that flatters the row, so we keep 5 ns, 6 us and 16 us.

## CI on the AC and nodeset benches

The whole CI run of commit 4ea09f1 took 26.5 minutes on 8 cores against 77.9 for 25e8734 (README, "Run
time"), and every row held but the noise row, which is unmet and out of reach. These failures were met
on the way.

- `make sim-typ` ran the filter and filter_tone benches in one `signoff sim` call with `--at
  trim_sweep=1`, and signoff refused it: a parameter set by `--at` must appear in every bench's deck, and
  filter_tone set its sweep flag in the control block only. filter_tone now reads trim_sweep back from a
  resistor as the filter bench does, so both sweep the 16 codes in one call.
- The make test bench-1 (`make sim BENCH=nobench`) built the netlists and redrew and extracted section 1
  before the recipe refused the bench, about 90 s a run. Run beside a `signoff sim`, it deleted
  build/layout under it, and that run failed with "there is no file build/layout/pp_section1.gds". The
  Makefile now refuses an unknown bench before it builds anything. Targets that depend on `core` still
  redraw section 1 each time, so two of them must not run at once in one tree.
- The crossing-margin change moved the trim curve. At tt the 16-code sweep of `make sim-typ` reads
  1.414 MHz at code 0 to 2.754 MHz at code 15, and the largest step between neighbouring codes is
  6.28 %, between codes 14 and 15, where the plan's budget is 6 % (5.76 % on the ladder of 16 fixed
  units). The shorter fixed part makes each switched segment a larger share of R. A 6.28 % step leaves
  the centre frequency at most 3.1 % from 2.00 MHz after the trim search, inside the specification's
  5 %, and the 133 trim searches of the CI run, mismatch samples included, ended between 1.962 and
  2.038 MHz, within 1.9 %. `make corners` afterwards read 6.28, 6.36 and 6.05 % at tt, ss and ff
  (runs/corners.log), and `make crossings` 6.16 to 6.51 % at the cold crossings and 5.38 and 5.89 % at
  the hot ones (runs/crossings.log). The worst, 6.51 % at ff_cold, still leaves the trimmed centre
  frequency within 3.3 %.
- The test-mode bench runs its three strobe windows in one transient at a 2 ns step. A copy at 5 ns
  (build/scratch, `signoff sim` at tt, cells of 4ea09f1, run beside `make testmode`) read the passband
  gain 0.0006 dB lower, the lowpass gains within 0.001 dB, the I/Q match 0.00005 dB higher and the
  offset the same, with the settling figure at 0.0009 against 0.0004 dB. It took 869 s against 940 s,
  most likely because the sequencer's 50 MHz clock edges, not the step, set most of the time points
  (not examined further). The bench
  keeps 2 ns.
- The nodesets are fitted at typical process, because a deck knows its supply and temperature but not
  its process. `make corners` and `make crossings` on the cells of 4ea09f1 showed where that is not
  enough. The 16-code sweep of the filter bench at ff_cold (ff, 1.89 V, -40 C, low passives) stepped
  gmin at 11 of its 14 operating points and the sources at 5, all at the codes from 9 up, where fc lies
  between 2.4 and 3.4 MHz, and that run took 24 minutes. At ff_cold the im3 and cmfb_loop benches
  stepped gmin and the sources at 2 of their points too, at tt_cold the filter, im3 and cmfb_loop
  benches stepped gmin at 2 or 3 points each, the sweep at ss one point, and the im3 bench at ff,
  -40 C (a condition of `make corners`, not of any row) 2 of 5 with source stepping. None fell back
  on a transient, and the other filter-bench runs of the two targets converged by plain Newton. The
  testmux and bias_startup benches have no nodesets and stepped gmin at a few points of the cold
  crossings. The rows of CI (every bench at tt, ss and ff with their
  mismatch samples, and the crossings ss_hot_high and ss_cold_low) step at none. Fitting a process
  term would need the deck to know its process, which signoff does not give it; adding ff and ss
  points at -40 C to the fit is the next thing to try.

## Bias drawn

pp_bias is drawn by layout/pp_bias.tcl (`make layout-bias`), a Magic script that places every device
of the schematic at a written-out position and writes its straps one by one. It writes
build/layout/pp_bias.gds and doc/pp_bias_layout.png. The sizes are those of the schematic, which
did not change. The cell measures 139.9 um by 80.3 um, 11,260 um2 by signoff's LVS area figure.

| Row, bottom to top | Devices | Pattern |
|---|---|---|
| Loop resistor | 62 units of res_high_po_0p69 (L 2.07) in one line, a dummy at each end, the four trim switches stacked over the centre | string a left, string b right in mirror image |
| Core | M1 (2) and M2 (8) of W 6, L 12 in two lines of seven, a dummy at each end of each line | D M2 M1 M2 M2 M2 D over D M2 M2 M2 M1 M2 D |
| Small devices | the MIM, then M11, M10, MS2, MS3, MI2, MK, MJ and M6 M7 M7 M6 (NMOS), then MS1, MI1, MQ, M8 M8 (PMOS) | M6 and M7 as ABBA |
| Mirror | D M9 M3 M4 M4 M3 M9 D, then M5 M5 at the right edge | M3 and M4 as ABBA |

The vcm divider stands on its own left of these rows: RA (13) and RB (22) of res_high_po_0p35
(L 61) in one line of 35, a dummy at each end, with RA at columns 1, 3, 6, 9, 12, 14, 17, 20, 22,
25, 28, 31 and 33 (0 to 34), a pattern symmetric about column 17. A bank of metal3 trunks between
the divider and the rows carries vcm, vg, ng, nd and rtop. Each row has one tap ring. Inside a
row the pads of all gates are level on one side and the source and drain strips run to metal2
straps on the other, and a gate reaches its strap through one metal3 jumper. vbn and vbp leave at
the right edge next to M5 and M8, trim0 to trim3 leave on metal3 at the right edge of the resistor
row, vdd is labelled on the mirror's ring, vss on the resistor row's ring and vcm on its trunk.

Each trim segment and the fixed part of the loop resistor has half its units in string a on the
left and the mirror image in string b on the right, so every part is centred on the same point and
a linear gradient moves string a one way and string b the other. The strings are in parallel, so
the trim ratio moves in second order only. Every chain runs along neighbouring units, so the
resistor row needs no jumpers; only the node straps (rtop, s8, s4, s2, s1) reach the switches.
The lower line of the core is offset by 1.6 um from the upper one, so M1 and M2 share a centroid
0.8 um right of the middle column rather than on it.

Centroids read back from the extraction (build/signoff/bias/cells/pp_bias/flat.ext of `signoff run
build/scratch/bias.toml --only drc,lvs,pex` on the layout of commit 187b230, device reference
points in um): M1 and M2 both at (92.330, 26.640), and the four dummies there too; M3, M4 and M9
each at (82.420, 69.280); the fixed part (32 units), the trim segments of 16, 8, 4 and 2 units and the
two dummies of the loop resistor each at x = 82.510, y = 3.045; RA at x = 17.765, the centre of
the 37 divider units. The checks of that run: Magic and KLayout DRC clean, LVS match, extraction
762 fF of wiring in all.

The trim bench on pp_bias alone at tt (`signoff sim build/scratch/bias.toml ... --corner tt`, no
mismatch samples, layout of commit 187b230):

| Figure | Schematic | Extracted |
|---|---|---|
| Tail current at codes 0, 9, 15 (uA) | 0.3420, 0.5555, 0.9131 | 0.3417, 0.5554, 0.9144 |
| Pair gm at codes 0, 9, 15 (uS) | 6.137, 8.904, 12.618 | 6.133, 8.902, 12.631 |
| vcm at codes 0, 9, 15 (V) | 1.1068, 1.1935, 1.3091 | 1.1067, 1.1935, 1.3096 |
| Largest gm step between codes (%) | 6.61 | 6.68 |
| gm at code 15 over code 0 | 2.056 | 2.060 |
| Start-up branch current (nA) | 654.5 | 656.5 |

Over the 16 codes the extracted tail current stays within 0.15 % and the gm within 0.10 % of the
schematic. The extracted run used a scratch copy of benches/bias_trim.sp, because the bench reads
the start-up currents from MS1, MJ, MS3 and MK by their schematic names, which the extracted cell
does not have (X140, X134, X138 and X18 there). No corner other than tt was run on the drawn cell.

These failures were met on the way.

- The kit's transistor generator centres its bounding box, so a device with a gate pad on one side
  only sits off its origin (0.155 um for an nfet, 0.18 um for a pfet). Strips and pads placed from
  the origin missed the device by that much, and Magic's DRC found metal1 slivers at every gate
  stub. The script now reads the diffusion's box from each generated cell and places by it.
- The turned trim switches have pads on both ends, and the unused ones were under the metal1
  minimum area. They are widened.
- The upper and lower lines of the core stood on the same columns, so a stub coming down from an
  upper strip met one going up from a lower strip, and LVS found rtop and vss shorted. An offset of
  0.8 um then put the lower right strip on the upper left strip of the next column (13.08 um pitch
  against 12.29 um between a unit's strips) and shorted nd as well. The offset is 1.6 um.
- The via from the MIM's top plate stood 0.7 um above the plate, and both DRCs refused it (capm.11
  in Magic, capm.2b_a in KLayout). It stands 1.45 um above now.
- A generator call that returned to the cell named by `cellname list self` once left Magic editing
  a device cell, which ended in a circular-structure error. The script returns to pp_bias itself.

## Sections drawn from one script

layout/pp_sections.tcl draws both sections from one gm unit cell, two CMFB and switch blocks and one MIM
array (doc/layout.md). Failures met on the way, all found by Magic DRC or by
`signoff run build/scratch/sections.toml --only drc,lvs,pex` (scratch configuration, extracted):

- The kit's gate pads of L = 0.15 um switches abutted at their 0.44 um finger pitch are 0.11 um apart
  (poly.2). The eight trim switches are drawn by hand in one diffusion at a 0.54 um gate pitch.
- The first section rows gave each unit its own ladder and tail, and LVS counted 920 transistors against
  146: the schematic's pp_gm with units=N shares its inner nets between its N units, and pp_cmfb shares
  the sink sources between all 29 (or 23) sinks. The unit now carries straps for those nets, bridged
  across the units of a group, and the Gx group, split over two rows, is joined from row to row.
- Half the PMOS gates of the blocks floated. `$w / 2` is integer division in Tcl, so a 1 um wide
  device sat 0.5 um off the position of its gate strap. All such expressions now divide by 2.0.
- NMOS and PMOS lanes of a block share one bank of straps, and where a PMOS lane reached a strap above an
  NMOS lane's strap at the same x, the two shorted (Magic met1.2). A PMOS device now moves right until its
  lanes keep clear of every NMOS lane that comes down past them.
- Section 2's resistors came out as res_generic_po (KLayout rpm.1a, 1136 errors) when both sections were
  written from one Magic run: a generated device cell written to one GDS file loses its RPM layer in the
  next. `make layout` runs the script once for each section.
- MIM spacing: foreign metal3 must keep 1.34 um from a capm edge (capm.11) and 0.4 um from a plate
  wider than 3 um (met3.3d). The array pitch grew from 19.8 um x 12.8 um to 20.1 um x 13.5 um.
- Section 1 first came out at 156 250 um2. Putting the nets of the PMOS line at the foot of the bank and
  the CMFB PMOS ahead of the switches shortened the block from 120 to 105 um, and section 1 is now
  149 090 um2.
- p and n differed by 3.2 to 3.8 %. The n node trunk had the deg_p trunk beside it over its whole length
  and the block's n node strap had vcm beside it; with the node trunks between the two deg trunks and vcm
  above the block's node straps, p and n are within 1.9 %. Dropping the vss shield straps beside the node
  straps in the rows took about 50 fF off every node.

- Running every node line of the array over the whole height of the units, so that all lines are
  equally long, moved the I against Q difference from the n nodes to the p nodes (1.32 % on p, 0.68 % on
  n in section 1) and added about 40 fF a node, so the lines again end at their last unit.

Still open: node wiring is 589 to 655 fF a side against the 200 fF budget, and I and Q differ by 1.5 to
1.6 % on the n nodes (1 % allowed). One MIM unit alone extracts 2.86 fF between its plates and 5.0 fF to the
substrate, about 131 fF a side for 29 units before any wire. The remaining causes were not separated.

## Sections drawn from one script, second pass

We started from the drawing of ff3e5a2, whose extraction put I and Q 1.5 % (section 1) and 1.6 % (section
2) apart on the n nodes. Compared capacitor by capacitor, n1_i_n and n1_q_n differed only inside the MIM
array: 7.5 fF more p to n coupling on I and 2.1 fF more to vss. Rows, blocks and trunks are exact
mirrors and added the same to both.

Every attempt below was drawn by layout/pp_sections.tcl and extracted by Magic with the commands of
signoff's own extraction (flattened GDS, `ext2spice cthresh 0`), which gave the figures of ff3e5a2 to
0.1 fF. Figures are n1_i_p / n1_i_n / n1_q_p / n1_q_n of section 1 in fF, extracted.

| Attempt | Node wiring (fF) | Kept |
|---|---|---|
| ff3e5a2 as it was | 643.9 / 654.6 / 642.2 / 644.9 | |
| Line orders of the array channels typed (below) | 648.9 / 646.9 / 648.0 / 647.0 | yes |
| Buses p, n, vss at 1.5, 3.3, 5.1 um from the array, inner vss bus dropped | 628.4 / 629.1 / 627.6 / 629.2 | |
| Buses vss, p, n at 1.5, 3.3, 5.1 um | 632.7 / 628.5 / 631.7 / 628.7 | no |
| Buses p, n, vss at 1.5, 3.45, 5.4 um | 627.4 / 627.3 / 626.5 / 627.4 | yes |
| Node buses 0.4 um wide | 625.5 / 625.0 / 624.6 / 625.0 | yes |
| Node straps of the rows at 54.0 and 51.0 um, away from degn | 623.2 / 622.0 / 622.3 / 622.0 | yes |
| Node straps 0.4 um wide | 616.6 / 615.4 / 615.8 / 615.5 | |
| Node straps 0.3 um wide | 613.5 / 612.2 / 612.6 / 612.3 | yes |
| Node trunks and all array buses 0.3 um wide | 610.8 / 609.4 / 609.9 / 609.5 | yes |

The I and Q mismatch came from the metal3 stubs of the array. A unit's stub crosses every line between
its plate and its own line, and I and Q columns are not mirror images, so the crossings differ. One
channel at a time, we swapped the I and Q pairs, or p and n, or both, and extracted the array alone
(30 drawings). A single change moved a node by up to 12 fF. Three combinations predicted by adding the
single moves came out within 1.7 fF between I and Q on the array, and the one with four channels
changed was kept (-3, -2, 3 and 4). The channel orders are now a table in the script.

Lines at a wider pitch were tried at 1.0, 1.1 and 1.2 um and with the top-plate via moved 0.7 um nearer
the plate. None was DRC clean: the top-plate via3 must keep 1.34 um from its own capm (capm.11) and the
leftmost line's via3 must keep 0.4 um from the bottom plate of the column on its left (met3.3d), which
leaves 3.2 um for five lines. None of these was extracted.

`signoff run signoff/section1.toml --only drc,lvs,pex,spec -j 3` and the same for section 2 on commit
d46fd0f (extracted) give DRC, LVS and extraction clean, the pole rows passed at tt, ss and ff, and node
wiring of 610.8 / 609.4 / 610.0 / 609.5 fF in section 1 and 562.3 / 561.7 / 561.5 / 561.8 fF in section 2.
I against Q is 0.14 % and 0.15 %, p against n 0.23 % and 0.11 %, the centroids are exact and the areas
are unchanged (149 090 and 135 410 um2). The node wiring row still fails. More figures are in
doc/layout.md.

Node wiring is still about three times its 200 fF budget. The array
alone, extracted as its own cell, gives 307 to 310 fF a node, of which about 125 fF are the MIM units
themselves (18 floating units at 2.86 fF between the plates, 11 grounded units at 2.86 fF and 9 bottom
plates at 4.72 fF to the substrate) and the rest its lines at 0.8 um pitch, their stubs and the buses.
The other 300 fF a node come from the rows (580 um of node strap a node over 29 units), the node trunks
and the blocks, and were not split further. In the extraction of the final drawing (signoff run below)
n1_i_p has 237 fF to vss, 208 fF to n1_i_n, 24 fF to vbp, 32 fF to the two CMFB deg nets, 14 fF to vdd
and 13 fF to its sink source; 157 fF of the vss share and 144 fF of the p to n share are in the array.
Getting under 200 fF would take fewer, larger MIM units and a line pitch that the 20.1 um array pitch
has no room for.

The PMOS line of each block is placed at typed positions now, the ones that the old loop arrived at, so
the GDS of both sections was unchanged by that step (compared record by record, dates aside).

## The filter on the drawn core

These failures came up when the filter was first run with all three blocks of the core extracted, on
the sections of commit ff3e5a2 and the bias of 187b230.

- The trim code at tt rose from 9 to 10 (`signoff sim signoff/phonepolyphase.toml filter --corner tt`,
  extracted: fc 1.982 MHz, 709 uA), and the noise bench at ss, 85 C took code 15 with fc 1.995 MHz,
  so the crossing ss_hot_high had no spare code left (its row wants 14 or less). Section 1 had gone
  back to section 2's capacitor split (9 + 9 floating and 11 grounded, 23.5 units differential against
  22), section 2 now carries its extracted wiring of about 590 fF a side against the 119 fF estimate,
  and p and n of each node couple by about 230 fF. The MIM unit goes from 11.9 um to 11.6 um (0.276 pF
  against 0.290 pF) in both sections. A trial of that size alone gave code 9 at tt (fc 1.978 MHz,
  36.05 dB, 657.5 uA) and code 14 at ss_hot_high (extracted). The schematic view with the section-level
  wiring is no guide here: it read code 9 and 2.040 MHz at 11.9 um and code 7 at 11.4 um, because the
  wiring inside the cells is left out of it.
- The CMFB loop lost its phase margin: 3.9 deg on node 1 and 27.2 deg on node 2 at tt (cmfb_loop,
  extracted), against 51.4 and 64.7 deg for the schematic with the section-level wiring, and -2.4 and
  16.8 deg at ss_hot_high with the 11.6 um units. The unit cell of the first section drawing held a CMFB
  sink unit beside each gm unit, so the sink nets ran as straps along the rows and each carried 150 to
  220 fF (sink_p 206, deg_p 192, cascode_bias 218 and the sinks' gate line cm_i_in 151 fF in section 1).
  These nodes are inside the common-mode loop, and their poles came down near its crossover. The sinks
  go back into the CMFB block as compact devices beside the amplifier.
- ngspice stopped on ".nodeset syntax error" for v(xdut.xcore.xbias.a[0]): the nodesets had been fitted
  with the bias as a schematic, and the extracted bias names its inner nets after Magic's nodes
  (net_12_785_64_52), so the {}-valued nodesets of the old names pointed at missing nodes. The nodesets
  of the inner nets of section 2 and the bias were dropped by hand for one run of `make nodesets`, which
  now keeps inside every drawn block only the nets that its schematic view names too. That leaves 90
  nodes against 261, because the bias and section 2 keep only their ports and section-level nets.

## CMFB sinks in the CMFB block

With the CMFB sinks (M14 to M17 of pp_cmfb) inside the gm unit cell, their inner nets ran as straps along
whole rows: sink_p, sink_n, deg_p, deg_n, cascode_bias and the sinks' gate line cm_*_in each carried 150 to
220 fF in section 1, and the CMFB loop kept 3.9 deg of phase margin on node 1 and 27.2 deg on node 2 at
tt with the extracted sections. The sinks now stand as fingers in a sink block of their own beside the
CMFB amplifier of each channel, with RP and RN (doc/layout.md), and the unit cell has lost its six sink
straps. The steps, each with `signoff sim signoff/phonepolyphase.toml cmfb_loop --corner tt` on the
extracted sections, phase margin of node 1 / node 2:

| Step | Commit | Node 1 | Node 2 |
|---|---|---|---|
| Sinks in the unit cell | a24a427 | 3.9 deg | 27.2 deg |
| Sink block, MIM unit 11.6 um | 9870eb8 | 24.0 deg | 46.0 deg |
| CMFB NMOS first in the line, inner straps over their own lanes only | (not committed alone) | 26.3 deg | 47.3 deg |
| CMFB PMOS nets at the foot of the bank | 5f4ea62 | 30.4 deg | 49.4 deg |
| M11 and M10 at the left end, ctl_out at the top of the bank | a66d4dd | 32.7 deg | (not read) |
| fold on the inner strips of M4, M6, M9 | 3881715 | 35.5 deg | 52.6 deg |
| Sinks' gate strap between the deg straps | 446d61a | 36.8 deg | 53.5 deg |
| Node trunks between vss and vdd, outn first in the sink bank | 818d2e1 | 36.8 deg | 53.5 deg |

To find what the remaining wiring costs, we copied the tt run folder to build/scratch (not committed),
removed the Cw capacitors of one group of nets from its netlist and ran the deck again in plain ngspice.
On the sink block alone (commit 9870eb8, node 1 at 24.0 deg) removing every capacitor of the CMFB's inner
nets and cm_i_in gave 48.7 deg, fold alone 35.1 deg, cm_i_out 30.5 deg, the tails, pbias and deg_d 30.0
deg, sink_p and sink_n 28.9 deg, and the gm cells' inner nets 31.3 deg. On commit 5f4ea62 (30.4 deg)
removing the capacitors of cm_i_in and cm_i_out gave 46.7 deg, those to vss alone 37.2 deg, those to the
CMFB's inner nets alone 37.5 deg. The loop is most sensitive to the gate line between M11 and the sinks,
about one degree for every 3 fF, and then to fold. The later steps shortened both.

- The sink block first sat between the CMFB block and the rows, which moved the rows out and made
  section 1 345.4 um x 439.2 um (151 700 um2). Turned over, its tall RP and RN reach down beside the CMFB
  block's transistors, left of RD, and the rows stay at 80.5 um from the centre line.
- The bank straps of the blocks narrowed to 0.3 um gave 40 Magic met3.2 errors in section 1: two via2
  pads on one strap 0.8 um apart were no longer joined by the strap. The straps stay 0.6 um wide.
- With the deg trunks gone, the node trunks stood between the cascode_bias trunk and the short cm_*_in
  trunk, and the n trunk had the long vss trunk 2 um away: p against n in section 2 went from 1.91 % to
  2.46 % (`signoff run signoff/section2.toml --only drc,lvs,pex,spec`, commit 446d61a). In the sink
  block outn also lay between outp and the cascode_bias strap. The node trunks now stand between the vss
  and vdd trunks, and outn comes first in the sink block's bank, which puts p and n within 1 %.

Still open: on commit 818d2e1 node 1 keeps 36.8 deg at tt, 27.4 deg at ss, 44.0 deg at ff
(`signoff sim signoff/phonepolyphase.toml cmfb_loop`) and 32.9 deg at ss_hot_high (`signoff sim
signoff/crossings.toml cmfb_loop`), against 45 deg; node 2 keeps 53.5, 46.9, 58.7 and 48.0 deg. Section
1's CMFB block carries the four input switches as well, so its bank is 29 straps deep against 20 in
section 2, and the CMFB's lanes cross all of it. A CMFB block without the switches, and a layout of the gm unit whose inner nets
(sp, sn, tail and the ladder taps, 130 to 320 fF in the Gx group of section 1) are shorter, are the next
steps. The unit cell stayed 64.5 um tall, because RF is one stripe of 59.70 um.

## Section 1 capacitor split for the CMFB loop

Section 1's CMFB amplifier drives 29 sink units against 23 in section 2, so with the same grounded
capacitance its loop crossed over about 1.26 times higher. The cmfb_loop bench on the extracted sections
gave node 1 36.8 deg of phase margin at tt, 27.4 at ss and 32.9 at ss_hot_high against the 45 deg row. Section 1 now splits its node
capacitance 8 + 8 floating and 15 grounded a side, the same 23.5 units differential, in its own array of
9 x 11 active units. Section 2 keeps 9 + 9 and 11. Failures met on the way, found by Magic DRC and by
`signoff run signoff/section1.toml --only drc,lvs,pex,spec -j 3` (extracted):

- Two more array rows at the same pitch pushed the rows out and made section 1 342.1 um x 454.2 um,
  155 400 um2 against the 150 000 um2 budget. A pitch of 19.8 um x 12.5 um would have fitted, but broke
  capm.11 (foreign metal3 1.34 um from a capm edge) between units above each other and met3.2 and met4.2
  between the lines. The foot of a row carries no metal3 or metal4 below its p4 and n4 straps, so the rows
  now stand 1.3 um below the array's outer edge, with the buses and the outer dummy row under that foot.
  Section 1 is 342.1 um x 437.9 um, 149 882 um2, which leaves 118 um2.
- With section 2's line orders the new map gave p 3.9 % above n and I 2.7 % above Q. In every channel the
  line next to the vss line picks up about 6 fF more than its neighbour, and swapping the two lines of a
  well-used channel moves about 12 fF from one net to the other. Section 1 got its own table, retyped one
  channel at a time from extractions, and is at 1.02 % (p against n) and 0.37 % (I against Q).
- Mirroring the Q letters about the horizontal axis, so that Q lines leaving at the bottom would copy the I
  lines leaving at the top, made I against Q worse (4.0 %), so the Q letters repeat the I pattern one
  column inward instead.

With the new split the cmfb_loop bench (the three blocks of the core extracted, commit 920952d) gives node 1 50.5 deg at ss and 50.0 deg at ss_hot_high, node 2 46.1 and 47.8 deg, with the trim
at code 13 and 14. The filter at tt trims to code 9. Node 1 at ss rose from 27.4 deg, and node 2, which
kept its split, moved by less than 1 deg.

Still open: node wiring is 650.6 to 657.3 fF a side against the 200 fF budget, as in section 2, and
section 1 has 118 um2 of area left.

## Which layout changes were kept

The section drawing went through three lines of work at once, and not all of them were carried into the
final script. The second pass's typed line orders of the array were kept, for section 2 as they were and
for section 1 in a table of its own. Its narrower buses and node straps, its typed PMOS positions in the
blocks and its single-section run were drawn on the unit cell that still held the CMFB sinks, and were not
carried over when the sinks moved into their own block; the blocks place their PMOS line by the loop that
moves a device right until its lanes clear the NMOS lanes. A further attempt moved section 1's input
switches out of its CMFB block into a switch block of their own (extracted, on commit bd4f0b7): the CMFB
bank of section 1 went from 29 to 20 straps, the control line lost 1.3 fF and fold 2.0 fF, section 1 came
to 141 483 um2, and node 1 gained about 1 deg (28.3 deg at ss, 37.6 at tt, 33.9 at ss_hot_high, 42.3 at ff
with the trim at code 3 where it had been 4). It was not merged, because section 1's capacitor split did
more for the loop and the two changes touched the same placement code.

The bias bench benches/bias_trim.sp no longer reads the start-up currents by the schematic's device
names, so it runs on the extracted bias as it is; its gm steps are taken by benches/post/bias_trim.tcl.


## Power-up at the bottom of the CMFB range

`make mc-long` on commit 9afd578 (100 samples at tt and ss, the three blocks extracted) found ss sample 7
at 16.4 dB of image rejection and ss sample 96 at 25.8 dB, with CMFB control lines at 0.22 to 0.23 V,
where the sinks are off, against 0.67 to 0.82 V in the other samples. The image-rejection row of CI
held, because its AC runs start from nodesets fitted on the nominal part: ss sample 7 read 36.46 dB there
with all four lines still at the bottom.

### The fault

The power-up bench (benches/powerup.sp) ramps the supply and the logic levels from zero over 1 us with no
input, reads the differential swing of out_i and out_q over 90 to 100 us, and then runs 20 mV tones at +2
and -2 MHz. At ss, 38 samples (`signoff sim signoff/phonepolyphase.toml powerup --corner ss`,
extracted), samples 7 (code 14) and 38 (code 13) oscillate near 2.08 MHz at 601.6 and 625.2 mV peak
to peak, with image rejection of 0.13 and -0.53 dB. The other 36 read under 0.00001 mV. That run was
made just before the schedule moved into benches/lib/power_up_run.ctl with a reset of its own; samples
1 to 8 on commit b896ee5 read sample 7 the same, 601.625 mV.

A scratch copy of the deck (build/scratch, not kept) saved the nodes of sample 7 through the first
40 us. After the ramp the filter settles, and then the common mode of node 2I drifts down over 4 to
10 us with no signal on it, to about 300 mV below vcm, and node 1Q does the same. The cells of section 2
fed by those nodes (xgdamp_i, xgfwd_q and xgx_q) then sit with their tails at 59 to 67 mV, in triode,
so that node 2I loses its damping, and an oscillation grows from 13 us and is full by 22 us. The CMFB
control lines of 2I and 1Q are at the bottom. An operating point of the same part without nodesets
lands in the same state, with vbp 18 mV above that of sample 1, which weakens every load: at two nodes
the loads carry less than the tails draw.

Note that a sample number names a draw of the deck that makes it. An op-only deck of the filter at
code 14 that included the nodesets and ran its op without a reset read sample 7 with every line at 0.70
to 0.71 V. The same deck with `alterparam` and `reset` before its op, and a deck without the nodesets,
read all four at 0.22 to 0.23 V, as the filter bench and the power-up bench do.

### Cause

The CMFB sinks can only take current away, from the loads' excess over the tails. A scratch deck (not
kept) of pp_bias as a schematic and one 23-unit pp_gm whose outputs were held at vcm by sources printed
the excess of the loads' current over the pairs' in percent, over 100 samples a corner:

| pp_bias | Corner | Mean | Sigma | Lowest |
|---|---|---|---|---|
| M7 and M8 of 2 units | ss | 6.5 % | 3.2 % | -0.9 % |
| same | tt | 8.8 % | 2.5 % | 2.9 % |
| same | ff | 10.3 % | 2.0 % | 5.6 % |
| same | ss, 85 C | 8.8 % | 2.3 % | 3.4 % |
| M8 at W 32, L 16 | ss | 11.7 % | 3.1 % | 4.5 % |
| M7 and M8 of 8 units | ss | 6.5 % | 1.7 % | 2.6 % |
| same | tt | 8.8 % | 1.3 % | 5.7 % |
| same | ff | 10.4 % | 1.1 % | 7.9 % |
| same | ss, 85 C | 8.8 % | 1.2 % | 6.0 % |
| M7 and M8 of 16 units | ss | 6.5 % | 1.3 % | 3.5 % |

The excess is least at ss, -40 C, and its spread comes from the bias copies that are one for the whole
filter: M7, two units of the tail device at vbn that set the current of vbp, and M8, its PMOS diode.
M6 does not count, because the tails and M7 both follow vbn. M8 with 16 times its area leaves the sigma
at 3.1 %, so M7 gives almost all of it. From the three rows at ss, the 23 units of a node's own loads
and tails leave about 0.6 %.

### Fix

M7 and M8 now have 8 units each, so M7 has four times the area, for four times the current of the vbp
branch. Sixteen units would take the sigma only from 1.7 % to 1.3 % for another 8 I_t. The nominal
operating point is unchanged, because vbp keeps its current density. A larger excess was not taken:
the sinks' share of the node current sets the CMFB loop's crossover, and node 2 kept 46.1 deg of phase
margin at ss against the 45 deg row. A correction that can source as well as sink would change the
CMFB's architecture. The layout adds six units of each to the band of small devices of pp_bias
(layout/pp_bias.tcl), which grows from 139.9 um to 166.9 um wide, 13 431 um2.

Runs on commit 7cee64c, the three blocks extracted, each one bench at one corner:

| Run | Figure | Before | After |
|---|---|---|---|
| `signoff sim signoff/phonepolyphase.toml powerup --corner ss` (38 samples) | swing_mv, worst | 625.2 | 0.000023 |
| same | irr_db, worst | -0.53 | 34.11 |
| `signoff sim signoff/phonepolyphase.toml filter --corner tt --samples 0` | idd_ua | 657.5 | 674.6 |
| `signoff sim signoff/phonepolyphase.toml cmfb_loop --corner ss` | phase margin of node 2, deg | 46.08 | 46.18 |
| `signoff sim signoff/phonepolyphase.toml bias_startup` | startup_us, worst | 4.37 | 2.39 (ss, 1 us ramp) |
| `signoff sim signoff/phonepolyphase.toml noise` | noise_uvrms at ss, 85 C | 170.29 | 170.29 |

The before figures of the filter, CMFB, start-up and noise rows are those of the CI run of b02242e.
In the power-up run after the fix every sample trims to code 13, and samples 7 and 38 read 35.47 and
36.26 dB. Start-up is faster because vbp is pulled down by four times the current. The noise row is
unchanged to the last digit, because the noise of M7 and M8 reaches every load of a node alike, as
common mode.

The power-up bench takes 3 to 4.5 minutes a sample at ss, most of it the 112 us transient. Its
internal step is held to 20 ns: the image rejection of the tones reads 36.177 dB at tt against 36.127 dB
with a 5 ns ceiling, 36.137 dB with 10 ns and 36.342 dB with 40 ns (plain ngspice replays of one tt run
of commit b896ee5, 511, 287, 176 and 103 s with four at once). A tolerance on the truncation error
(`trtol` 1 or 3 with a 50 or 100 ns ceiling) read 36.45 to 37.10 dB and was not taken.
