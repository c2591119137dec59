# pp_filter_model

pp_filter_model (rtl/pp_filter_model.sv) is a real-number SystemVerilog model of pp_filter. It keeps
the four differential nodes of the ladder (1I, 1Q, 2I, 2Q) as real voltages and integrates them on a
fixed time step. Each node is a capacitor fed by whole numbers of one unit transconductor, so the
model has the structure of the circuit and only five kinds of number: the unit's gm at each trim
code, its output conductance at each code, the two node capacitances, the unit's cubic term and its
input offset sigma. The model runs in Icarus Verilog (`iverilog -g2012`, `vvp`) and in Verilator
(`--binary --timing`).

## Ports

| Port | Type | Description |
|---|---|---|
| in_i, in_q | input real | differential input voltages about vcm (V), with +2 MHz as in_i = A cos, in_q = A sin |
| trim | input logic [3:0] | centre-frequency trim code |
| xcouple_off | input logic | 1: the Gx inputs are at vcm (zero differential), two real lowpass channels |
| inputs_short | input logic | 1: the Gin inputs are at vcm |
| out_i, out_q | output real | differential voltages of node 2 (V) |

The model steps itself every STEP_NS (5 ns) and samples its inputs once a step. While any control
input is unknown (X or Z) the nodes hold their values, so a sequencer in reset does not upset it.

## Equations

With g the unit transconductance at the present code, go its output conductance and f(x) the unit's
transfer, every node obeys C dv/dt = sum of cell currents:

    C1 dv1I/dt =  6 g f(vinI + e0) - 3 g f(v1I + e1) - 3 g f(v2I + e2) - 17 g (1 - m/2) f(v1Q + e3) - 29 go v1I
    C1 dv1Q/dt =  6 g f(vinQ + e4) - 3 g f(v1Q + e5) - 3 g f(v2Q + e6) + 17 g (1 + m/2) f(v1I + e7) - 29 go v1Q
    C2 dv2I/dt =  3 g f(v1I + e8)  - 3 g f(v2I + e9)                   - 17 g (1 - m/2) f(v2Q + e10) - 23 go v2I
    C2 dv2Q/dt =  3 g f(v1Q + e11) - 3 g f(v2Q + e12)                  + 17 g (1 + m/2) f(v2I + e13) - 23 go v2Q

    f(x) = x - k x^3, with x held at +-1/sqrt(3k), where f peaks

The unit counts (Gin 6, G damping 3, G coupling 3, Gx 17) are the design's and are written into the
model, not read from the netlists. A node carries the output conductance of every unit that drives
it, 29 units at node 1 and 23 at node 2. xcouple_off replaces v1Q, v1I, v2Q and v2I in the Gx terms by
zero and inputs_short replaces vinI and vinQ by zero, while every cell keeps its own offset e. The
offsets are drawn once from a normal distribution with sigma equal to the unit's offset sigma divided
by the square root of the cell's units, using a fixed generator inside the model, so both simulators
draw the same values for the same seed. m is the Gx mismatch between I and Q (0.02 for 2 %).

## Discretisation

The four nodes are integrated together with fourth-order Runge-Kutta at 5 ns, with the inputs held
over each step. The fastest pole moves 2 pi x 2 MHz x 5 ns = 0.063 rad a step, where the Runge-Kutta
phase error is below 1e-8, so the step does not move the poles. The hold adds a droop of sinc(pi f h),
1.6e-4 at 2 MHz. The tone testbench changes its inputs half a step ahead of the model, so each step
sees the input at its midpoint and the hold adds no delay.

With the ideal parameters of tests/cases/model_ideal.params (G = 20 uS in 3 units, no output
conductance, cubic or offset, C = 9.019 pF for Gx/C = 2 pi x 2.00 MHz), the model measures fc =
1.99976 MHz, an error of -0.012 %, in Icarus and Verilator alike, and an image rejection of 36.15 dB
against the ideal 36.1 dB. The test allows 0.05 %.

## Parameters

Another corner's parameters are loaded at run time:

    vvp -n tb.vvp +pp_model_params=build/model/ss.params +pp_seed=0

The file holds `name value` lines with `#` comments, and every name must appear exactly once. The
model stops with $fatal on a file that is missing, a line that is not a name and a number, an
unknown name, a name given twice or a name left out. `+pp_seed=N` and `+pp_gx_mismatch=X` override
the parameters SEED (1, and 0 for no offsets) and GX_MISMATCH (0). Without a file the model uses its
built-in typical values, which are build/model/tt.params as make model wrote it.

| Name | Unit | Source |
|---|---|---|
| gm_code0 to gm_code15 | S | unit bench: one pp_gm of units=1 on pp_bias at each trim code, outputs held at vcm, AC at 10 kHz |
| gout_code0 to gout_code15 | S | unit bench: the same unit with its inputs at vcm and its outputs driven, AC at 10 kHz |
| c_node1, c_node2 | F | node bench: the whole filter core with every node held at vcm, one node driven differentially at 2 MHz, C = Im(Y)/(2 pi f), the mean of I and Q |
| cubic | 1/V2 | unit_cubic: IM3 of one unit with two tones of 70 mV at 1.9 and 2.1 MHz, at code 9, k = 4/3 x IM3 / A^2 |
| offset_sigma | V | unit_offset: input-referred offset of one unit at code 9, sigma over 16 mismatch samples |

The node bench measures what the node really carries: the floating MIM, half the grounded parts,
the bottom plates, the wiring (extracted in section 1, estimated in section 2), the cells' own
capacitance and the 0.2 pF next-stage loads at node 2. It runs at the code that the trim search
chose. Its real part checks the conductances: at tt, code 9, it reads 17.25 uS at node 1 and 16.92 uS
at node 2, against 17.19 and 16.91 uS from the model's 3 g + 29 go and 3 g + 23 go. The difference is
the CMFB sinks and switches, which the model leaves out.

## make model

`make model` draws and extracts section 1 (`make core`), then runs at tt, ss and ff:

1. The signoff bench `model` (benches/model/model_bench.tcl, a command bench in
   signoff/phonepolyphase.toml). Per corner it runs the unit bench, the transistor trim search of
   the filter bench (benches/lib/filter_fixture.sp and benches/lib/trim_search.ctl), and the node
   bench at the chosen code, all with section 1 extracted. It writes model.params, runs the model in
   Icarus at the same code, measures its fc and prints `fc_error_pct`.
2. unit_offset with 16 mismatch samples and unit_cubic (benches/model/blocks.toml).
3. benches/model/model_params.tcl, which writes build/model/CORNER.params and build/model/summary.md.

The signoff bench leaves out the offset and the cubic term and sets them to zero, because fc does
not depend on them. It measures fc as the trim search does, as the mean of the two -3 dB edges of
the positive-frequency response of I. The model gets tones of 2 mV from 1 to 3 MHz every 50 kHz, then
every 10 kHz across each edge and around the peak, each after 4 us of settling and over whole periods
of at least 1 us, and the edges are interpolated linearly. The error is |fc_model / fc_transistors - 1|.

`make model-records` runs the longer records on the typical parameters and writes runs/model.log.

## Results

From `make model` on commit 4c5e898 (the trim ladder with 16 fixed units), with section 1 extracted
and the other blocks as xschem netlists. The fc figures are the transistor trim search and the model
at the same code.

| Corner | Code | gm unit (uS) | gout unit (uS) | C node 1 (pF) | C node 2 (pF) | Offset sigma (mV) | Cubic (1/V2) | fc transistors (MHz) | fc model (MHz) | fc error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 5.378 | 0.0475 | 7.248 | 7.230 | 6.81 | 0.274 | 2.01665 | 2.0102 | 0.32 |
| ss | 13 | 5.909 | 0.0533 | 8.107 | 8.140 | 6.70 | 0.654 | 1.97801 | 1.9677 | 0.52 |
| ff | 2 | 4.689 | 0.0393 | 6.447 | 6.370 | 6.92 | 0.120 | 1.98276 | 1.9797 | 0.16 |

The model reads 0.2 to 0.5 % low at every corner against the 3 % of the specification. The cubic and
offset come from the unit at code 9, not at the chosen code, and the schematic units (pp_gm, pp_bias)
are used for them. The offset sigma rose from about 4.9 mV on the ladder of 18 fixed units (commit
40d1fbe) to about 6.8 mV. Both are sigmas over 16 samples, whose own spread is about 18 %, and the
cause of the rest was not traced.

On commit 40d1fbe the signoff bench took 53 s at tt, 76 s at ss and 65 s at ff on one core each, and
`signoff sim` adds about 30 s once for the extraction of section 1. `make model` took 3 min 15 s wall
with -j 2, including `make core`, on a machine shared with other runs.

The records in runs/model.log (model, typical parameters, code 9) give an IM3 of -43.7 dBc with 70 mV
tones. Image rejection falls from 35.5 dB without Gx mismatch to 33.2 dB at 2 % and 30.7 dB at 5 %.

## Planted fault

tests/faults/gx_units_section2.patch gives the cross-coupling cells of section 2 15 units instead
of 17. The trim search re-centres the transistor filter, and the model, which keeps 17, puts fc
5.97 % high at tt, 5.70 % at ss and 6.14 % at ff, so the model_centre_frequency row fails at every
corner (`signoff run --only faults` on commit 40d1fbe).

## Tests

tests/test_model.tcl builds the tone testbench (benches/model/pp_model_tb.sv) in both simulators and
checks the ideal fc and image rejection, the image rejection with the cross-coupling signs exchanged
(the -2 MHz tone must then pass, -36 dB), the drop with a 2 % Gx mismatch, equal results in Icarus
and Verilator, the two control inputs, the refusal of broken parameter files, the fc measurement on
known responses, the cubic and offset extraction on known values, and the unit and node benches on
stand-in cells of known gm, conductance and capacitance in ngspice. It takes about 45 s.
