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
while the input pair stays two devices side by side. The CMFB sinks are 29-finger devices. A device
list is read from the netlist, so a new device in a cell (such as the sink resistors of pp_cmfb) is
drawn without a change to the script.

| Cell | Devices drawn | Size |
|---|---|---|
| pp_gm unit (units=1) | 14 | 64.4 um x 73.8 um |
| pp_tgate | 4 | 14.8 um x 7.8 um |
| pp_cmfb, units=29 | 19 | 224.6 um x 122.9 um |

The gm unit is one Magic cell placed 58 times. Its degeneration ladder is six straight
res_high_po_0p69 resistors, the longest of which (67.68 um) sets the height of the unit. The 116.72 um
resistor under the diode of pp_cmfb sets the height of that cell.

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
one zone only reuse the heights of other zones. The node nets come first, next to the cells, with the
row's own channel ahead of the other one, so that their lanes are the shortest, and they keep 2 um from
their neighbours. vdd and vss are 2 um wide. Metal3 trunks left of the rows join the nets that both rows use (supplies, biases, trim, vcm,
the test controls and the four node nets).

## Node capacitors

Each node has two antiparallel floating halves of 6 units (A: top p, bottom n; B: top n, bottom p)
and 20 grounded units a side (Gp, Gn), 11.9 um x 11.9 um cap_mim_m3_1 each. The units of 1I and 1Q
stand in 20 columns of 4, ordered I Q I Q ... Q I Q I, so each channel is symmetric about the centre of
the array. Inside a channel each unit has a partner at the point mirrored through the centre: A and B
units pair with their own kind, the odd A and B unit of a 9-unit half form one mixed pair, and each
grounded pair is one Gp and one Gn. Every group therefore has its centroid at the centre of the array,
except Gp and Gn, whose centroids are mirror images and whose sum is centred. A ring of 52 dummies
surrounds the array. Dummies have their plates shorted and tied to vss through a bottom-plate line,
because a floating plate has no DC path and the operating point then failed over to ngspice's transient
fallback in every bench. A count that does not
fill the columns leaves dummy pairs inside the array.

Each column has its top-plate lines in the channel on its left and its bottom-plate lines in the
channel on its right. The nearer line is reached directly (metal4 for the top plate, metal3 for the
bottom plate), the others over it in metal5 or under it in metal2. The two top lines stand 2.4 um
apart, and the vss line stands between the p and n bottom lines. The lines of the I columns leave the
array upwards to row I and those of the Q columns downwards to row Q.

Magic counts metal4 over metal3 inside a MIM as wiring, although capm lies between them at the top
plate's potential. The top contact of each unit therefore covers a tenth of the plate only
(generator parameter ccov = 10). Narrowing it from the full plate to a fifth had removed about 230 fF
a side of this count (signoff extract, extracted).

## Ports

Every port is labelled in the top cell: the trunk nets on their metal3 trunk, the others (in_*, n2_*,
cm_*) on metal2 at the left end of their strap.

## Results

DRC, LVS and extraction are signoff's. `signoff run signoff/core.toml --only drc,lvs,spec` passed drc (Magic
full rules and the KLayout deck) and lvs on the section as committed; the whole configuration, with pex
and the layout fault (a grounded MIM pair strapped to one side of the node, caught by LVS), runs in CI.
Antennas and density were not checked.

| Figure | Value | Source |
|---|---|---|
| Size | 2242.6 um x 441.6 um | make core |
| Area (pp_section1.area_um2) | 990 300 um2 | signoff run --only drc,lvs,spec, layout |

The section is large because every transistor has its own tap ring and the rows are long (29 units of
64 um a row); the 67.7 um straight resistors of the ladder set the height of a unit. Shorter rows, with
folded resistors and shared taps, would shrink the area and the strap capacitance together.

Wiring capacitance of the node nets, summed from the Cw capacitors of build/extracted/pp_section1.spice
(`signoff extract signoff/phonepolyphase.toml pp_section1`, extracted):

| Node | Total | To vss | To the other node nets |
|---|---|---|---|
| n1_i_p | 775 fF | 402 fF | 152 fF |
| n1_i_n | 866 fF | 449 fF | 171 fF |
| n1_q_p | 773 fF | 388 fF | 165 fF |
| n1_q_n | 858 fF | 455 fF | 157 fF |

The rest of each total goes to the cells' own nets (supplies, biases, inputs). The schematic estimated
104 fF a side to ground. The layout adds about 0.5 pF of differential capacitance to each node, where
0.05 pF was estimated. Its CMFB amplifier also loads the loop's control node (cm_i_in, cm_i_out and the
diode's degeneration node, about 105 fF together) and the sinks' drain and source nodes (100 to 145 fF
each), which took the phase margin of the node-1 loop from 59.6 to 41.7 degrees at ss, 85 C, 1.71 V
with high passives. Section 1 therefore has floating halves of 6 units and 20 grounded units a side
(section 2 keeps 9 + 9 and 11), the same differential capacitance less the wiring and a larger common-mode
capacitance, which lowers the loop's unity-gain frequency. The trim code at tt stays 9. The MIM array
adds about 250 fF a side of the node wiring, and the 2.2 mm straps and the lanes of the rows give the
rest. A strap of metal2 takes about 80 aF/um to the substrate, almost all of it at its edges, so only a
shorter row lowers it.

| Run | Pole of node 1 at code 9 (section1 bench) | Source |
|---|---|---|
| `signoff run signoff/core.toml --only drc,lvs,spec` at tt | 1.979 MHz | extracted section 1 |
| the same at ss | 1.615 MHz (limit 1.53 to 2.69) | extracted section 1 |
| the same at ff | 2.499 MHz | extracted section 1 |

The limits of the section1 row are the code-9 poles that codes 0 to 15 can still bring to 2.00 MHz,
from the filter's 16-code sweep at tt (fc at codes 0 and 15 is 0.743 and 1.304 of code 9, schematic,
runs/corners.log). The row is judged with the schematic of pp_bias and pp_gm (the bias and the node-1
load of section 2), which have no layout, so signoff cannot count it as met and it stands in
signoff/pending; on them it is met at every corner.

The whole filter at tt with the extracted section 1 (`signoff sim signoff/phonepolyphase.toml filter
--corner tt --samples 0`) chooses code 9 and reads fc 1.982 MHz, image rejection 35.90 dB, passband gain
-0.26 dB and 656 uA. The cmfb_loop bench reads 60.0, 60.5 and 61.9 degrees of phase margin at ss, tt and ff
and 57.1 degrees at ss, 85 C, 1.71 V with high passives (node 1, extracted section 1).
