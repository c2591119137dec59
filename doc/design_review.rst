Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below is kept
with its failing case, its severity, the fix taken and the test or run that covers it. A finding whose
part is not built yet stays open and is listed in ``signoff/pending``.

Rows R3.7 to R3.10 come from the review of the changed CMFB (degenerated sinks, doc/plan_changes.md),
held before it was built. The review read only the specification and the changed plan, worked the cases
by hand and with small decks of its own on the kit's devices, and did not run the full CMFB loops.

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
