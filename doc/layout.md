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

One pp_gm unit is a cell of 20.0 um x 64.5 um, drawn once and placed 58 times in section 1 and 46
times in section 2. The p half-ladder stands in three res_high_po_0p69 columns on the left (RF; R3 over
R2; R1, R0a and R0b) and the n half-ladder mirrored on the right. Between them, from the top: the n-well
tap, the two loads as one two-finger PMOS with the vdd strip in the middle, the input pair, the common
tail as one two-finger NMOS about the tail node, and the eight trim switches p4 ... p1, tail, n1 ... n4 in
series in one diffusion with substrate taps beside it. The cell height is set by RF, one stripe of
59.70 um, so it did not shrink when the CMFB sinks left the cell; a shorter cell needs the ladder
stripes repacked over the three columns. Every net of the unit is a metal3 strap across the cell at a fixed height, reached from
its device by a metal1 lane and a stacked via, so placing units side by side joins their straps.

| Strap | Height (um) | Note |
|---|---|---|
| vdd, vbp | 63.15, 62.04 | over the n-well tap and the load gates |
| sp, sn | 56.0, 57.0 | pair sources |
| node upper, node lower | 52.6, 50.6 | outp on the upper one in "pn" rows, outn in "np" rows |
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

## CMFB, switch and sink blocks

Each channel has two blocks left of the array, I above the centre line and Q mirrored below it. Both
have NMOS in a line above a bank of metal3 straps and a second line below it, every source, drain and gate
on its own lane. A strap of a net that has a trunk or a port label starts at the block's left edge; the
strap of a net that stays inside the block spans its own lanes only.

The CMFB and switch block, next to the centre line, holds the CMFB amplifier of pp_cmfb (all of it but
M14 to M17, RP and RN) and the channel's test switches (cross-coupling switches in both sections, input
switches in section 1 too), with PMOS in the lower line. The CMFB devices come first in both lines, M11
and M10 at the left end, and the bank starts with ctl_out and deg_d, so the control line (cm_*_out) is a
few micrometres long. The nets of the CMFB PMOS (cascode_bias, fold, pbias, vdd) are at the foot of the
bank under the switch nets. fold is on the inner strips of M4, M6 and M9. RD is eight stripes of
16.06 um in series at the right end of the NMOS line.

The sink block, turned over above it, holds the CMFB sinks of the channel as fingers: the cascodes M14
and M15 in the line next to the CMFB block and the degenerated sinks M16 and M17 in the other line, each
sink under its own cascode at the same x, so that their sink_p and sink_n lanes coincide. p and n are
split into halves in the order p n n p (15 and 14 fingers in section 1, 12 and 11 in section 2). RP and
RN, two stripes each in series, stand beside the cascodes, where they reach down beside the CMFB
block's transistors and left of RD. The bank holds outn, outp, cascode_bias, sink_p, sink_n, deg_p,
the sinks' gate line cm_*_in, deg_n and vss; outn comes first because outp has the longer strap (its
halves are at both ends), and the gate line sits between the two deg straps. Only the node nets,
cascode_bias and cm_*_in leave the block.

## Trunks and ports

The straps of rows, blocks and the array's buses run left to a column of vertical metal4 trunks, one a net,
and meet their own trunk in a via3. An I net and its Q twin share one x, the I one above the centre
line. The node trunks stand second and third from the blocks, between the vss and vdd trunks, which
run past both of their ends. Ports are labelled on their trunk, or where their strap starts when they
have none (in_*, n2_*, cm_*_out in section 1; n1_*, cm_*_out in section 2).

## Node capacitors

Section 2's array holds 9 x 9 units of 11.6 um x 11.6 um (0.276 pF) inside a ring of dummies, at 20.1 um
by 13.5 um. Section 1's array, described below, has two more rows at the same pitch. Section 2 has, per
channel, floating halves A (top plate on p, bottom on n) and B (top n, bottom p) of 9 units and grounded units of 11 a side (bottom plate on vss). The centre unit and the ring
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
plate. The order of the lines in each channel is typed in a table, chosen from extractions so that p
and n, and I and Q, carry the same wiring. I lines leave at the top and Q lines at the bottom onto metal3 buses
(vss, p, n, vss). Foreign metal3 keeps 1.34 um from every capm edge.

### Section 1's array

Section 1 splits its node capacitance differently (spice/pp_section1.spice): floating halves A and B of 8
units and grounded units of 15 a side, the same differential capacitance of 23.5 units. Its CMFB
amplifier drives 29 sink units against 23 in section 2, so its loop needs the larger grounded share to
keep its phase margin. The array is 9 columns x 11 rows of active units, 92 used and 7 dummies (the centre
and (0,1), (0,3), (0,5) with their point images), again in a ring of dummies:

    PpaADBbnN
    BbnNpPpaA
    NnpPDNnpP
    PnbBPAanN
    NpnNDPpnN
    BbaADAabB
    PnpPDNnpP
    NpaANBbpP
    PpnNDPpnN
    AapPnNnbB
    NnbBDAapP

A and B are four pairs through the centre each. P and N are six pairs and one triplet each, P at (0,2),
(4,-1), (-4,-1) and N at its point image. N is P mirrored about the horizontal axis and B is A mirrored,
apart from the pairs on the centre row. The Q letters repeat the I pattern one column inward (column 4 to
3, column 1 to 2), with the Q triplets at (0,4), (3,-2), (-3,-2) for p and its point image for n. The
columns hold I and Q as in section 2. Section 1 has its own table of line orders, because the line next
to a channel's vss line picks up about 6 fF more than its neighbour and section 2's orders left p 3.9 %
above n.

The array is 27 um taller than section 2's. The foot of a row holds no metal3 or metal4 below its lowest
strap (p4 and n4, about 7.7 um up), so the rows stand 1.3 um below the array's outer edge and the buses and
the outer dummy row run under that foot. Section 1 grows from 427.2 um to 437.9 um in height.

## Bias

pp_bias is drawn by its own script, layout/pp_bias.tcl, in four rows with one tap ring each: the loop
resistor's 62 units of res_high_po_0p69 in one line with the fixed part and every trim segment split
into two mirror-image strings, the core pair M1 and M2 in two lines of seven with dummies, a band of the
small devices (vcm replica, start-up, kick and the output copies, with the eight units each of the
vbp copies M7 and M8 at its right end), and the PMOS mirror M3, M4 and M9 as ABBA with dummies. The
vcm divider stands left of the rows. The cell is 166.9 um x 80.3 um, 13 431 um2 (signoff's lvs figure
of `signoff run signoff/bias.toml` on commit 3cb15d6).
doc/design_notes.md ("Bias drawn") lists the patterns and the centroids read back from its extraction.

![pp_bias](pp_bias_layout.png)

## Results

From `signoff run signoff/section1.toml` and `signoff run signoff/section2.toml` on commit 9afd578 (kit
sky130, extracted). Magic's and KLayout's DRC and netgen LVS are clean on both sections and the bias;
antennas and density were not checked. Node wiring is the sum of every extracted capacitor that touches
the node net, coupling to other nets included, and the centroids come from the device positions of
signoff's flat.ext (scripts/section_layout.tcl).

| Figure | pp_section1 | pp_section2 | Limit |
|---|---|---|---|
| Size | 342.1 um x 437.9 um | 309.8 um x 427.2 um | |
| Area (lvs figure CELL.area_um2) | 149 882 um2 | 132 441 um2 | 150 000 um2 |
| Node wiring, I p / n | 656.0 / 653.1 fF | 573.6 / 567.5 fF | 200 fF a side (unmet) |
| Node wiring, Q p / n | 657.3 / 650.6 fF | 571.9 / 564.7 fF | 200 fF a side (unmet) |
| p against n, worse channel | 1.02 % | 1.26 % | 2 % |
| I against Q, worse side | 0.37 % | 0.49 % | 1 % |
| Centroid of each of the eight MIM groups | 0.0000 um from the centre | 0.0000 um from the centre | 0.5 um |
| Pole at code 9, tt / ss / ff (section1 and section2 benches) | 1.982 / 1.614 / 2.491 MHz | 1.999 / 1.626 / 2.514 MHz | 1.53 to 2.69 MHz |

The node wiring misses its budget about threefold. The array alone extracts about 310 fF a node: about
125 fF are the MIM units themselves (Magic gives each unit 2.86 fF between its plates and 4.7 fF from
its bottom plate to the substrate), and the rest are five lines at 0.8 um pitch in the 3.2 um that
capm.11 and met3.3d leave between two columns, their stubs and the buses. The rows, the trunks and the
blocks add about 300 fF. The row stands in signoff/pending with the drawings that were tried
(doc/design_notes.md).

Section 1's planted faults were caught in the same run: with two letters of its map swapped LVS still
matches and the centroid row reads 1.34 um for Ign and Qgn, and with the B halves strapped like A
LVS refuses the drawing.
