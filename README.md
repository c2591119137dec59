# phonepolyphase

phonepolyphase is the channel-select filter of a low-IF 2.4 GHz receiver on SKY130: a second-order
complex (polyphase) gm-C bandpass centred at +2.00 MHz with a 1 MHz band. It takes the I and Q outputs
of the mixers and passes only the positive-frequency channel, so the image at -2 MHz is rejected inside
the filter. A second-order Butterworth lowpass (0.5 MHz) is built from two lossy gm-C integrators per
channel, and cross-coupled transconductors between I and Q shift it to +2 MHz.

Every transconductor is a whole number of one unit cell, pp_gm, a source-degenerated NMOS pair with PMOS
current-source loads. One NMOS tail sits at the midpoint of a symmetric degeneration ladder, so its noise
and mismatch stay common mode. A 4-bit trim shorts the same pattern of res_high_po segments in the
constant-gm bias resistor and in both half-ladders of every cell, so gm Rs stays fixed while the centre
frequency moves by about 5 % a code.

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
 pp_testmux (atest_sel[1:0]) -> atest_p, atest_n: open, outputs I, outputs Q, copies of vcm and vbn
```

Each node carries a floating MIM capacitor between its two sides and a grounded part, and one pp_cmfb:
a differential-difference amplifier that drives NMOS correction sinks at its node. The test switches
(pp_tgate) put the Gx inputs on vcm when `xcouple_off` is 1 (two real lowpass channels) and the Gin
inputs on vcm when `inputs_short` is 1.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| in_i_p, in_i_n, in_q_p, in_q_n | input | from the mixers, common mode at vcm |
| out_i_p, out_i_n, out_q_p, out_q_n | output | node 2, for a next stage of about 0.2 pF a pin |
| vcm | output | common-mode reference for the mixers, high impedance, decoupled on chip |
| trim[3:0] | input | centre-frequency trim, static; code 15 is the highest frequency. The code is chosen at the part's own supply and temperature, as in the results below; a code chosen at 27 C and then held leaves the 1.90 to 2.10 MHz window at ss, -40 C |
| xcouple_off | input | 1: cross-coupling off, two real lowpass channels |
| inputs_short | input | 1: the inputs leave the pins and go to vcm |
| atest_sel[1:0] | input | 0 open, 1 outputs I, 2 outputs Q, 3 copies of vcm and vbn |
| atest_p, atest_n | output | analog test pins, for DC and slow measurements. With atest_sel at 1 or 2 a tester's load on the pins loads node 2 and changes the passband, so the pins serve DC readings such as the shorted-input offset, and the test modes' tones are read at out_i and out_q |

## Layout

The three blocks of the core are drawn by Magic Tcl scripts that place every device and strap for this
circuit (`make layout`). layout/pp_sections.tcl draws pp_section1 and pp_section2, one run each: one gm
unit cell of 20.0 um x 64.5 um stands in two rows a channel, I above the MIM array and Q below it as its
mirror image, and each channel has a CMFB block, a sink block with the CMFB's 29 (or 23) sink units as
fingers, and its test switches beside the array. Each section's node capacitors are one array of 11.6 um
MIM units in a ring of dummies, where every group (floating halves A and B, grounded p and n, of I and of
Q) has its centroid on the array centre. layout/pp_bias.tcl draws pp_bias with its core pair, its PMOS
mirror and every segment of its trim resistor in common centroid with dummies. DRC (Magic and KLayout),
netgen LVS and Magic's capacitance extraction are signoff's, and every transistor row of the filter
simulates all three extracted blocks; the switches' pp_tgate, the test mux and the top level pp_filter
are simulated from their schematics. doc/layout.md has the floorplans and the extracted figures.

| Block | Size | Area | Configuration and its own row |
|---|---|---|---|
| pp_section1 | 342.1 um x 437.9 um | 149 882 um2 | signoff/section1.toml: pole of node 1, MIM centroids, node wiring |
| pp_section2 | 309.8 um x 427.2 um | 132 441 um2 | signoff/section2.toml: pole of node 2, MIM centroids, node wiring |
| pp_bias | 166.9 um x 80.3 um | 13 431 um2 | signoff/bias.toml: every trim code raises gm |

The areas are signoff's lvs figures in the CI run of commit 7715a1a. The node wiring of both sections, 565 to 657 fF
a side against a 200 fF budget, is unmet and stands in signoff/pending; p and n are within 1.3 % and I
and Q within 0.5 %. Section 1 splits its node capacitance 8 + 8 floating and 15 grounded units a side, and
section 2 9 + 9 and 11, both 23.5 units differential: section 1's CMFB loop drives 29 sink units against
23 and needs the larger grounded share for its phase margin.

A schematic run of the sections (the noise breakdown, and the design runs of breakdown/schematic.toml)
takes each section's wiring from its drawing: `make wiring` sums the extracted wiring capacitors into
spice/pp_section1_wiring.spice and spice/pp_section2_wiring.spice, generated files that make netlist
places inside each section in build/netlist/*_wired.spice, the copies that the decks include.
Capacitors inside the cells (ladder taps, the CMFB amplifier's own nodes) are left out, so that view
reads the CMFB loop's phase margin high (51.4 against 36.8 deg on node 1 at tt on an earlier drawing,
doc/design_notes.md).

![pp_section1](doc/pp_section1.png)

## Results

The figures below come from the whole CI run on a clean clone of commit 7715a1a with an empty HOME
(`.ci/run`, 44.4 minutes on 8 cores, exit 0). pp_section1, pp_section2 and pp_bias are simulated from their
extractions (Magic, capacitance only); the switches, the test mux and the top level from their xschem
netlists. signoff prints "met on the schematic" for these rows because pp_testmux has no layout. The
run passed every row below but the noise row, which is unmet and out of reach, and the node wiring of
both sections, which is unmet; the planted faults each failed their rows, as they must. "crossings",
"section1.toml", "section2.toml" and "bias.toml" are those configurations in the same CI run. No
operating point of the run fell back to a transient one or stepped gmin or the sources.

| Row | Limit | Worst | Where | Typical (tt) | Run | View |
|---|---|---|---|---|---|---|
| Image rejection, no mismatch | at least 28 dB | | | 36.13 dB (code 9) | CI 7715a1a | extracted |
| Image rejection, 16 mismatch samples a corner | at least 28 dB (stretch 33) | 34.06 dB | ss | | CI 7715a1a | extracted |
| Image rejection by 20 mV tones against AC, no mismatch | at most 0.1 dB apart | 0.0046 dB | ss | | CI 7715a1a | extracted |
| Output swing over the last 10 us of 100 us after a 1 us supply ramp from zero, no input, 38 samples | at most 3 mV | 0.000023 mV | ss | | CI 7715a1a | extracted |
| Image rejection of 20 mV tones after that power-up, 38 samples | at least 28 dB | 34.11 dB | ss | | CI 7715a1a | extracted |
| Passband gain at +2 MHz | -4 to 1 dB | -0.32 dB, +0.20 dB | ff (lowest), ss (highest) | -0.15 dB | CI 7715a1a | extracted |
| Centre frequency at the code chosen at the corner's own supply and temperature (a code chosen at 27 C and then held leaves the window at ss, -40 C) | 1.90 to 2.10 MHz | 2.033 MHz | ff (code 4) | 1.980 MHz (code 9) | CI 7715a1a | extracted |
| Offset, shorted inputs, 16 samples a corner | at most 15 mV | 7.64 mV | ff | | CI 7715a1a | extracted |
| Input-referred noise, 1.5 to 2.5 MHz | at most 150 uVrms | 170.29 uVrms (unmet, out of reach) | ss, 85 C (code 14) | | CI 7715a1a | extracted |
| IM3, 2 x 70 mV at +1.9 and +2.1 MHz | at most -32 dBc (stretch -38, missed) | -35.68 dBc | ss | -42.56 dBc | CI 7715a1a | extracted |
| Headroom of pairs and tails | at least 0 mV | 129.5 mV | ss, 85 C | | CI 7715a1a | extracted |
| Headroom of the loads and CMFB sinks | at least 0 mV | 93.0 mV | ss, 85 C | | CI 7715a1a | extracted |
| Supply current | at most 750 uA | 674.6 uA | tt | 674.6 uA | CI 7715a1a | extracted |
| I/Q gain match, cross-coupling off, 16 samples | at most 0.3 dB | 0.114 dB | tt | | CI 7715a1a | extracted |
| CMFB loop gain, lower of sections 1 and 2 | at least 30 dB | 38.43 dB | ff | 39.11 dB | CI 7715a1a | extracted |
| CMFB phase margin, lower of sections 1 and 2 | at least 45 deg | 46.18 deg (node 2) | ss | 53.20 deg | CI 7715a1a | extracted |
| Bias start-up at codes 0 and 15, 1 us and 100 us ramps | at most 5 us | 2.39 us | ss, 1 us ramp | | CI 7715a1a | extracted |
| Passband gain shift with the test pins at sel 3 and 100 pF | at most 0.1 dB | 0.000006 dB | ff | | CI 7715a1a | extracted |
| Model centre frequency against the transistors | within 3 % | 0.72 % | ss | | CI 7715a1a | model against extracted |
| Sequencer bench failures, reset test unknown outputs | 0 and 0 | 0 and 0 | | | CI 7715a1a (model, tt) | model and RTL |
| Sequencer setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 8.337 ns setup (slow), 0.105 ns hold (fast) | | | CI 7715a1a (flow) | routed |
| Routing and DRC violations of the sequencer | 0 | 0 | | | CI 7715a1a (flow) | routed |
| IM3 at ss, -40 C, 1.71 V, low passives | at most -32 dBc | -33.27 dBc (code 2) | that crossing | | crossings | extracted |
| Spare trim code at the cold and hot crossings | codes 1 to 14 | 2 and 14 | ss cold low, ss hot high | | crossings | extracted |
| CMFB loop gain and phase margin at ss, 85 C, high passives | 30 dB, 45 deg | 31.44 dB, 47.86 deg (node 2) | that crossing | | crossings | extracted |
| Headroom of the loads and CMFB sinks at both ends of the trim range | at least 0 mV | 93.0 mV | ss hot high | | crossings | extracted |
| Pole of node 1 alone at code 9, drawn neighbours | 1.53 to 2.69 MHz | 1.614 MHz | ss | 1.982 MHz | section1.toml | extracted |
| Pole of node 2 alone at code 9, drawn neighbours | 1.53 to 2.69 MHz | 1.626 MHz | ss | 1.999 MHz | section2.toml | extracted |
| MIM group centroids, both sections | at most 0.5 um | 0.0000 um | | | section1.toml, section2.toml | extracted |
| Node wiring a side | at most 200 fF | 657.3 fF, 573.6 fF (unmet) | sections 1, 2 | | section1.toml, section2.toml | extracted |
| Node wiring, p against n and I against Q | 2 %, 1 % | 1.26 %, 0.49 % | section 2 | | section1.toml, section2.toml | extracted |
| Bias trim curve, smallest rise of gm from code to code | at least 1 % | 2.55 % | ff | | bias.toml | extracted |

The noise row is unmet after four recorded attempts (doc/noise/attempt1.md to attempt4.md), and
meeting it would take about 1.31 times the cells' current, near 840 uA at tt against 750 uA, so it is
printed as out of reach with its best figure. The node wiring of the drawn sections is about three
times its budget: the MIM array alone holds about 310 fF a node and the rows, trunks and blocks about
300 fF (doc/layout.md). The CMFB loop of node 1 needed section 1's larger grounded capacitance (8 + 8
floating and 15 grounded units a side) to keep its phase margin once the sections were drawn
(doc/design_notes.md, "The filter on the drawn core" and after).

`make mc-long` (runs/mc_long.log, 100 samples at tt and ss, the three blocks extracted, commit 3b87d13)
holds image rejection in every sample, 33.39 dB at worst at tt and 32.90 dB at ss, and every offset
run finds its code, 6.74 mV at worst. The bias copies M7 and M8 of vbp have eight units each, so that
their mismatch stays inside the loads' excess over the tails, which is all the range that the CMFB
sinks have (doc/design_notes.md, "Power-up at the bottom of the CMFB range").

Each configuration ends SIGNOFF OPEN or PASS when every failure is on the pending list, and nothing is
signed off.

## Use

Set up and run the filter at the typical corner (the netlists are made from the xschem cells, and
both sections and the bias are drawn and then extracted by signoff):

    make sim-typ

It runs two benches at tt. The filter bench chooses the trim code and prints it with the centre
frequency at every code, and then takes the image rejection and the passband gain from two AC runs at
2 MHz at that code (I at 0 degrees, Q at -90 for +2 MHz and at +90 for -2 MHz) and the supply current
from a 2 us transient without tones. The bench filter_tone runs the specification's 20 mV peak I/Q tones
at +2 and -2 MHz at the same code and prints both methods' image rejection and their difference.

The full sweep of the 16 codes is the bench option `trim_sweep=1`, which `make sim-typ`, `make corners`
and `make crossings` set for the trim curve. Every other run, and every mismatch sample in CI, takes the
code by successive approximation on trim[3:0] as a tuning loop on chip would: four AC runs, or five when
every trial lies above 2 MHz.

An AC run at an operating point that nodesets reach cannot show a part that settles elsewhere, or
oscillates, once it is powered up. The bench powerup therefore takes its code by the same search and
then runs one transient from zero: the supply and the logic levels ramp up over 1 us with no input, the
differential swing of out_i and out_q is read over 90 to 100 us, and 20 mV tones at +2 MHz and then at
-2 MHz follow, each read over its last 2 us of 6. Its rows hold the swing to 3 mV and the image
rejection to 28 dB over 38 mismatch samples at ss, where the loads' excess over the tails, the range
of every CMFB loop, is least (`make sim BENCH=powerup CORNER=ss`, the 38 samples in about 17 minutes on
8 cores).

Every whole-filter bench starts ngspice's Newton iteration from nodesets of every node, written by
`make nodesets` as fits on vdd, temperature, trim code and test mode (benches/lib/filter_nodesets.sp,
and core_nodesets.sp for the CMFB loop benches). The transient fallback of ngspice's operating point is
switched off, so a run whose operating point would need it fails. Rerun `make nodesets` after any change
to a cell or to the layout. Test everything, as CI does:

    make test

`make test` runs the project's own tests (known-answer tests of every measurement, and the make
targets' checks) and then `signoff run` on every configuration in signoff/: bias.toml (pp_bias drawn:
DRC, LVS, extraction and its trim curve alone), crossings.toml (the CMFB loop at ss, 85 C, 1.71 V with
high passives, and IM3, the load headroom and the spare trim codes at the cold and hot crossings),
phonepolyphase.toml (the whole filter at the corners with the three blocks of the core extracted, its
power-up at ss, the model against the transistors, and the sequencer's bench, reset test and flow),
section1.toml and
section2.toml (each section drawn: DRC, LVS and extraction of the core, the section's pole with its
drawn neighbours, and its MIM centroids and node wiring read from the extraction; section1.toml also
plants two layout faults). signoff runs as many simulations at
once as there are cores, but no more than one for each 2.5 GB of memory, because a run with all three
blocks of the core extracted is estimated at 2.2 GB; `make test JOBS=4` sets the count. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws both sections (layout/pp_sections.tcl) and the bias (layout/pp_bias.tcl) with Magic, checks Magic DRC and renders doc/pp_section1.png, doc/pp_section2.png and doc/pp_bias_layout.png |
| `make core` | `make layout`, then signoff's extraction of the three blocks, which stops on an LVS mismatch |
| `make sim BENCH=noise CORNER=ss` | one bench at one corner |
| `make corners` | every bench at every corner, kept in runs/corners.log |
| `make crossings` | every bench at the crossings of the ranges, kept in runs/crossings.log |
| `make noise-breakdown CORNER=ss TEMP=85` | the output noise power by device group and by section (schematic, section 1 with its drawn wiring) |
| `make wiring` | draws and extracts the core and rewrites spice/pp_section1_wiring.spice and spice/pp_section2_wiring.spice from the extraction; commit both with the layout change |
| `make nodesets` | operating points of the filter at 25 settings of supply, temperature, code and mode, fitted into benches/lib/filter_nodesets.sp and core_nodesets.sp; commit both with the cell or layout change |
| `make mc-long MC_SAMPLES=100 MC_CORES=3` | filter and offset over 100 mismatch samples at tt and ss, kept in runs/mc_long.log |
| `make model` | block benches at tt, ss and ff (unit gm and output conductance at every code, node capacitance, unit offset and cubic term), one parameter file a corner in build/model, and the model's centre frequency against the transistors (doc/model.md) |
| `make model-records` | the model's long records from the typical parameters: IM3 against tone level, image rejection against Gx mismatch, a two-tone spectrum, kept in runs/model.log |
| `make venv` | the Python environment with cocotb in build/venv |
| `make sequencer` | the sequencer's cocotb bench around the model and its reset test, in Icarus (doc/sequencer.md) |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd, with setup and hold slack at the slow and fast corners and the router's violations |
| `make testmode` | the sequencer in Icarus (ngspice d_cosim) steps the transistor filter through its three modes at tt, kept in runs/testmode.log |
| `make testmode-faults` | the same with each mode pin held in turn, kept in runs/testmode_faults.log; each run must be refused |
| `make datasheet` | the curves of doc/datasheet.md, simulated at tt and ss or read from the kept runs, plotted with gnuplot |

A corner or kit that does not exist stops make with a message (`make sim CORNER=nokit`).

ngspice passes the m of an instance into a nested subcircuit only for subcircuits that the deck also
places with m itself, and the kit's fixed-width res_high_po wrappers place res_high_po without it.
Every configuration therefore includes spice/ngspice_m_fix.spice, one idle res_high_po with both ends
on ground, without which a cell of `units` parallel ladders simulates as one.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: `signoff run` on each configuration in signoff/ simulates every row at its corners and mismatch samples, and for the drawn blocks runs DRC, LVS and extraction. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending |
| ngspice 45 | every simulation, one thread a run |
| xschem | the leaf cells and their netlists |
| Magic | drawing both sections and the bias with the kit's device generators, DRC and extraction |
| netgen | LVS, through signoff |
| KLayout | the kit's DRC deck, through signoff, and the picture of the layout |
| SKY130 (sky130A under PDK_ROOT) | nfet_01v8, pfet_01v8, res_high_po (0p35 and 0p69) and cap_mim_m3_1 |
| tclsh 8.6 with tcltest | the generators, the measurement scripts and the tests |
| Icarus Verilog 13 | the model, the sequencer's bench and reset test, and the sequencer inside ngspice (d_cosim) |
| Verilator 5 | the model, in the project's tests |
| cocotb 2.1.0 (PyPI, in build/venv) | the sequencer's self-checking bench |
| Yosys and OpenROAD (OpenROAD-flow-scripts under FLOW_HOME) | the sequencer's stock flow on sky130hd |
| gnuplot (Debian's gnuplot-nox) | the datasheet's curves, outside CI |
| GNU make | the targets above |

## Run time

The whole CI run of commit 7715a1a (`.ci/run` on 8 cores from a fresh clone with an empty HOME, all three
blocks of the core extracted, nothing else on the machine) took 44.4 minutes, exit 0. The parts below
come from the times of its logs.

| Part of the CI run | Time |
|---|---|
| venv, netlists, drawing and extraction of the core, the project's tests (352) | 1.6 min |
| `signoff run signoff/bias.toml` (DRC, LVS, extraction, the trim curve) | 0.2 min |
| `signoff run signoff/crossings.toml` (6 rows at two crossings) | 2.9 min |
| `signoff run signoff/phonepolyphase.toml`: its rows, then three planted faults | 36.6 min (33.3 and 3.3) |
| `signoff run signoff/section1.toml` (DRC, LVS and extraction of the core, the section bench, the layout bench, two layout faults) | 1.8 min |
| `signoff run signoff/section2.toml` | 1.3 min |

The aim of 30 minutes is missed. The 38 power-up runs at ss take 173 s each on average, 109 of the
about 270 minutes of simulation in the run, and the offset and filter benches' 99 mismatch runs
another 83 minutes.

A run with the three blocks of the core extracted holds about 1.7 GB at its peak (the resident size of
the testpin runs in the CI run of b02242e), against 1.2 GB with section 1 alone. `make test` runs no more
simulations at once than the cores, nor more than one for each 2.5 GB of memory: eight on this machine,
about 14 GB at most.

Other runs:

| Run | Time |
|---|---|
| `make layout` (both sections and the bias, with Magic DRC and the pictures) | 11 s |
| `signoff extract` of the three blocks | 13 s (88 to 108 s for the strip-drawn section 1 before) |
| `make nodesets` (25 operating points with -j 3, after `make core`) | 1.8 min |
| `make mc-long MC_CORES=6` (400 runs, the three blocks extracted, commit 3b87d13) | 56.6 min |
| `make corners`, `make crossings`, `make datasheet`, `make testmode` | not rerun on the drawn core; the times of 4ea09f1 were 25, 39, 5 and 15.7 min |
