# phonepolyphase datasheet

phonepolyphase is the channel-select filter of a low-IF 2.4 GHz receiver on SKY130. It takes the
differential I and Q outputs of the mixers and passes the channel at +2.00 MHz with a 1 MHz band, while
the image at -2 MHz is rejected inside the filter. It is a second-order complex gm-C bandpass: a
0.5 MHz Butterworth lowpass built from two lossy gm-C integrators a channel, shifted to +2 MHz by
cross-coupled transconductors between I and Q. A 4-bit trim sets the centre frequency, and a small test
sequencer steps the filter through three tester modes.

## Block diagram

```
             +---------------- pp_section1 ----------------+   +-------- pp_section2 --------+
 in_i -[sw]--+-[Gin 6]-> (1I) --[G 3]-------------------------+-> (2I) -----------------------+--> out_i
             |           ^  |  [-G 3 on itself]  [CMFB]      |    ^ |  [-G 3 on itself] [CMFB] |
             |           |  +--[+Gx 17]--> (1Q)              |    | +--[+Gx 17]--> (2Q)        |
             |           +-----[-Gx 17]--- (1Q)              |    +----[-Gx 17]--- (2Q)        |
             |           ^-----[-G 3]------------------------------- (2I)                       |
 in_q -[sw]--+-[Gin 6]-> (1Q) ... the same with I and Q exchanged and the sign of Gx changed ...+--> out_q
             +---------------------------------------------+   +-----------------------------+
 pp_bias (constant-gm, start-up, trim[3:0], vcm replica) -> vbn, vbp, vcm to every cell
 pp_testmux (atest_sel[1:0]) -> atest_p, atest_n
 pp_sequencer (clk, rst_n, start, hold_cycles) -> xcouple_off, inputs_short, strobe, busy, error
```

The numbers are unit cells of pp_gm, a source-degenerated NMOS pair with PMOS current-source loads and
one common tail at the midpoint of its degeneration ladder.
Each node has a floating MIM capacitor, a grounded part and its own CMFB amplifier. The trim shorts the
same res_high_po segments in the bias resistor and in every cell's degeneration, so the centre
frequency moves by about 5 % a code while gm Rs stays fixed. The switches marked sw (pp_tgate) put the
Gin inputs on vcm when inputs_short is 1, and further switches put the Gx inputs on vcm when
xcouple_off is 1.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| in_i_p, in_i_n, in_q_p, in_q_n | input | differential I and Q from the mixers, common mode at vcm |
| out_i_p, out_i_n, out_q_p, out_q_n | output | node 2 of I and Q, for a next stage of about 0.2 pF a pin |
| vcm | output | common-mode reference for the mixers, high impedance, 2 pF on chip |
| trim[3:0] | input | centre-frequency trim, static, code 15 the highest frequency. The code is chosen at the part's own supply and temperature, as in the characteristics below; a code chosen at 27 C and then held leaves the 1.90 to 2.10 MHz window at ss, -40 C |
| xcouple_off | input | 1: cross-coupling off, two real lowpass channels |
| inputs_short | input | 1: the Gin inputs leave the pins and go to vcm |
| atest_sel[1:0] | input | 0 open, 1 outputs I, 2 outputs Q, 3 copies of vcm and vbn |
| atest_p, atest_n | output | analog test pins for DC and slow measurements. With atest_sel at 1 or 2 a tester's load on the pins loads node 2 and changes the passband, so the pins serve DC readings such as the shorted-input offset, and the test modes' tones are read at out_i and out_q |

pp_sequencer drives xcouple_off and inputs_short on chip.

| Port | Direction | Description |
|---|---|---|
| clk | input | 50 MHz |
| rst_n | input | asynchronous reset, active low, returns the filter to normal mode |
| start | input | a rising edge starts a test |
| hold_cycles[15:0] | input | cycles of settling, and of strobe, in each mode, taken at start |
| strobe | output | high while the tester measures |
| busy | output | high from start to the end of the last strobe |
| error | output | high for one cycle after a start with hold_cycles of zero |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| Input common mode | vcm (1.19 V at tt) |
| Source impedance of the mixers | 2 kOhm a pin |
| Load | 0.2 pF on each output pin, up to 100 pF and 10 MOhm on each test pin |
| Input level | 20 mV peak differential on each channel for image rejection, 70 mV a tone for IM3 |
| Process corners | tt (1.8 V, 27 C), ss (1.71 V, -40 C, high R and C), ff (1.89 V, 85 C, low R and C) |

## Electrical characteristics

The transistor figures come from the whole CI run on a clean clone of commit 7715a1a. Both sections and
the bias are simulated from their extracted layouts (Magic, capacitance only), and the switches, the
test mux and the top level from their schematics. Image rejection and gain come from AC runs at 2 MHz at
the chosen code; the bench filter_tone checks them against the 20 mV tones at tt, ss and ff. The
test-mode rows come from `make testmode` on the cells of 4ea09f1, with section 1's earlier drawing, and
were not rerun on the drawn core.

| Row | Limit | Typical | Worst | Where (worst) | View |
|---|---|---|---|---|---|
| Image rejection, no mismatch | at least 28 dB | 36.13 dB | | tt | extracted |
| Image rejection, 16 mismatch samples a corner | at least 28 dB (stretch 33) | | 34.06 dB | ss | extracted |
| Image rejection, tones against AC, no mismatch | at most 0.1 dB apart | 0.003 dB | 0.005 dB | ss | extracted |
| Output swing over the last 10 us of 100 us after a 1 us supply ramp from zero, no input, 38 samples | at most 3 mV | | 0.000023 mV | ss | extracted |
| Image rejection of 20 mV tones after that power-up, 38 samples | at least 28 dB | | 34.11 dB | ss | extracted |
| Passband gain at +2 MHz | -4 to 1 dB | -0.15 dB | -0.32 dB, +0.20 dB | ff (lowest), ss (highest) | extracted |
| Centre frequency at the code chosen at the corner's own supply and temperature (a code chosen at 27 C and then held leaves the window at ss, -40 C) | 1.90 to 2.10 MHz | 1.980 MHz (code 9) | 2.033 MHz | ff, code 4 | extracted |
| Offset, shorted inputs, 16 samples a corner | at most 15 mV | | 7.64 mV | ff | extracted |
| Input-referred noise, 1.5 to 2.5 MHz | at most 150 uVrms | | 170.29 uVrms, unmet | ss, 85 C, code 14 | extracted |
| IM3, 2 x 70 mV at +1.9 and +2.1 MHz | at most -32 dBc (stretch -38) | -42.56 dBc | -35.68 dBc | ss | extracted |
| Headroom of pairs and tails | at least 0 mV | | 129.5 mV | ss, 85 C | extracted |
| Headroom of the loads and CMFB sinks | at least 0 mV | | 93.0 mV | ss, 85 C | extracted |
| Supply current | at most 750 uA | 674.6 uA | 674.6 uA | tt | extracted |
| I/Q gain match, cross-coupling off, 16 samples | at most 0.3 dB | | 0.114 dB | tt | extracted |
| CMFB loop gain, lower of sections 1 and 2 | at least 30 dB | 39.11 dB | 38.43 dB | ff | extracted |
| CMFB phase margin, lower of sections 1 and 2 | at least 45 deg | 53.20 deg | 46.18 deg | ss, node 2 | extracted |
| Bias start-up at codes 0 and 15, 1 us and 100 us ramps | at most 5 us | | 2.39 us | ss, 1 us ramp | extracted |
| Passband gain shift, test pins at sel 3 with 100 pF | at most 0.1 dB | | 0.000006 dB | ff | extracted |
| CMFB loop gain at ss, 85 C, 1.71 V, high passives | at least 30 dB | | 31.44 dB | that crossing, code 14 | extracted |
| CMFB phase margin at the same crossing | at least 45 deg | | 47.86 deg | that crossing, node 2 | extracted |
| IM3 at ss, -40 C, 1.71 V, low passives | at most -32 dBc | | -33.27 dBc | that crossing, code 2 | extracted |
| Headroom of the loads and CMFB sinks at both ends of the trim range | at least 0 mV | | 93.0 mV | ss, 85 C, high passives | extracted |
| Model centre frequency against the transistors | within 3 % | | 0.72 % | ss | model against extracted |
| Sequencer bench failures | 0 | 0 | 0 | sequencer bench around the model | model |
| Unknown sequencer outputs after reset | 0 | 0 | 0 | reset test, Icarus | RTL |
| Sequencer setup slack, slow and fast, 5 % derate | at least 0 ns | | 8.337 ns | slow | routed |
| Sequencer hold slack, slow and fast, 5 % derate | at least 0 ns | | 0.105 ns | fast | routed |
| Routing and DRC violations of the sequencer | 0 | 0 | 0 | flow | routed |
| Test mode, passband gain in the normal strobe | -4 to 1 dB | -0.26 dB | | tt, code 9 (make testmode, 4ea09f1) | extracted section 1 |
| Test mode, I/Q gain match in the cross-coupling-off strobe | at most 0.3 dB | 0.005 dB | | tt, code 9 (make testmode, 4ea09f1) | extracted section 1 |
| Test mode, offset in the shorted-input strobe, no mismatch | at most 15 mV | 0.00001 mV | | tt, code 9 (make testmode, 4ea09f1) | extracted section 1 |

The longer mismatch run (`make mc-long`, runs/mc_long.log, 100 samples at tt and at ss, the three
blocks extracted, commit 3b87d13) gives a supply current of 673.6 uA mean and 18.1 uA sigma at tt and
an offset of 6.74 mV at worst. Image rejection holds in every sample, 33.39 dB at worst at tt and
32.90 dB at ss.

## Curves

Every curve is made by `make datasheet` (scripts/datasheet.tcl), which runs the benches of
benches/datasheet/datasheet.toml at tt and the noise breakdown at ss, 85 C into build/datasheet, or
reads a recorded run. The title of each plot names its run and view. The plots below were made on the
cells of commit 4ea09f1, with section 1's earlier drawing extracted and section 2 and the bias as
schematics, and were not remade on the drawn core; the image-rejection plot reads a long mismatch run
older still. The tables above hold the figures of the drawn core.

![Response](pp_response.png)

The response of out_i to a tone on I and Q at the chosen code (code 9 at tt), from an AC sweep with
section 1 extracted. At positive frequencies Q lags I by 90 degrees, and the negative frequencies are
the image side. The passband sits at +2 MHz and the image at -2 MHz lies about 36 dB below it.

![Trim](pp_trim.png)

Centre frequency at every trim code at the three corners, read from runs/corners.log (`make corners`
on the ladder of 13 fixed units, section 1 extracted, the other cells schematic). The grey band is the
1.90 to 2.10 MHz window. Each corner has codes inside it: 9 at tt, 13 at ss and 3 at ff in that run.
The largest step between neighbouring codes is 6.28 % at tt, 6.36 % at ss and 6.05 % at ff.

![Image rejection](pp_image_rejection.png)

Image rejection over the 100 mismatch samples a corner of an earlier runs/mc_long.log (schematic, before
section 1 was drawn), as mean with 3 sigma bars and the worst sample. The log keeps only these
statistics. The plot was not remade from the present record.

![Noise](pp_noise.png)
![Noise breakdown](pp_noise_breakdown.png)

Input-referred noise density at ss, 85 C on the schematic (section 1 with its drawn wiring), as
sqrt(2) times the output noise of I over the passband gain. That is the noise which, put on I and Q
independently, gives the same output noise. The breakdown splits the output noise power of I by device group.
In that run the input-referred total is 169.26 uVrms (171.49 with section 1 extracted in the CI run of that commit),
and section 1 gives 40 % of the output noise power and section 2 60 %. The loads give 45 %, the pairs
31 %, the degeneration 12 % and the CMFB sinks 7 %, and the common tails nothing.

![Two-tone](pp_two_tone.png)

Spectrum of out_i in 100 kHz bins over 10 us with two 70 mV tones at +1.9 and +2.1 MHz, at tt with
section 1 extracted. The third-order products in band fall at +1.7 and +2.3 MHz.

![CMFB loop](pp_cmfb_loop.png)

Loop gain and phase of the CMFB loops of I in sections 1 and 2, by double injection at the output of
each CMFB amplifier, at tt with section 1 extracted.

![Bias start-up](pp_bias_startup.png)

pp_bias with its filter loads starting from a 1 us supply ramp at tt (schematic). The tail current is
that of one of the 220 tails on vbn.

## Test modes

A tester drives clk, rst_n, start and hold_cycles and reads out_i and out_q while strobe is high. With
atest_sel at 1 or 2 a tester's load on the test pins loads node 2 and changes the passband, so the test
pins serve DC readings such as the shorted-input offset, and the test modes' tones are read at out_i and
out_q. After a rising edge of start the sequencer holds normal mode, then cross-coupling off, then
inputs shorted.
Each mode lasts 2 x hold_cycles cycles: the filter settles for the first hold_cycles and strobe is high
for the second. The mode changes on the clock edge that ends the strobe, so a measurement should leave
out the last cycle of each window.

| Mode | xcouple_off | inputs_short | What the tester measures with a +2 MHz tone on I and Q |
|---|---|---|---|
| normal | 0 | 0 | passband gain of I |
| cross-coupling off | 1 | 0 | gains of I and of Q, two real 0.5 MHz lowpass channels (about -24 dB at 2 MHz) |
| inputs shorted | 0 | 1 | DC offset of I and Q |

We use hold_cycles of 200 (4 us at 50 MHz). The slowest poles of the filter have a time constant of
about 0.45 us in every mode, so 4 us is about 9 time constants. The step of the lowpass mode, from the
passband to 24 dB below it, then decays to about 0.02 dB of the new level. `make testmode` checks this
on the transistors: the tone in each window changes by less than 0.05 dB between its first and last
two periods, and the offset by less than 0.5 mV, or the run fails. A window of 4 us holds seven whole
periods of 2 MHz after the last cycle is left out.

The measurement also refuses a run in which a mode did not reach the filter. `make testmode-faults`
holds one mode pin of the filter at a time (runs/testmode_faults.log). With xcouple_off held at 1 the
passband gain reads -24.0 dB instead of -0.26 dB, with it held at 0 the lowpass gains read -0.26 dB
instead of -24.0 dB, and with inputs_short held at 0 the tone reaches the outputs at 0 dB of the
normal gain instead of -74 dB. Each of these runs is refused.

## Layout

The core is drawn in three blocks, each DRC clean in Magic's full rules and the kit's KLayout deck and
matched by netgen LVS. The figures are signoff's, from the runs of signoff/section1.toml,
signoff/section2.toml and signoff/bias.toml in the CI run of commit 7715a1a (extracted).

| Block | Size | Area | MIM groups' centroids | Node wiring a side |
|---|---|---|---|---|
| pp_section1 | 342.1 um x 437.9 um | 149 882 um2 | all eight on the array centre | 651 to 657 fF |
| pp_section2 | 309.8 um x 427.2 um | 132 441 um2 | all eight on the array centre | 565 to 574 fF |
| pp_bias | 166.9 um x 80.3 um | 13 431 um2 | | |

The node wiring misses the plan's 200 fF a side (doc/layout.md). The switches, the test mux and the top
level are not drawn.

![pp_section1](pp_section1.png) ![pp_section2](pp_section2.png)

![pp_bias](pp_bias_layout.png)

## Limitations

- The noise row is unmet: 170.29 uVrms at ss, 85 C against 150 uVrms. Meeting it by larger C and G
  would need about 1.31 times the cells' current, near 840 uA at tt, beyond the supply limit.
- The test pins settle slowly into a tester's 100 pF. Their settling time was not simulated, so a
  tester must wait for the pins before it reads them.
- There is no I/Q or offset trim.
