# Changes to the plan

## Degenerated CMFB sinks

The correction sinks of pp_cmfb are the largest noise source of the first cut. They run near weak
inversion, where gm/I is highest, and their noise current reaches the node one for one. We keep the
sinks and their control diode and put a res_high_po_0p69 under each side's sinks and under the diode.
Everything else in the CMFB (amplifier, fold, cascodes, the mirror ratio of units to 4) stays.

### The changed block

| Device | Now | Changed |
|---|---|---|
| sinks M16, M17 | `units` devices a side, W 0.42, L 0.5, sources on vss | sources of each side joined on deg_p or deg_n |
| RP, RN (new) | | one res_high_po_0p69 a side, deg to vss, R_s = 444 kOhm / units |
| diode M11 | 4 devices, W 0.42, L 0.5, source on vss | source on deg_d |
| RD (new) | | one res_high_po_0p69, deg_d to vss, R_d = 444 kOhm / 4 = 111 kOhm |
| grounded node capacitors (sections) | 7 units a side | 11 units a side |
| floating node capacitors (sections) | two halves of 10 units | two halves of 9 units |

R_s is one resistor a side, not one a unit, because `units` parallel copies of 444 kOhm would take
units squared times the area. For 29 units R_s is 15.3 kOhm (L = 31.4 um), for 23 units 19.3 kOhm
(L = 39.9 um), and R_d is 111 kOhm (L = 234.6 um), with L = (R - 525.7 ohm) / 470.98 ohm/um as in
pp_gm. In the schematic L is an expression of `units`. Each sink unit still sees R_s units, the same
as the diode's 4 devices see R_d 4, so the mirror ratio stays units / 4.

The sizing that comes before this change (no review needed) is in the design notes: the loads carry
1.07 I_t instead of 1.15 I_t, so the sinks carry s = 0.07 I_t a unit, the fold source M9 is W 0.8,
and the sinks and the diode are L 0.5.

### Equations and numbers

A sink unit of transconductance gm with R_s units in its source, x = gm R_s units, gives

    i_n^2 = 4 k T gm (gamma + x) / (1 + x)^2,     G_sink = gm / (1 + x)

against 4 k T gamma gm without it. Near weak inversion gm/I is about 1/(n U_T), so x = (gm/I) (I R),
where I R is the drop across the resistor:

| Case | Sink current a side (29 units) | I R | gm/I | x | noise power of a sink |
|---|---|---|---|---|---|
| tt, 27 C, code 9 | 5.3 uA | 0.08 V | about 30 /V | 2.4 | 0.26 of undegenerated |
| ss, 85 C, code 15 | 6.8 uA | 0.10 V | 17 /V (measured) | 1.7 | 0.32 |

The sinks' flicker noise (38 % of their noise at ss, 85 C) drops by (1 + x)^2.

### Headroom

The sink sources sit at I R, at most 0.12 V (ss, 85 C, code 15, with a quarter more current than
nominal for mismatch). The sink drains are held by the cascodes M14, M15 at cascode_bias - Vgs, 0.61
to 0.67 V at ss, 85 C, so every sink keeps 0.5 V of Vds. The nodes, the loads, the pairs and the tails
see no change.

### CMFB output range

The control voltage rises by I R: ctl = Vgs(sink) + I R. It read 0.61 V at tt before and 0.71 V with
the resistors (cmfb_loop, schematic). The highest case is ss, -40 C, where the nfet threshold is
highest, and we expect about 0.85 V there. The amplifier's output reaches up to fold minus the
saturation voltage of the cascode M10, whose gate is on vss: about 1.0 V at ss, -40 C. The
cmfb_loop bench prints ctl_v at every corner, and the crossing ss_hot_high is run as well. Downwards
the range is the same as before (zero sink current).

The sinks can take up to the whole fold current: the diode carries at most 1.28 I_t against
0.28 I_t nominal, so the sinks can absorb 4.6 times their nominal current. That covers a load-to-tail
mismatch of up to 25 % of s a node, far more than the two bias mirrors give.

### Loop

The loop gain is the amplifier's gm times the mirror ratio units / 4 times the node's common-mode
resistance. The degeneration scales the diode and the sinks alike, so the loop gain stays: 41.5 dB at
tt against 41.2 dB without it (cmfb_loop, schematic, scratch netlists).

The second pole sits at the control node, gm(diode) / ((1 + x) C_ctl), so it drops by 1 + x. With the
resistors alone the phase margin fell from 59.0 to 47.6 degrees at tt (node 1). The grounded part of
each node capacitor sets the loop's unity-gain frequency, so we raise it from 7 to 11 units a side and
take 2 units off the floating part, which keeps the differential capacitance and fc: 7 to 12 units
gave 59.5 degrees at tt. The area grows by 8 MIM units a node, about 1200 um2, and the resistors add
about 900 um2 for the four amplifiers.

### Noise

| Run (ss, 85 C, code 15, schematic) | Sinks | Output noise | Input-referred |
|---|---|---|---|
| sizing only (share 0.07, pairs W 2 L 4) | 15.1 % | 131.1 uVrms | 193.3 uVrms |
| with degenerated sinks | 2.8 % | 122.5 uVrms | 180.7 uVrms |
| and grounded capacitors 12 units | 2.8 % | 121.7 uVrms | 179.5 uVrms |

These figures come from the noise breakdown on scratch netlists and will be repeated on the built
cells. The change alone does not bring the noise row within its limit.

### Checks after the build

cmfb_loop at tt, ss and ff and at the crossing ss_hot_high (loop gain, phase margin, ctl_v, common-mode
error); cmfb_unit at tt; offset at tt with 16 samples; filter at tt, ss and ff; im3 at ss and ff; the
noise breakdown at ss, 85 C.
