# Layout of pp_section1 and pp_section2

Both sections are drawn by one Magic Tcl script, layout/pp_sections.tcl, which `make layout` runs once for
each section (SECTION=pp_section1, then pp_section2). The device sizes are typed in the script and must
match the xschem cells and spice/pp_section1.spice and spice/pp_section2.spice, which LVS checks. Every
device comes from the kit's generators (magic::gencell), apart from the eight trim switches of a gm unit,
which are drawn by hand in one diffusion. The script writes build/layout/CELL.gds, runs Magic's full DRC
and exits non-zero on any error; `make layout` then renders doc/pp_section1.png and doc/pp_section2.png
with KLayout.

![pp_section1](pp_section1.png)

## Unit cell

One pp_gm unit and its CMFB sink unit (M14 to M17 of pp_cmfb) form a cell of 20.0 um x 64.5 um, drawn
once and placed 58 times in section 1 and 46 times in section 2. The p half-ladder stands in three
res_high_po_0p69 columns on the left (RF; R3 over R2; R1, R0a and R0b) and the n half-ladder mirrored on
the right. Between them, from the top: the n-well tap, the two loads as one two-finger PMOS with the vdd
strip in the middle, the sinks, the input pair, the common tail as one two-finger NMOS about the tail
node, and the eight trim switches p4 ... p1, tail, n1 ... n4 in series in one diffusion with substrate
taps beside it. Every net of the unit is a metal3 strap across the cell at a fixed height, reached from
its device by a metal1 lane and a stacked via, so placing units side by side joins their straps. The
straps are 0.6 um wide, apart from the node straps, which are kept at the 0.3 um minimum and 1.9 um or
more from their neighbours to keep the node wiring down.

| Strap | Height (um) | Note |
|---|---|---|
| vdd, vbp | 63.15, 62.04 | over the n-well tap and the load gates |
| sink_p, sink_n | 59.0, 60.0 | CMFB sink sources, shared by every unit of a channel |
| sp, sn | 56.0, 57.0 | pair sources |
| node upper, node lower | 54.0, 51.0 | 0.3 um wide; outp on the upper one in "pn" rows, outn in "np" rows |
| degn, degp, casc, ctl | 49.1, 48.1, 47.1, 46.1 | CMFB sink gates and sources |
| inp, inn, vbn | 44.05, 43.05, 42.1 | pair gates, tail gate |
| vss | 39.0, 32.0 | tail sources, switch taps |
| tail, n3, n2, n1, p1, p2, p3 | 36.65, 34 ... 28 | ladder nodes |
| trim0 ... trim3 | 19.0 ... 16.0 | switch gates |
| p4, n4 | 9.0, 8.0 | ladder nodes |

The straps of a gm instance's own nets (inputs, sp, sn, tail and the ladder nodes) stop short of the
cell's edges and are bridged across the units of one group only, because the schematic's pp_gm with
units=N shares those nets between its N units.

## Rows

Each channel has two rows, I above the capacitor array and Q below it as the mirror image about the
horizontal axis. The Gx group stands at the left of both rows and its own nets are joined from row to row
by metal4. A tap ring surrounds each row.

| Section | Upper row of a channel | Lower row |
|---|---|---|
| pp_section1 | Gx 9, damping 3, back 3 | Gx 8, Gin 6 |
| pp_section2 | Gx 9, forward 3 | Gx 8, damping 3 |

The upper row puts outp on the upper node strap and the lower row outn, so that p and n see the same
neighbours. A damping group ties its input straps to the node straps of its row with metal4. The inputs of
the other groups away from the left end reach the trunks on spare tracks at the foot of the row.

## CMFB and switch block

Each channel has one block: the CMFB amplifier of pp_cmfb (all of it but the sinks, which are in the
units) and the channel's test switches (cross-coupling switches in both sections, input switches in
section 1 too). NMOS stand in a line above a bank of metal3 straps and PMOS in a line below it, every
source, drain and gate on its own lane. RD is eight stripes of 16.06 um in series and RP and RN two
stripes each. The blocks sit left of the array, I above the centre line and Q mirrored below it. The
PMOS positions are typed in the script for each section, so that no PMOS lane meets an NMOS lane that
comes down to a strap below it.

## Trunks and ports

The straps of rows, blocks and the array's buses run left to a column of vertical metal4 trunks, one a net,
and meet their own trunk in a via3. An I net and its Q twin share one x, the I one above the centre
line. The node trunks stand between the two deg trunks and are 0.3 um wide, the others 0.4 um. Ports
are labelled on their trunk, or where their strap starts when they have none (in_*, n2_*, cm_*_out in section 1; n1_*, cm_*_out in section 2).

## Node capacitors

The array holds 9 x 9 units of 11.9 um x 11.9 um (0.290 pF) inside a ring of dummies, at 20.1 um by
13.5 um. Every section has, per channel, floating halves A (top plate on p, bottom on n) and B (top n,
bottom p) of 9 units and grounded units of 11 a side (bottom plate on vss). The centre unit and the ring
are dummies with both plates on vss. The map, with capitals for I (A, B, P, N) and small letters for Q,
and the top row first:

    NnaApBbpP
    BbbPPNnaA
    PnnNaNpnN
    BpaNABpnP
    AabADAbaB
    PnpBBPbpA
    NppPbNnpP
    AanNNPabB
    PpbBnAanN

Each group is its pairs through the centre and one triplet whose offsets add up to zero, for example A
at (0,1), (4,-1), (-4,0); B's triplet is its point image. Columns -4, -1, 1 and 4 hold I and columns -3,
-2, 2 and 3 hold Q, so I and Q lines fill the same number of channels. Each unit reaches the metal4
lines of the channel on its left with its top plate and of the channel on its right with its bottom
plate. A channel holds five lines at 0.8 um, p and n of I and of Q with vss between the pairs. Their
order is a table in the script, chosen from extractions of the array so that I and Q nodes carry the same
wiring: a unit's metal3 stub crosses every line between its plate and its own line, and one channel's
order can move a node by 12 fF. I lines leave at the top and Q lines at the bottom onto 0.3 um metal3
buses, p, n and vss at 1.5, 3.45 and 5.4 um from the array's edge. Foreign metal3 keeps 1.34 um from
every capm edge, so the five lines have 3.2 um between the top-plate via of one column and the bottom
plate of the next.

## Results

From `signoff run signoff/section1.toml --only drc,lvs,pex,spec -j 3` and the same for
signoff/section2.toml, on the layout of commit d46fd0f (kit sky130, extracted, figures from the
configurations' `layout` bench at tt and build/signoff/sectionN/spec/values.csv). Magic's and KLayout's
DRC and LVS are clean on both sections. Antennas and density were not checked.

| Figure | pp_section1 | pp_section2 | Budget |
|---|---|---|---|
| Size | 348.8 um x 427.2 um | 316.8 um x 427.2 um | |
| Area (CELL.area_um2) | 149 090 um2 | 135 410 um2 | 150 000 um2 |
| Node wiring, I p / n | 610.8 / 609.4 fF | 562.3 / 561.7 fF | 200 fF a side |
| Node wiring, Q p / n | 610.0 / 609.5 fF | 561.5 / 561.8 fF | 200 fF a side |
| p against n, worse channel | 0.23 % | 0.11 % | 2 % |
| I against Q, worse side | 0.14 % | 0.15 % | 1 % |
| MIM group centroids | all eight on the centre | all eight on the centre | 0.5 um |
| Complex pole at code 9, tt / ss / ff | 1.903 / 1.548 / 2.393 MHz | 1.912 / 1.555 / 2.406 MHz | 1.53 to 2.69 MHz |

Node wiring is the sum of every extracted capacitor that touches the node in
build/signoff/sectionN/netlists/CELL.spice, coupling to other nets included. It misses its budget about
threefold. The array alone, extracted as its own cell, gives 307 to 310 fF a node. About 125 fF of that
are the 29 MIM units of a node: Magic's extraction of one unit gives 2.86 fF between the plates, 4.72 fF
from the bottom plate and 0.30 fF from the top plate to the substrate. The rest of the array's share is its
lines at 0.8 um pitch, their stubs and the buses. The other 300 fF come from the 580 um of node straps in
the rows, the trunks and the blocks. In section 1, n1_i_p has 237 fF to vss, 208 fF to n1_i_n, 24 fF to
vbp and 32 fF to the two CMFB deg nets. The centroids are read from the device positions in
build/signoff/sectionN/cells/CELL/flat.ext: every group's mean position equals the mean of all 121 units.

The pole rows are the configurations' node-pole bench (benches/section1.sp and benches/section2.sp) on the
extracted section with the drawn bias at three corners. spice/pp_section1_wiring.spice and
spice/pp_section2_wiring.spice were regenerated by `make core wiring` from the extraction of this
layout. No other bench or the filter was run on these layouts.
