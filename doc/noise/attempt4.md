# Noise attempt 4: one common tail

Attempt 4 replaces the two tails of pp_gm, one under each source, by one NMOS tail at the midpoint of a
symmetric degeneration ladder, with two half-ladders that each carry half the DC current and their own trim
switches (commit 21f7681, with the fixed part of the ladder shortened to 15 units in 6bc6cab; reviewed before
it was built, doc/design_review.rst rows R5.1 to R5.6). Tail noise and tail mismatch then stay common mode.

| Figure | Value |
|---|---|
| noise_uvrms, ss, 85 C, code 14 | 171.6 uVrms with section 1 extracted (`signoff sim signoff/phonepolyphase.toml noise --corner ss --at temp=85`, commit 25e8734) |
| input-referred, breakdown | 169.39 uVrms (`make noise-breakdown`, schematic with section 1's drawn wiring, commit 25e8734) |
| output noise of I | 105.03 uVrms (same breakdown run) |

Breakdown of the output noise power at ss, 85 C, code 14 (schematic with the drawn wiring):

| Group | Share |
|---|---|
| loads | 45.39 % |
| pairs | 30.52 % |
| degeneration | 12.16 % |
| CMFB sinks | 7.30 % |
| switches | 4.38 % |
| tails | 0.00 % |

The tails' share went from 22.8 % to zero, and the figure from 195.9 to 171.6 uVrms, still above the
specification's 150 uVrms. Every group left falls as 1/gm at a fixed gm/I, so 150 uVrms needs the noise
power down by (171.6 / 150)^2 = 1.31, which larger C and G buy at about 1.31 times the cells' current, near
840 uA at tt against the 750 uA supply-current row. Source degeneration of the loads, the largest group, has
no room: at ss, 85 C, 1.71 V the loads keep about 202 mV of saturation margin at the operating point and
127 mV under the two IM3 tones at code 13 (schematic runs of the design review, "Review of the common-tail filter", R6.4). The row is unmet and out of reach with this figure
as its best.
