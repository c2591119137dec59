# Noise attempt 1: first cut on the 0p69 ladder

The first transistor cut of the filter, with the degeneration ladder of pp_gm moved from a W = 1 res_high_po
to the kit's fixed-width res_high_po_0p69 (commit 362074e), so that the ladder can be drawn. Nothing in it was
sized for noise: the CMFB sinks were W 0.42, L 1 and carried 0.15 I_t a unit, the loads 1.15 I_t, and the
pairs were W 1, L 2.

| Figure | Value |
|---|---|
| noise_uvrms, ss, 85 C, code 15 | 240.4 uVrms (241.4 with the W = 1 ladder) |
| output noise of I | 137.2 uVrms |
| passband gain | -1.86 dB |
| run | noise bench and `make noise-breakdown` at ss, 85 C, schematic, no wiring loads (runs noise1 and nb0 of commit 362074e) |

Breakdown of the output noise power at ss, 85 C, code 15 (schematic):

| Group | Share |
|---|---|
| CMFB sinks | 29.7 % |
| loads | 26.2 % |
| pairs | 19.4 % |
| tails | 15.6 % |
| degeneration | 6.5 % |
| switches | 2.4 % |

Two findings set the course of the next attempts. Flicker noise is not small at 2 MHz: it was 38 % of the
sinks' noise power and 44 % of the pairs'. The sinks ran at gm/I = 13 /V, so they made more noise than the
loads for an eighth of the current.
