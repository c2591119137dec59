# Noise attempt 2: sizing alone

Attempt 2 changes sizes only (commit a110188). The loads carry 1.07 I_t instead of 1.15 I_t, so the CMFB
sinks carry 0.07 I_t a unit, with sinks and control diode at L 0.5 to keep the control pole. The pairs go to
W 1.25, L 2.5 for less flicker noise and a lower output conductance. The supply current at tt fell from 714
to 661 uA.

| Figure | Value |
|---|---|
| noise_uvrms, ss, 85 C, code 15 | 206.1 uVrms |
| output noise of I | 125.0 uVrms |
| passband gain | -1.34 dB |
| run | noise bench and `make noise-breakdown` at ss, 85 C, schematic, no wiring loads (runs a2b of commit a110188) |

Breakdown of the output noise power at ss, 85 C, code 15 (schematic):

| Group | Share |
|---|---|
| loads | 32.2 % |
| pairs | 21.0 % |
| tails | 20.4 % |
| CMFB sinks | 14.5 % |
| degeneration | 8.5 % |
| switches | 3.2 % |

Pairs of W 2, L 4 read 193 uVrms but took IM3 at ff, -40 C to -31.5 dBc, above the specification's -32 dBc,
so the smaller pair was kept. Loads of W 12, L 6 read 185 uVrms but switched the sinks off, so the CMFB lost
its node.
