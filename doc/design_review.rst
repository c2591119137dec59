Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below is kept
with its failing case, its severity, the fix taken and the test or run that covers it. A finding whose
part is not built yet stays open and is listed in ``signoff/pending``.

Rows R3.7 to R3.10 come from the review of the changed CMFB (degenerated sinks, doc/plan_changes.md),
held before it was built. The review read only the specification and the changed plan, worked the cases
by hand and with small decks of its own on the kit's devices, and did not run the full CMFB loops.

Rows R4.1 to R4.5, R4.11 and R4.12 are the circuit and bench faults of the second review, which read
the built project at commit f5b1697. R4.6 to R4.10 and R4.13 concern the drawing of the core and the
long mismatch record; the core is now drawn, and R4.6 (node wiring) and R4.8 (script length) stay
partly open. Rows R5.1 to R5.6 come from the review
of the common tail in pp_gm, held before it was built by a reviewer who read only the specification
and the changed plan. It worked the cases on one gm unit in decks of its own (schematic, ideal bias,
vcm and CMFB), with I_t taken from a fit to two of the plan's readings, and did not run the filter.

Rows R6.1 to R6.5 are the faults of the third review, which read and ran the common-tail filter at
commit 9d1d687 (schematic and extracted runs at one corner, no mismatch, the filter bench's replayed
decks, and a fresh clone run as a new user would).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The block diagram gave the cross-coupling the opposite sign to the node equations, so a netlist
       drawn from it passes -2 MHz and rejects +2 MHz.
     - blocker
     - The sections follow the node equations: -Gx into node 1I from 1Q, +Gx into 1Q from 1I, a
       negative cell having its input wires crossed. AC drive of Q is ac 1 -90.
     - ``filter`` at tt prints ``irr_db``, which must be positive and near the ideal 36.1 dB. The
       known-answer test ``filter-1`` runs the filter bench's own measurement on an ideal complex
       filter (36.14 dB), and ``filter-3`` shows that the wrong sign fails the run. The sign-off run
       reads 35.6 dB at tt (schematic).
   * - DR2
     - At ss, 1.71 V and 85 C with high R and C, trimming only the bias resistor with T = 0.5 nearly
       doubles every overdrive and pushes the loads into triode.
     - blocker
     - The trim shorts the same segment pattern in the bias resistor and in every degeneration
       ladder, so T = gm Rs stays fixed and gm rises only as G must.
     - Row ``headroom`` (``im3.sat_margin_mv`` at ss, -40 C and 85 C, at the centred code): 58 mV at
       ss, 85 C in the sign-off run (schematic). The noise bench prints its trim code.
   * - DR3
     - Noise referred by the quadrature gain alone reads sqrt(2) low, and ngspice's inoise from one
       source reads higher still.
     - major
     - ``noise_uvrms`` is sqrt(2) times the output noise of I over abs(H+), never inoise. Gin is 6 units.
     - Known-answer test ``noise-1`` (resistor noise on I and Q through a complex summer, against the
       closed-form integral) and the ``noise`` bench at ss, 85 C.
   * - DR4
     - Binary series segments make R linear in code, so the top codes step 6.6 % in G over a range of
       0.70 to 1.40.
     - minor
     - Range narrowed: R(code) = (33 - code) r_s, a fixed 18 r_s and segments of 1, 2, 4 and 8 r_s,
       so the largest step is 1/18 (5.6 %).
     - The ``filter`` bench with ``trim_sweep=1`` (``make sim-typ`` and ``make corners``) prints fc
       at all 16 codes (``fc_mhz_codeN``) and ``fc_step_max_pct`` (4.9 % at tt, schematic), and the
       ``centre_frequency`` row holds at every corner (1.954 MHz worst, ss).
   * - DR5
     - Under a constant-gm bias the overdrive scales with gm over mobility, so IM3 is worst at -40 C
       with low passives.
     - major
     - T fixed by the trim; IM3 budgeted at ss, -40 C.
     - ``im3`` at every corner (-38.3 dBc worst, ss, schematic); the crossings run once outside CI by
       ``make crossings``, kept in ``runs/crossings.log``.
   * - DR6
     - The strobe came in the last cycle of each hold and left the tester 20 ns.
     - major
     - Each mode lasts 2 x hold_cycles, strobe high for the second half (``rtl/pp_sequencer.sv``).
     - The cocotb bench (``benches/sequencer/test_sequencer.py``, bench ``sequencer``) runs
       hold_cycles of 1, 200 and 65535 and checks in every mode that strobe rises exactly
       hold_cycles after the mode began, stays high hold_cycles while the mode holds, and that the
       mode lasts 2 x hold_cycles. It reads ``failures = 0`` around the filter model. A copy that
       raises strobe in the first half of each mode reads 49 failures, and the planted fault
       ``sequencer_mode_skipped`` 38.
   * - DR7
     - At ss and -40 C the PMOS load gates sit near 0.32 to 0.45 V, below what an NMOS-input DDA can
       reach.
     - blocker
     - pp_cmfb drives NMOS correction sinks at its node (about 15 % of the node current), whose gate
       stays inside the DDA's output range at every corner.
     - ``cmfb_loop`` at every corner prints the control voltage and the common-mode error of both
       loops.
   * - DR8
     - With the CMFB on every load gate, the second pole at those gates falls below the loop's
       unity-gain frequency (42 degrees).
     - major
     - Partial control through the sinks, a low-impedance control node (a diode that the sinks
       mirror) and a grounded part of each node capacitance.
     - ``cmfb_loop`` at tt, ss and ff at the centred code: 61.1 degrees worst (ff, schematic).
   * - R2.1
     - A plain im3 deck runs at the mid code, so IM3 and headroom can pass in an untrimmed filter
       while the trimmed one fails (at ss and 85 C the centred code raises the overdrive by a further
       30 %).
     - major
     - Every filter bench (filter, offset, noise, im3, lowpass, cmfb_loop) runs the same trim
       search first and prints ``trim_code`` and ``fc_mhz``.
     - Each bench's own output; the trim search is covered by ``trim-1`` to ``trim-4``.
   * - R2.2
     - CMFB stability measured at one amplifier: node 1 carries 29 units and no pin, node 2 carries
       23 units and the 0.2 pF pins, so the two loops differ.
     - major
     - ``cmfb_loop`` opens one CMFB in section 1 and one in section 2 inside the complete filter
       and reports the lower loop gain and the lower phase margin.
     - ``cmfb_loop`` at every corner.
   * - R3.1
     - Input-referred noise read 241 uVrms at ss, 85 C (code 15) against the specification's 150. The
       cells' noise factor was near 10: CMFB sinks near weak inversion 30 % of the output noise power,
       loads 26 %, pairs 19 %, tails 16 %, and the passband gain fell to -1.9 dB there.
     - blocker
     - Attempt 2 (sizing): CMFB share 0.07 I_t, sinks and diode L 0.5, pairs W 1.25 L 2.5 (206.1 uVrms).
       Attempt 3 (reviewed change, rows R3.7 to R3.10): degenerated CMFB sinks and 11 grounded node
       capacitor units a side (195.3 uVrms). Still missed; the remaining noise sits in loads, pairs,
       tails and ladder, whose gm/I is set by the headroom at 1.71 V, and the C and G that 150 uVrms
       needs cost about 950 uA of cell current. Open in ``signoff/pending`` with its best figure.
     - ``make noise-breakdown`` (known-answer tests breakdown-1 to breakdown-5 and
       test_noise_breakdown.tcl) and the ``noise`` row; the three attempts are in doc/design_notes.md.
   * - R3.2
     - At ss with 16 mismatch samples, every offset run reached its operating point only through
       ngspice's transient fallback, several times a run (gmin and source stepping fail), which could
       hide a bias or CMFB loop settled in a wrong state.
     - major
     - The cause is the four CMFB loops, not the bias: the fallback came with vbn, vbp and vcm forced
       by sources too. benches/lib/filter_fixture.sp gives nodesets on the bias nodes, the eight node
       voltages and the four CMFB lines, with the reason beside them.
     - offset with 16 samples at ss and at tt, and filter with 16 samples at tt: no "Transient op
       started" in any run log (schematic).
   * - R3.3
     - The crossings sat outside CI although the CMFB loop gain at ss, 85 C, 1.71 V with high passives
       had almost no margin, and the trim sat at codes 0, 0 and 15 at three crossings with no code to
       spare for mismatch.
     - major
     - signoff/crossings.toml holds the crossings, with rows for the CMFB loop gain (at least 30 dB)
       and phase margin (at least 45 deg) at ss, 85 C, 1.71 V, high passives. A ladder with R linear in
       code needs a 7.1 % top fc step to leave a code to spare at every crossing, against 6 %, so the
       trim range stays open in ``signoff/pending``.
     - ``signoff run signoff/crossings.toml``: 31.6 dB and 57.1 deg (CI run of e81ca1c, extracted section 1). The trim analysis in
       doc/design_notes.md uses the fc of all 16 codes in runs/crossings.log.
   * - R3.4
     - The start-up bench timed only the settling of the load currents to their own final values, so
       a bias that never starts (injector gate on vss: vbn 0.053 V, 2.2 pA a tail at tt) read 0.051 us
       and passed.
     - major
     - The bench takes the started state at its corner from an operating point with nodesets on the
       bias; the end of the run must lie within 2 % of both load currents and 10 mV of vbn and vbp, or
       the run's length stands as the start-up time.
     - Known-answer tests startup-5 to startup-8 (a bias that never starts, states 5 % and 20 mV off,
       no started state given); the planted fault ``startup_injector_off`` on the ``bias_startup``
       row.
   * - R3.5
     - The lowpass bench drove I and Q together with a complex tone, which a complex filter passes
       equally with the cross-coupling on or off, and the offset bench drove dc 0 against vcm, which a
       stuck inputs_short reads the same.
     - major
     - lowpass drives I alone and Q alone and fails above -40 dB of leakage between the channels;
       offset repeats its run with 50 mV on the pins and fails when more than 0.5 % of it reaches the
       outputs.
     - Known-answer tests lowpass-3 to lowpass-6 and offset-3 to offset-7; at tt -180.8 dB with the mode
       taken and -7.4 dB without it, 2e-10 % of the pin step with the inputs shorted and 8.1 % without
       (schematic).
   * - R3.6
     - The 16 tt mismatch samples of the filter bench drew 651 to 753.8 uA, from the bias core's current
       mismatch (5.7 % sigma of the tail current).
     - minor
     - Core pair devices of W 6, L 12 and PMOS mirrors of W 16, L 8: 1.75 % sigma. The bias moved to
       the kit's fixed-width res_high_po_0p69 and _0p35.
     - filter with 16 samples at tt: 684.0 to 728.1 uA, mean + 3 sigma 741.5 uA (schematic).
   * - R3.7
     - Degenerated sinks at 444 kOhm units (changed plan): at ss, 85 C, code 15 the control voltage
       reaches 0.75 V against an amplifier output limit of 0.90 to 0.97 V, so the sinks can draw only
       1.9 to 2.2 times their nominal current, not the 4.6 times the plan claimed.
     - major
     - Degeneration halved to 222 kOhm units. The cmfb_unit bench measures the reach (the extra load
       current that raises the common mode by 50 mV): 1.97 times nominal at ss, 85 C, the same as
       without the resistors, so the amplifier's current sets it.
     - cmfb_unit at tt, ss and ff at 85 C and ss at -40 C (schematic). Not a sign-off row: the reach is
       not in the cmfb_loop bench.
   * - R3.8
     - The changed plan quoted 59.5 degrees of CMFB phase margin from 12 grounded capacitor units at tt
       while it built 11, and gave no other corner; the control pole falls by 1 + x, most at -40 C.
     - minor
     - Built with 11 units and run at tt, ss and ff at -40 C and 85 C and at ss, 85 C with high
       passives: at least 31.6 dB and 59.6 degrees.
     - cmfb_loop at every corner and the crossings row of ``signoff/crossings.toml``.
   * - R3.9
     - The sink noise ratio in the changed plan (0.26 and 0.32) did not follow from its own formula,
       which left out gamma and body effect (0.40 and 0.49 from the formula).
     - minor
     - The plan quotes a single-unit deck (0.20 at tt, 0.18 at ss, 85 C) and the filter's measured drop.
     - ``make noise-breakdown`` at ss, 85 C: sinks 14.5 % before and 4.8 % after (schematic).
   * - R3.10
     - The plan's resistor area (900 um2) was low and its MIM growth (8 units a node) high; a folded
       resistor drawn in segments comes out about 3 % high, which would shift the sink mirror ratio.
     - minor
     - One straight piece for each CMFB resistor; area figures corrected in doc/plan_changes.md.
     - The drawn section 1 (``make core``), LVS against the schematic.
   * - R4.1
     - Split tails put 22.8 % of the output noise power at ss, 85 C into the tails, as much as the
       pairs, because tail noise reaches the output through T/(1+T), about 0.5.
     - major
     - One NMOS tail at the midpoint of a symmetric ladder, two half-ladders each with its own trim
       switches and half the DC current (noise attempt 4, reviewed first as R5.1 to R5.6). The fixed
       part of the ladder went from 16 to 15 r_s, so ss, 85 C trims to code 14 with a spare code.
     - noise at ss, 85 C, section 1 extracted: 171.6 uVrms at code 14 against 195.9 with split tails.
       ``make noise-breakdown``: tails 0.00 % against 22.8 %. Headroom (im3 bench, section 1
       extracted) 131.5 mV at ss, 85 C and 214.9 mV at ss, -40 C. The crossings of
       signoff/crossings.toml. Recorded in doc/design_notes.md, "Attempt 4: one common tail".
   * - R4.2
     - The noise row's pending text said that 150 uVrms needs 1.7 times the cell current and called its
       figure schematic, while CI runs it with section 1 extracted.
     - minor
     - The text is written from attempt 4's run with section 1 extracted: 171.6 uVrms, 1.31 times the
       cells' current needed, near 840 uA at tt. The locked row carries out_of_reach.
     - signoff/pending, read against the noise run of signoff/phonepolyphase.toml at ss, 85 C.
   * - R4.3
     - The bias copies M8/M7 (m = 7, 19.9 uA) and M5/M6 (4 I_t, 10.9 uA) spent 31 of 677 uA on
       settling speed while start-up took 1.28 to 2.20 us against 5 us.
     - minor
     - Both copies at 2 I_t. The vbp kick device goes from L 0.5 to L 1, so the smaller copies settle
       without undershoot.
     - idd at tt 657.2 uA (filter bench, section 1 extracted). bias_startup at ss, tt and ff, worst of
       codes 0 and 15: 3.31, 2.36 and 2.70 us (schematic). doc/plan_changes.md names the runs.
   * - R4.4
     - spice/pp_section1.spice carried no wiring, so every schematic run of section 1 left out about
       0.5 pF of differential wiring a node. The pole of node 1 at tt, code 9 read 2.199 MHz on the
       schematic against 2.013 MHz extracted (section1 bench).
     - minor
     - ``make wiring`` sums the extraction's wiring capacitors of section 1 into the generated
       spice/pp_section1_wiring.spice, and make netlist places them inside pp_section1 in
       build/netlist/pp_section1_wired.spice, which the decks include. The LVS view stays without
       them. Capacitors inside the cells are left out.
     - Tests wiring-1 to wiring-10 (known split of kept, moved and left-out capacitors, bad input,
       committed file equal to the generator's output). The schematic with wiring against the
       extraction, common-tail cells: pole 2.010 against 2.011 MHz (tt, code 9), noise at ss, 85 C
       169.4 against 171.6 uVrms, CMFB loop gain 30.67 dB both, phase margin of node 1 66.1 against
       55.5 deg. The phase margin still reads high on the schematic, because the CMFB amplifier's own
       nodes carry wiring that a view at the section's level cannot reach (README, "Layout").
   * - R4.5
     - atest_sel = 3 put vbn itself, the gates of about 220 tails, on a pin, where a tester's 100 pF
       would put a pole near 140 kHz on the whole filter's bias.
     - minor
     - At sel 3 the pins carry copies: a tail device from vbn into a diode, and a copy of vcm. The lines
       never reach the pins.
     - Row ``testpin_gain_shift`` (testpin bench, 100 pF and 10 MOhm on each pin): 0.0000007 dB at tt
       against 0.1 dB. The same bench on the cells of c730f20 reads 53.9 dB, because the pin pulls vcm
       to 0.45 V. Tests testpin-1 to testpin-5 and generated-4. The settling of the pins into 100 pF was
       not simulated.
   * - R4.6
     - Section 1 covers 990,300 um2 against about 40,000 um2 of devices and MIM plates, and its 2.2 mm
       straps add about 0.5 pF a node.
     - major
     - Both sections are drawn by layout/pp_sections.tcl: one gm unit cell of 20.0 um x 64.5 um in two
       rows a channel, compact CMFB, sink and switch blocks, and the MIM array beside them. Section 1 is
       149,882 um2 and section 2 132,441 um2 (lvs area figures, signoff run of section1.toml and
       section2.toml at commit 9afd578). Node wiring is still unmet, 650.6 to 657.3 fF a side in section
       1 and 564.7 to 573.6 fF in section 2 against 200, and stands in signoff/pending with its recorded
       drawings: about 310 fF a node is the MIM array (125 fF of it the units' own parasitics, the rest
       lines at 0.8 um pitch, which capm.11 and met3.3d leave no room to widen) and about 300 fF the rows,
       trunks and blocks.
     - Rows ``section1_area`` and ``section2_area`` (met), ``section1_node_wiring`` and
       ``section2_node_wiring`` (unmet, pending), all read from the extraction.
   * - R4.7
     - The grounded MIM groups are paired gp with gn through the centre, so their centroids sit off the
       array centre, and the planted fault mim_grounded_pair is the correct pairing.
     - major
     - Every group is its own pairs through the array centre and, where its count is odd, one triplet
       whose offsets add up to zero (section 1: 8 + 8 floating and 15 grounded a side in 9 x 11 units;
       section 2: 9 + 9 and 11 in 9 x 9). scripts/section_layout.tcl reads each unit's position from
       signoff's flat.ext and gives the labelled nets their names back through the labels of the two GDS
       files; all eight centroids of both sections sit 0.0000 um from the centre (commit 9afd578). The
       fault mim_grounded_pair is gone. mim_map_swap swaps two letters of section 1's typed map (LVS
       matches, Ign and Qgn move 1.34 um) and mim_half_not_antiparallel straps the B halves like A.
     - Rows ``section1_mim_centroid`` and ``section2_mim_centroid`` (at most 0.5 um); faults
       mim_map_swap (caught by the centroid row) and mim_half_not_antiparallel (caught by LVS) in
       section1.toml; tests centroid-known-1 to fails-no-capacitors of the reader.
   * - R4.8
     - layout/pp_section1.tcl is a generator (parser, track allocator, slot assigner), not a script
       for this core.
     - major
     - Partly. layout/pp_sections.tcl places the unit cell, the blocks and the array explicitly, with the
       MIM maps and the array's line orders typed; it has no netlist parser, router or slot assigner.
       It is 1064 lines, not short, beside the drawing procedures that it shares with the bias script
       (layout/drawing.tcl), and the blocks still place their PMOS line by a loop that moves a device
       right until its lanes clear the NMOS lanes. pp_bias is drawn by layout/pp_bias.tcl (555
       lines) with its rows typed as device lists.
     - read at review.
   * - R4.9
     - Every column and strap bank puts p first, so n carries 11 to 12 % more wiring.
     - minor
     - p and n alternate their order from row to row, the node trunks stand between the vss and vdd
       trunks, and the array's line orders are typed per channel from extractions. p against n is 1.02 %
       and 1.26 %, I against Q (side by side) 0.37 % and 0.49 % in sections 1 and 2 (commit 9afd578).
     - Rows ``section1_wiring_pn``, ``section2_wiring_pn`` (at most 2 %), ``section1_wiring_iq``,
       ``section2_wiring_iq`` (at most 1 %); tests wiring-known and wiring-ratios-both-orders.
   * - R4.10
     - doc/layout.md describes an older array.
     - minor
     - doc/layout.md is written from the present scripts and the signoff runs of commit 9afd578.
     - read at review.
   * - R4.11
     - No test ran the IM3 bench's own stimulus, so a tone amplitude of 35 mV read -49.4 dBc against
       -36.8 and passed every test. The filter bench's tone sources were retyped in the test cases.
     - major
     - The tone sources are in benches/lib/tone_sources.sp, which filter.sp, im3.sp, testmode.sp,
       testpin.sp and the test cases include. A second tone swapped to -f is refused by post/im3.tcl.
     - im3-known-1 (an ideal complex filter and a known cubic through the bench's own stimulus and
       post/im3.tcl, against the product level computed in the test), im3-known-2 (35 mV reads 12 dB
       under it), im3-known-3 and im3-known-4, im3-post-1 to im3-post-3 (missing, garbled and empty
       tables fail), margin-1 to margin-7 (sat_margin_mv on a typed table, a missing probe fails).
   * - R4.12
     - bias_startup tied the trim to code 9, while the filter runs at 13 at ss and 2 at ff: at ff code 2
       took 1.98 us against 1.50 reported, at ss code 0 took 2.77 us.
     - minor
     - The code is a bench parameter. The bench times codes 0 and 15 at every corner, and the row takes
       the worse.
     - Row ``bias_startup``; tests startup-9 to startup-13 (the worse of two codes in either order, a
       code that never starts, a missing code).
   * - R4.13
     - runs/mc_long.log predates section 1's drawing and the ladder of 16 units.
     - minor
     - `make mc-long` rerun with the three blocks extracted; its first line names them and every failed
       run is listed. Two ss samples at the bottom of the CMFB range (16.4, 25.8 dB) led to eight-unit
       vbp copies in pp_bias; all 200 samples now hold.
     - runs/mc_long.log (commit 3b87d13); rows ``power_up_swing`` and ``power_up_image_rejection``.
   * - R5.1
     - CMFB loop gain of the common-tail cell at ss, 85 C, 1.71 V, high passives with section 1
       extracted: 27.63 dB against 30 at code 15. The L 1 tail unit carries 0.94 of its diode current,
       G falls 1.4 %, the trim steps to code 15, and there I_t and vcm rise and the load margin falls
       from 140 to 99 mV (review decks), which costs the node impedance.
     - major
     - The fixed part of the ladder is 15 r_s instead of 16, so that corner trims to code 14 again.
       The tails' own 2.7 dB of loop gain (against ideal tails) is not recovered.
     - cmfb_loop at ss, 85 C, high passives (crossings.toml), section 1 extracted: 30.67 dB, 55.9 deg
       at code 14. The load margin is not printed beside the loop gain, as the review asked.
   * - R5.2
     - The CMFB sinks take the difference of the load and pair currents, 0.07 I_t nominal. With L 1 on
       the tail and on the vbp copy M7 both currents depend on Vds, and the review decks put the sink
       current near 2 times nominal at ff, 85 C, 1.89 V, code 1, at the reach that was measured with
       split tails.
     - major
     - Open. M7 stays on the tail unit (L 1), so the loads keep tracking the tails. cmfb_loop at every
       corner and crossing prints ctl, which stays inside the amplifier's output range in those runs
       (0.751 V at ss, 85 C, code 14). The cmfb_unit bench, which measures the reach, still models a
       split-tail node and was not rerun.
     - cmfb_loop at every corner and at the crossings. Open until cmfb_unit is redrawn for a common-tail
       node and run at ff and ss, 85 C, 1.89 V, codes 0, 1 and 15.
   * - R5.3
     - Pair and tail saturation at 1.71 V: the least tail margin is 114 mV at ss, 85 C, high passives,
       code 15 (review decks), and the drop across a half-ladder is largest at code 15 in the filter
       but at code 0 on the gm_unit bench, which holds I_t fixed.
     - minor
     - The headroom row takes I_t from pp_bias in the filter, at the chosen code. The probe tests
       headroom-1 and headroom-2 describe the common tail.
     - Row ``headroom`` at ss, -40 C and 85 C (131.5 and 214.9 mV, section 1 extracted);
       test_headroom.tcl. Codes 0 and 15 are not forced in the filter run.
   * - R5.4
     - Each half-ladder now carries DC current, so one open trim switch gives an offset of I (R_p - R_n):
       11.8 mV (bit 0) to 96.6 mV (bit 3) at ss, 85 C, code 15 (review decks). The random part from the
       resistors is about 0.28 mV, against about 1.7 mV from the two split tails.
     - note
     - Both halves take the same four trim lines in the netlist and in the layout. The mismatch runs
       of the offset bench hold the row.
     - offset with mismatch samples in CI; LVS of section 1 ties the halves' switches to their lines.
       A planted fault of one half's bit on the wrong line is not built.
   * - R5.5
     - IM3 of the common-tail cell at the ss, -40 C, low-passives crossing could neither be shown to
       fail nor to pass from one unit; the margin there was 0.83 dB.
     - minor
     - None beyond the ladder change of R5.1.
     - im3 at that crossing, section 1 extracted: -32.2 dBc at code 1, 0.22 dB inside the row; ff,
       -40 C: -33.0 dBc.
   * - R5.6
     - The bias loop and start-up with the L 1 copies were not run by the review.
     - note
     - Copies at 2 I_t on the tail unit, the kick sink MJ at L 1.
     - bias_startup at ss, tt and ff, codes 0 and 15: worst 3.95 us at ss against 5 us (schematic).
       The crossings of bias_startup run in ``make crossings`` only.
   * - R6.1
     - CI took 77.9 min on 8 cores with one of three blocks extracted; one filter run at tt was 231 to
       250 s of ngspice, 80 % of it in two 8 us tone transients at a 2 ns step, and every run held
       1.1 GB, so three extracted blocks would pass the 120-minute CI limit.
     - major
     - The filter bench takes image rejection and gain from two AC runs at 2 MHz at the chosen code (Q
       at -90 and +90 degrees) and the supply current from a 2 us transient without tones. The tones
       stay in the bench filter_tone at tt, ss and ff without mismatch, with the row
       image_rejection_methods on the two methods' difference (at most 0.1 dB). KLU in the fixture for
       AC and transient runs, never for .noise. Runs: 35.7484 dB by AC against 35.7491 by tones at tt,
       79 s of ngspice against 240 s (commit ad98b6f, section 1 extracted).
     - Tests filter-1 to filter-7, ac-1 to ac-6 and tone-bench-1 to tone-bench-4 (test_measure.tcl);
       row image_rejection_methods (0.0032, 0.0042 and 0.0028 dB at tt, ss and ff in the CI run of
       4ea09f1). That CI run took 26.5 min on 8 cores with section 1 extracted, and its bench-by-bench
       times and the peak memory of a run (about 1.2 GB) are in the README's run-time section.
       ``make sim-typ`` from a fresh clone took 3.6 min against the aim of 3.
   * - R6.2
     - Every operating point of the filter benches converged only by gmin stepping, and the offset
       bench at ss fell back on a transient operating point in most of its mismatch runs.
     - major
     - Nodesets of all 369 nodes of the filter, fitted on vdd, temperature, trim code and test mode from
       25 operating points (``make nodesets``, scripts/nodesets.tcl), and the same for pp_filter_core
       in the CMFB loop benches. The transient fallback is switched off (``optran``), so a point that
       would need it fails the run. The project's last CI logs were not kept. A baseline run of the
       offset bench at ss with 4 samples (commit 9d1d687) stepped gmin at all 24 points and fell back
       at 13.
     - scripts/op_count.tcl with test_op_count.tcl; test_nodesets.tcl. Runs at commit 4b0e988: filter
       (no mismatch), offset and lowpass (4 samples) at tt, ss and ff, 162 operating points, none
       stepped; cmfb_loop at tt, ss, ff and two crossings (commit bd17ed6), 46 points, none stepped.
       CI run of 4ea09f1: all 865 operating points of signoff/phonepolyphase.toml (16 samples a corner)
       and the 19 of crossings.toml by plain Newton. The section-1 bench of core.toml, which has no
       nodesets, still steps gmin at its 6 points. Open: the nodesets are fitted at typical process,
       and ``make crossings`` still stepped gmin (and at ff_cold the sources) at some points of the
       filter, im3 and cmfb_loop benches at ff_cold and tt_cold, with no transient fallback.
   * - R6.3
     - The locked noise row held its out_of_reach records as text, while signoff reads them as files,
       so the row ended in an error and the pending row blamed the tool.
     - minor
     - The lock names doc/noise/attempt1.md to attempt4.md, one record an attempt with its change, run,
       figure and breakdown. The pending row gives the row's own reason.
     - The noise row in the CI run of 4ea09f1: 171.49 uVrms, printed as unmet and recorded out of reach
       with the four records.
   * - R6.4
     - The headroom row read only the pairs and tails, while the PMOS loads have the least margin at ss,
       85 C, 1.71 V, high passives.
     - minor
     - The im3 bench prints load_margin_mv, the least abs(Vds) - abs(Vdsat) of the PMOS loads and of
       the CMFB sinks and their cascodes of both sections, beside sat_margin_mv. Rows load_headroom (ss
       at -40 and 85 C) and load_headroom_crossings (ss_hot_high and ss_cold_low). It read 93.4 mV at
       ss, 85 C, code 14, against the review's estimate of about 90 (commit 2db7d29, section 1
       extracted).
     - Tests headroom-5 to headroom-8 and margin-8 to margin-15; the two rows.
   * - R6.5
     - IM3 at ss, -40 C, low passives read -32.25 dBc against -32, and the CMFB loop gain at ss, 85 C,
       high passives 30.67 dB against 30.
     - minor
     - The fixed part of the pp_gm ladder is 13 units of 4.407 kOhm in place of 15 of 3.856 kOhm, the
       same resistance at code 14 and 6.4 % more at code 1, so the cold corners get more degeneration;
       the pp_cmfb diode resistor is 1.1 times larger, for 1.1 times the amplifier gain. IM3 at the
       cold crossing -33.72 dBc (code 2), loop gain at the hot crossing 31.72 and 31.40 dB with 50.8 and
       62.1 deg (commit 55be100, section 1 extracted). Noise 171.49 uVrms, supply current 657.3 uA.
     - Rows im3_cold_low, cmfb_loop_gain_hot_high and cmfb_phase_margin_hot_high of crossings.toml in the
       CI run of 4ea09f1 (-33.72 dBc, 31.40 dB, 50.77 deg); design notes, "Crossing margins". The
       largest trim step at tt grew to 6.28 % against the plan's 6 % (design notes, "CI on the AC and
       nodeset benches").
