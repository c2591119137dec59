# Noise attempt 3: degenerated CMFB sinks

Attempt 3 changes the CMFB (commit 8efc179, merged as 4ade959, reviewed before it was built). One
res_high_po_0p69 of 222 kOhm / units sits under each side's sinks and 55.5 kOhm under the control diode, and
each node gets 11 grounded MIM units a side with floating halves of 9 units.

| Figure | Value |
|---|---|
| noise_uvrms, ss, 85 C, code 15 | 195.3 uVrms (schematic, run noise_a3), 195.9 uVrms with section 1 extracted (CI run of commit f5b1697) |
| output noise of I | 118.4 uVrms (schematic) |
| passband gain | -1.34 dB |
| run | noise bench and `make noise-breakdown` at ss, 85 C (runs a3 and noise_a3 of commit 8efc179); the CI run of f5b1697 with section 1 extracted |

Breakdown of the output noise power at ss, 85 C, code 15 (schematic):

| Group | Share |
|---|---|
| loads | 35.9 % |
| pairs | 23.4 % |
| tails | 22.8 % |
| degeneration | 9.4 % |
| CMFB sinks | 4.8 % |
| switches | 3.5 % |

The sinks fell from 14.5 to 4.8 % of the power. What is left sits in the loads, pairs, tails and ladder,
whose gm/I the 1.71 V headroom at ss, 85 C fixes. The noise factor left is (195.3 / 77)^2 = 6.4 against the
3.8 that 150 uVrms needs at 7.1 pF differential a node, and larger C and G would cost about 1.7 times the
cells' current, beyond the 750 uA supply-current row. The tails' 22.8 % pointed at attempt 4.
