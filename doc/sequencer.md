# Test sequencer

pp_sequencer lets a production tester step pp_filter through its three test modes with one start
pulse. It drives the filter's xcouple_off and inputs_short pins and gives the tester a strobe while the
filter has settled in each mode. It is synthesisable SystemVerilog (rtl/pp_sequencer.sv) and goes
through the stock OpenROAD flow on sky130hd.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | 50 MHz |
| rst_n | input | active low, asserted asynchronously, released synchronously to clk |
| start | input | a rising edge starts a sequence, synchronous to clk |
| hold_cycles[15:0] | input | half the length of each mode in clock cycles, taken at start |
| xcouple_off | output | to pp_filter, 1 in the cross-coupling-off mode |
| inputs_short | output | to pp_filter, 1 in the inputs-shorted mode |
| strobe | output | 1 while the tester may measure |
| busy | output | 1 from start to the end of the last window |
| error | output | 1 for one cycle after a start with a zero hold |

Every output comes straight from a register. The design holds 38 flip-flops: the five outputs, the
previous value of start, the hold taken at start and a 16-bit down counter.

## Operation

The edge of clk that sees start rise raises busy and begins normal mode. Each mode lasts
2 x hold_cycles cycles. In the first half the filter settles, and in the second half strobe is high
while the mode holds. The mode changes on the same edge that lowers strobe, so the tester never sees a
strobe over a mode change. With H = hold_cycles and cycle 0 the edge that takes start:

| Cycle | xcouple_off | inputs_short | strobe | busy |
|---|---|---|---|---|
| 0 to H | 0 | 0 | 0 | 1 |
| H to 2H | 0 | 0 | 1 | 1 |
| 2H to 3H | 1 | 0 | 0 | 1 |
| 3H to 4H | 1 | 0 | 1 | 1 |
| 4H to 5H | 0 | 1 | 0 | 1 |
| 5H to 6H | 0 | 1 | 1 | 1 |
| from 6H | 0 | 0 | 0 | 0 |

For example, hold_cycles = 200 gives 4 us of settling and a 4 us window (eight periods of the 2 MHz
tone) in each mode, and the whole sequence takes 24 us. The longest hold, 65535, gives 1.31 ms a half
and 7.9 ms a sequence.

## Special cases

A start with hold_cycles of zero raises error for one cycle and starts nothing. A start while busy is
ignored, and so is a change of hold_cycles during a sequence, because the hold is taken at start.
Because start is taken on its rising edge, a start held high for several cycles runs one sequence.

Reset clears every register asynchronously, so the filter is back in normal mode, with strobe, busy and
error low, as soon as rst_n falls, even without a clock. The release of rst_n must be synchronous to clk
(from the tester or a reset synchroniser outside the block). The flow times it as a recovery and
removal check against an input delay of 4 ns, like the other inputs.

## Verification

### cocotb bench

benches/sequencer/test_sequencer.py (cocotb 2.1.0, Icarus) runs the sequencer in
benches/sequencer/harness.sv, which feeds the filter model (rtl/pp_filter_model.sv, typical corner, trim
code 9) with a +2 MHz tone of 20 mV (in_i = A cos, in_q = A sin). Every test checks the output changes
against the table above, cycle by cycle, and each failed check counts once in `failures`.

| Test | What it does |
|---|---|
| reset_outputs | every output low after reset |
| hold_200 | timing, and the filter content at each strobe |
| hold_1 | timing only |
| hold_65535 | timing, and the filter content at each strobe |
| start_while_busy | a second start with another hold in the xcouple_off mode changes nothing |
| start_held | start held high for 20 cycles, longer than a sequence of hold 2 (12 cycles), runs one sequence |
| zero_hold | error for exactly one cycle and no sequence, then a start with a hold of 3 runs |
| reset_mid_sequence | reset between edges in the xcouple_off window returns normal mode before the next edge, nothing resumes after release, and a new start runs |

The filter content is judged only for holds of 160 cycles or more. The 3.2 us of settling is about
seven time constants of the 0.45 us envelope of the filter's 0.5 MHz Butterworth pole pair, so it is
checked at 200 and 65535 and not at 1. At each strobe we sample out_i and out_q on 200 falling edges
(4 us) and fit the tone with benches/sequencer/tone_fit.py. Each mode must show the following:

| Mode | Check |
|---|---|
| normal | gain of I and Q from -4 to 1 dB, and the output turns positive like the tone (negative-frequency part at least 20 dB down) |
| xcouple_off | I and Q gains equal within 0.3 dB, and at least 6 dB away from the normal-mode gain |
| inputs_short | tone below 0.2 mV (40 dB under the input) and offset of I and Q within 15 mV |
| every mode | the two halves of the window agree within 0.1 dB (0.1 mV for the offset), to show the model has settled |

The fit is tested by tests/test_tone_fit.tcl on tones of known amplitude, phase and offset, with twice
the amplitude, Q of the opposite sign, I and Q swapped, and garbled, short or missing inputs.

### Reset test

benches/sequencer/reset_tb.sv asserts reset before the first clock edge with start and hold_cycles
unknown, runs a sequence and a zero hold, and asserts reset again between edges in mid-sequence, also
with unknown inputs. It samples every output 1 ns after each reset and at every falling edge after
that, and counts each X or Z bit in `unknown_outputs`. Reset must come before the first clock edge
because Icarus takes the else branch of an unknown condition, so a clock edge during power-up gives
known values to a register that reset leaves out.

### Flow

flow/run.tcl runs the stock flow (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`) in
build/flow with CORNERS = slow fast, NUM_CORES = 2 and a hold margin of 0.1 ns. Slow is
sky130_fd_sc_hd__ss_100C_1v60 and fast is sky130_fd_sc_hd__ff_n40C_1v95. flow/pp_sequencer.sdc sets the
50 MHz clock with 0.2 ns of uncertainty, input and output delays of 4 ns (20 % of the period) and a
derate of 5 % on every cell and net, late paths slower and early ones faster. After routing,
flow/corner_slack.tcl times the routed block at each corner in one OpenROAD session with the SPEF that
the flow extracts, and scripts/flow_report.tcl takes the worst setup (and recovery) and hold (and
removal) slack over both corners and the detailed router's violation count. The reading of those
reports is tested by tests/test_flow_report.tcl on reports in tests/cases/flow.

## Results

| Figure | Limit | Result | Source |
|---|---|---|---|
| sequencer.failures | 0 | 0 (151 checks in 8 tests) | cocotb bench around the filter model of commit 80fa5d6 (model, typical corner) |
| sequencer.unknown_outputs | 0 | 0 (73 samples of 5 outputs) | Icarus reset test (RTL) |
| sequencer_flow.setup_slack_ns | at least 0 | 8.337 ns, at the slow corner | routed layout with the flow's extracted parasitics |
| sequencer_flow.hold_slack_ns | at least 0 | 0.105 ns, at the fast corner | routed layout with the flow's extracted parasitics |
| sequencer_flow.violations | 0 | 0 | detailed router |

The bench figures come from `signoff sim signoff/phonepolyphase.toml sequencer --out
build/sim/sequencer` on commit 490b093, and the flow figures from `signoff sim
signoff/phonepolyphase.toml sequencer_flow --out build/sim/sequencer_flow` on commit 5c9c6b2, whose
RTL is the same. At the slow corner the hold slack is 0.776 ns, and at the fast corner the setup slack is
13.599 ns. The routed block has 277 instances and 2487 um2 of cells in a die of 7226 um2 (38 %
utilisation). In the model run the normal mode read -0.66 dB on I and Q, the xcouple_off mode
-24.4 dB on both, and the inputs-shorted mode 0.60 mV and -1.70 mV of offset with no tone.

Two slips were tried on a copy of the RTL, with the same bench and model, and neither is committed:

| Slip | failures |
|---|---|
| strobe in the first half of each mode | 49 |
| xcouple_off mode skipped | 38 |

## Run time

| Run | Time |
|---|---|
| cocotb bench (hold_65535 simulates 7.9 ms of the model and takes most of it) | 3.9 min |
| reset test | under 1 s |
| flow/run.tcl, flow and corner report on 2 cores | 1.8 min |
