# Layout of pp_section1

Section 1 (node 1 of I and Q) is drawn by one Magic Tcl script, layout/pp_section1.tcl, which
`make core` runs. The script reads the device sizes from the xschem netlists in build/netlist and the
connections and capacitor counts from spice/pp_section1.spice, so a change of W, L, mult, a resistor
length or a unit count in the cells or the section is drawn on the next `make core`. Every device comes
from the kit's generators (magic::gencell). The script writes build/layout/pp_section1.gds, runs
Magic's full DRC and exits non-zero on any error. `make core` then checks the GDS and renders
doc/pp_section1.png with KLayout.

![pp_section1](pp_section1.png)

## Cells

A cell is a line of devices. Every terminal goes down on its own metal1 lane to the bottom edge of the
cell, and gates and resistor tops are carried over their device in metal2 to a lane on its right. Each
transistor has its own tap ring, tied on its left side to vss or vdd. Copies of a device, and neighbours
of equal size, gate and bulk that share a source or drain, are drawn as fingers of one device: the two
loads of pp_gm are one two-finger PMOS with the vdd strip in the middle, and likewise its two tails,
while the input pair stays two devices side by side. The CMFB sinks are 29-finger devices.

| Cell | Devices drawn | Size |
|---|---|---|
| pp_gm unit (units=1) | 14 (16 of the schematic) | 63.4 um x 73.8 um |
| pp_tgate | 4 | 14.8 um x 7.8 um |
| pp_cmfb, units=29 | 16 (148 of the schematic) | 248.7 um x 7.8 um |

The gm unit is one Magic cell placed 58 times. The degeneration ladder is six straight
res_high_po_0p69 resistors, the longest of which (67.68 um) sets the height of the unit.

## Floorplan

Row I stands above the capacitor array and row Q below it, drawn as the mirror image of row I about the
horizontal axis, so every cell of one channel has its partner of the other channel at the same x. A
gradient along the rows therefore falls equally on both channels. A row holds, from the left:

| Zone | Content |
|---|---|
| cross-coupling switches | the four pp_tgate that feed the Gx cell of this row from the other node |
| Gx | 17 units |
| G damping, G back | 3 units each |
| Gin | 6 units |
| input switches | the four pp_tgate of the inputs |
| CMFB | one pp_cmfb with 29 units of sinks |

Under the cells of a row runs a bank of horizontal metal2 straps, one for each net. Every unit of a gm
group connects to the same straps, including its inner nodes (sp, sn, ta to te), so the N units of a
group are exactly the N-fold device of the schematic and LVS merges them. Straps of nets that belong to
one zone only reuse the heights of other zones. The node nets come last in the bank and keep 2 um from
their neighbours, so that only their own lanes and the capacitor lines reach them, and vdd and vss are
2 um wide. Metal3 trunks left of the rows join the nets that both rows use (supplies, biases, trim, vcm,
the test controls and the four node nets).

## Node capacitors

Each node has two antiparallel floating halves of 10 units (A: top p, bottom n; B: top n, bottom p)
and 7 grounded units a side (Gp, Gn), 11.9 um x 11.9 um cap_mim_m3_1 each. The units of 1I and 1Q
stand in 8 columns of 9, ordered I Q I Q Q I Q I, so each channel is symmetric about the centre of the
array. Inside a channel each unit has a partner at the point mirrored through the centre: A and B
units pair with their own kind, each grounded pair is one Gp and one Gn, and the one remaining pair of
each channel is a dummy. A ring of dummies, 42 in all, surrounds the array. Every group therefore has
its centroid at the centre of the array, except Gp and Gn, whose centroids are mirror images and
whose sum is centred. Dummies have their plates shorted and are left floating.

Each column has its top-plate lines in the channel on its left and its bottom-plate lines in the
channel on its right. The nearer line is reached directly (metal4 for the top plate, metal3 for the
bottom plate), the others over it in metal5 or under it in metal2. The lines of the I columns leave the
array upwards to row I and those of the Q columns downwards to row Q.

Magic counts metal4 over metal3 inside a MIM as wiring, although capm lies between them at the top
plate's potential. The top contact of each unit therefore covers a fifth of the plate only
(generator parameter ccov = 20), which removed about 230 fF a side of this count.

## Ports

Every port is labelled in the top cell: the trunk nets on their metal3 trunk, the others (in_*, n2_*,
cm_*) on metal2 at the left end of their strap.

## Results

DRC, LVS and extraction are signoff's (`signoff run signoff/core.toml`). The run of this revision
passed drc (Magic full rules and the KLayout deck), lvs and pex, and the layout fault (a grounded MIM
pair strapped to one side) was caught by LVS. Antennas and density were not checked.

| Figure | Value | Source |
|---|---|---|
| Size | 2237.8 um x 379.2 um | make core |
| Area (pp_section1.area_um2) | 848 514 um2 | signoff run, layout |
| All extracted wiring (pp_section1.wiring_fF) | 19 945 fF | signoff run, extracted |

Wiring capacitance of the node nets, summed from the Cw capacitors of build/extracted/pp_section1.spice
(`signoff extract signoff/core.toml pp_section1`):

| Node | Total | Of which to the other side of the node |
|---|---|---|
| n1_i_p | 993 fF | 253 fF |
| n1_i_n | 997 fF | 253 fF |
| n1_q_p | 1015 fF | 248 fF |
| n1_q_n | 1005 fF | 248 fF |

The schematic estimated 104 fF a side to ground. The layout gives about 740 fF a side to other nets and
250 fF between the two sides, so the differential node capacitance grows by about 0.62 pF against
0.05 pF estimated, roughly 8 % of the node. About a third of it comes from the capacitor array (lines,
stubs and the remaining contact strips) and the rest from the 2.2 mm straps and the lanes of the rows.

| Run | Pole of node 1 at code 9 (section1 bench) | Source |
|---|---|---|
| `signoff sim signoff/core.toml section1 --corner tt --schematic` | 2.034 MHz | schematic, no wire loads |
| `signoff sim signoff/core.toml section1 --corner tt` | 1.846 MHz | extracted section 1 |
| `signoff run signoff/core.toml`, worst corner (ss) | 1.533 MHz (limit 1.53 to 2.69) | extracted section 1, schematic bias |

The limits of the section1 row are the code-9 poles that codes 0 to 15 can still bring to 2.00 MHz,
from the filter's 16-code sweep at tt (fc at codes 0 and 15 is 0.743 and 1.304 of code 9, schematic,
runs/corners.log). The row is judged on the schematic of pp_bias and pp_gm (the bias and the node-1
load of section 2), which have no layout, so signoff counts it as not met.

The whole filter with the extracted section 1 (`signoff sim signoff/phonepolyphase.toml filter
--corner tt --samples 0 --out build/sim/filter_x`) chose code 10 instead of 9:

| Figure | Section 1 schematic, no wire loads | Section 1 extracted |
|---|---|---|
| Trim code | 9 | 10 |
| Centre frequency | 2.016 MHz | 1.995 MHz |
| Image rejection | 35.57 dB | 35.37 dB |
| Passband gain | -0.55 dB | -0.78 dB |
| Supply current | 714.3 uA | 765.7 uA (limit 750) |

The supply current follows the code, because the constant-gm bias raises its current with the square
of gm. The extra wiring capacitance therefore costs the supply-current row at tt, and it takes one of
the codes that the slow corners need. Taking one unit off each floating half (9 units instead of 10,
0.58 pF less differential capacitance) about makes up for it. The script draws that case as well (odd
halves form one mixed A-B pair). With spice/pp_section1.spice changed to 9 units for this one run and
not committed, `make core` passed Magic DRC, `signoff extract` matched, and the filter bench at tt
(build/sim/filter_x9, extracted section 1) chose code 9 with fc 1.999 MHz, 35.37 dB of image rejection,
-0.59 dB of passband gain and 714.7 uA of supply current.
