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
| trim[3:0] | input | centre-frequency trim, static; code 15 is the highest frequency |
| xcouple_off | input | 1: cross-coupling off, two real lowpass channels |
| inputs_short | input | 1: the inputs leave the pins and go to vcm |
| atest_sel[1:0] | input | 0 open, 1 outputs I, 2 outputs Q, 3 copies of vcm and vbn |
| atest_p, atest_n | output | analog test pins, for DC and slow measurements |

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
| pp_bias | 139.9 um x 80.3 um | 11 260 um2 | signoff/bias.toml: every trim code raises gm |

The areas are signoff's lvs figures at commit 9afd578. The node wiring of both sections, 565 to 657 fF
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

The figures below come from the whole CI run on a clean clone of commit 4ea09f1 with an empty HOME
(`.ci/run`, 26.5 minutes on 8 cores). The run of fee344d before it, with nodesets also on the
extracted inner nets of section 1, read the same figures to the printed digits. Section 1 is simulated from its extraction (Magic, capacitance
only), and section 2, the bias, the switches and the test mux from their xschem netlists with
estimated wire loads. signoff prints "met on the schematic" for these rows because those cells have
no layout yet. The run passed every row below but the noise row, which is unmet and out of reach, and
the three planted faults of signoff/phonepolyphase.toml each failed its row, as they must.
"crossings" is signoff/crossings.toml in the same CI run, and "testmode" `make testmode`
(runs/testmode.log, on the cells of 4ea09f1, run after it).

| Row | Limit | Worst | Where | Typical (tt) | Run | View |
|---|---|---|---|---|---|---|
| Image rejection, no mismatch | at least 28 dB | | | 35.86 dB (code 9) | CI 4ea09f1 | extracted |
| Image rejection, 16 mismatch samples a corner | at least 28 dB (stretch 33) | 33.91 dB | ss, sample 2 | | CI 4ea09f1 | extracted |
| Image rejection by 20 mV tones against AC, no mismatch | at most 0.1 dB apart | 0.0042 dB | ss | 35.859 against 35.856 dB | CI 4ea09f1 | extracted |
| Passband gain at +2 MHz | -4 to 1 dB | -0.42 dB, +0.09 dB | ff (lowest), ss (highest) | -0.26 dB | CI 4ea09f1 | extracted |
| Centre frequency at the chosen code | 1.90 to 2.10 MHz | 1.975 MHz | ff (code 3) | 1.990 MHz (code 9) | CI 4ea09f1 | extracted |
| Offset, shorted inputs, 16 samples a corner | at most 15 mV | 6.44 mV | ff, sample 10 | | CI 4ea09f1 | extracted |
| Input-referred noise, 1.5 to 2.5 MHz | at most 150 uVrms | 171.49 uVrms (unmet, out of reach) | ss, 85 C (code 14) | | CI 4ea09f1 | extracted |
| IM3, 2 x 70 mV at +1.9 and +2.1 MHz | at most -32 dBc (stretch -38, missed) | -35.95 dBc | ss | | CI 4ea09f1 | extracted |
| Headroom of pairs and tails | at least 0 mV | 131.5 mV | ss, 85 C | | CI 4ea09f1 | extracted |
| Headroom of the loads and CMFB sinks | at least 0 mV | 95.8 mV | ss, 85 C | | CI 4ea09f1 | extracted |
| Supply current | at most 750 uA | 657.3 uA | tt | 657.3 uA | CI 4ea09f1 | extracted |
| I/Q gain match, cross-coupling off, 16 samples | at most 0.3 dB | 0.114 dB | tt, sample 9 | | CI 4ea09f1 | extracted |
| CMFB loop gain, lower of sections 1 and 2 | at least 30 dB | 38.50 dB | ff | | CI 4ea09f1 | extracted |
| CMFB phase margin, lower of sections 1 and 2 | at least 45 deg | 50.76 deg | ss | | CI 4ea09f1 | extracted |
| Bias start-up at codes 0 and 15, 1 us and 100 us ramps | at most 5 us | 3.95 us | ss, 1 us ramp | | CI 4ea09f1 | schematic |
| Passband gain shift with the test pins at sel 3 and 100 pF | at most 0.1 dB | 0.000008 dB | ff | | CI 4ea09f1 | extracted |
| Model centre frequency against the transistors | within 3 % | 0.57 % | ss | | CI 4ea09f1 | model against extracted |
| Sequencer bench failures, reset test unknown outputs | 0 and 0 | 0 and 0 | | | CI 4ea09f1 (model, tt) | model and RTL |
| Sequencer setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 8.337 ns setup (slow), 0.105 ns hold (fast) | | | CI 4ea09f1 (flow) | routed |
| Routing and DRC violations of the sequencer | 0 | 0 | | | CI 4ea09f1 (flow) | routed |
| IM3 at ss, -40 C, 1.71 V, low passives | at most -32 dBc | -33.72 dBc (code 2) | that crossing | | crossings | extracted |
| Spare trim code at the cold and hot crossings | codes 1 to 14 | 2 and 14 | ss cold low, ss hot high | | crossings | extracted |
| CMFB loop gain and phase margin at ss, 85 C, high passives | 30 dB, 45 deg | 31.40 dB, 50.77 deg | that crossing | | crossings | extracted |
| Headroom of the loads and CMFB sinks at both ends of the trim range | at least 0 mV | 95.8 mV | ss hot high | | crossings | extracted |
| Test mode: passband gain, I/Q match, offset (no mismatch) | -4 to 1 dB, 0.3 dB, 15 mV | -0.26 dB, 0.005 dB, 0.00001 mV | tt, code 9 | | testmode | extracted |

The noise row is unmet after four recorded attempts (doc/noise/attempt1.md to attempt4.md), and
meeting it would take about 1.31 times the cells' current, near 840 uA at tt against 750 uA, so it is
printed as out of reach with its best figure. The crossing rows keep at least 1.4 dB of margin since
the fixed part of the degeneration ladder went to 13 longer units and the CMFB amplifier's gain rose
1.1 times (doc/design_notes.md, Crossing margins). The section-1 row of core.toml (pole 1.61 to 2.47
MHz) is judged with the bias and section 2's coupling cells as schematics and stays in pending until
they are drawn. The planted layout fault that LVS no longer sees at an even count of grounded pairs is
a listed miss. In the CI run every one of the 865 operating points of signoff/phonepolyphase.toml and
the 19 of crossings.toml converged by plain Newton from the nodesets, with no gmin or source stepping
and no transient fallback (scripts/op_count.tcl on the run logs). The section-1 bench of core.toml,
which has no nodesets, still reached its 6 operating points by gmin stepping. `make mc-long`
(runs/mc_long.log) was run on the cells before section 1 was drawn and has not been rerun. `make
corners` (runs/corners.log) and `make crossings` (runs/crossings.log) were rerun on the cells of
4ea09f1 after the CI run. There the nodesets, which are fitted at typical process, leave some points
outside the rows of CI to gmin and source stepping: the 16-code sweep at ff, -40 C, 1.89 V above code
8, and a few points of the im3, cmfb_loop and filter benches at the cold crossings ff_cold and
tt_cold. None fell back on a transient (doc/design_notes.md, "CI on the AC and nodeset benches"). Each configuration ends SIGNOFF OPEN or PASS when every failure is on the pending list, and
nothing is signed off.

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
phonepolyphase.toml (the whole filter at the corners with the three blocks of the core extracted, the
model against the transistors, and the sequencer's bench, reset test and flow), section1.toml and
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

The whole CI run of commit 4ea09f1 (`.ci/run` on 8 cores from a fresh clone with an empty HOME,
section 1 extracted) took 26.5 minutes, against 77.9 minutes for commit 25e8734. Two changes brought it
down. The filter bench takes image rejection and gain from AC in place of two 8 us tone transients at a
2 ns step, and every operating point starts from nodesets and converges by plain Newton, where each
used to step gmin and some the sources. The times of single runs below are those inside that CI run,
with up to eight runs at once, from each run folder's first file to its log's last line.

| Part of the CI run | Time |
|---|---|
| venv, netlists, drawing and extraction of section 1 | 2.4 min |
| the project's tests (321) | 0.9 min |
| `signoff run signoff/core.toml` (DRC, LVS, extraction, the section-1 bench, two layout faults) | 4.0 min |
| `signoff run signoff/crossings.toml` (6 rows at two crossings) | 2.7 min |
| `signoff run signoff/phonepolyphase.toml`: its rows, then three planted faults | 16.9 min (12.9 and 4.0) |

| Bench in signoff/phonepolyphase.toml | Runs | Mean run | Longest run |
|---|---|---|---|
| filter (4 AC runs of the trim search, 2 AC runs at 2 MHz, 2 us transient) | 51 | 21 s | 25 s |
| offset (4 AC runs, two 5 us transients at 10 ns) | 48 | 32 s | 37 s |
| lowpass | 16 | 26 s | 30 s |
| filter_tone (two 8 us tone transients at 5 ns beside the AC pair) | 3 | 78 s | 81 s |
| im3 (16 us two-tone transient at 5 ns) | 5 | 96 s | 101 s |
| testpin | 3 | 164 s | 178 s |
| cmfb_loop | 3 | 34 s | 36 s |
| noise (.noise, sparse solver) | 1 | 28 s | 28 s |
| bias_startup (pp_bias alone) | 6 | 10 s | 19 s |
| model (block benches, trim search, model run) | 3 | 49 s | 53 s |
| sequencer (cocotb bench, reset test) | 1 | 232 s | |
| sequencer_flow (OpenROAD) | 1 | 99 s | |

Other runs:

| Run | Time |
|---|---|
| `make sim-typ` from a fresh clone with an empty HOME (commit 4ea09f1): netlists and drawing 0.2 min, extraction 1.5 min, then the filter bench (1.1 min) beside filter_tone (1.9 min, its tone transients), each with the 16-code sweep | 3.6 min (9.0 min before) |
| one filter run at tt alone on one core (`signoff sim ... filter --corner tt --samples 0`, commit ad98b6f) | 79 s of ngspice (240 s with the tone transients) |
| `make nodesets` (25 operating points with -j 3, after `make core`) | 4.0 min |
| `make corners` (8 benches at tt, ss and ff, -j 3 each, beside other runs) | 25 min |
| `make crossings` (5 benches at 5 crossings, -j 3 each; the filter sweep at ff_cold alone 24 min) | 39 min |
| `make datasheet` (-j 2, with `make core`) | 5 min |
| `make mc-long` with 4 cores (400 runs), on the split-tail cells and a shared machine | about 37 min |
| the sequencer bench (cocotb, mostly the hold of 65535) and reset test | 3.6 min on one core |
| `make flow` | 1.6 to 1.8 min on 2 cores |
| `make testmode` (cells of 4ea09f1, two other simulations beside it) | 15.7 min of ngspice, its operating point by plain Newton |
| `make testmode-faults` (three runs) | about 30 min |

A run with section 1 extracted holds about 1.2 GB at its peak (the largest resident size of any
ngspice process in the CI run, sampled every 5 s), and 24 MB of it is the device models. Memory grows
with the device count, so a run with the three blocks of the core extracted is estimated at 2.2 GB.
`make test` therefore runs no more simulations at once than the cores, nor more than one for each
2.5 GB of memory: eight on this machine, which would hold about 18 GB with three extracted blocks
against its 23 GB. The sweeps with mismatch (the filter, offset and lowpass benches, 115 of the 140
runs) take most of the CI time. Drawing section 2 and the bias will add their extraction to every
run, and the aim of 30 minutes leaves about 3.5 minutes for that.
