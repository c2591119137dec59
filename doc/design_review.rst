Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below is kept
with its failing case, its severity, the fix taken and the test or run that covers it. A finding whose
part is not built yet stays open and is listed in ``signoff/pending``.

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
     - The ``filter`` bench prints fc at all 16 codes (``fc_mhz_codeN``) and ``fc_step_max_pct``
       at every corner (4.9 % at tt, schematic), and the ``centre_frequency`` row holds at every
       corner (1.954 MHz worst, ss).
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
     - Each mode lasts 2 x hold_cycles, strobe high for the second half.
     - Open: the sequencer is not built yet (``signoff/pending``).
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
