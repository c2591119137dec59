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
its device by a metal1 lane and a stacked via, so placing units side by side joins their straps.

| Strap | Height (um) | Note |
|---|---|---|
| vdd, vbp | 63.15, 62.04 | over the n-well tap and the load gates |
| sink_p, sink_n | 59.0, 60.0 | CMFB sink sources, shared by every unit of a channel |
| sp, sn | 56.0, 57.0 | pair sources |
| node upper, node lower | 52.6, 50.6 | outp on the upper one in "pn" rows, outn in "np" rows |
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
stripes each. The blocks sit left of the array, I above the centre line and Q mirrored below it.

## Trunks and ports

The straps of rows, blocks and the array's buses run left to a column of vertical metal4 trunks, one a net,
and meet their own trunk in a via3. An I net and its Q twin share one x, the I one above the centre
line. The node trunks stand between the two deg trunks. Ports are labelled on their trunk, or where their
strap starts when they have none (in_*, n2_*, cm_*_out in section 1; n1_*, cm_*_out in section 2).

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

## Results

Section 1 with its 9 x 11 array, from `signoff run signoff/section1.toml --only drc,lvs,pex,spec -j 3`
on commit 920952d (kit sky130, extracted): DRC and LVS are clean on both sections, and the figures are

| Figure | pp_section1 | Limit |
|---|---|---|
| Size | 342.1 um x 437.9 um | |
| Area (bounding box) | 149 882 um2 | 150 000 um2 |
| Node wiring, I p / n | 656.0 / 653.1 fF | 200 fF a side |
| Node wiring, Q p / n | 657.3 / 650.6 fF | 200 fF a side |
| p against n, worse channel | 1.02 % | 2 % |
| I against Q, worse side | 0.37 % | 1 % |
| MIM group centroids | all eight on the centre (0.0000 um) | 0.5 um |
| Pole of node 1 at code 9 | 1.614 MHz at ss, 1.614 to 2.491 MHz over tt, ss, ff | 1.53 to 2.69 MHz |

The node wiring row still fails. Three benches ran on the same commit, with the wiring loads of both
drawn sections (make core wiring) in the schematic netlists:

| Run | Corner | Figures |
|---|---|---|
| `signoff sim signoff/phonepolyphase.toml cmfb_loop --corner ss` | ss | phase margin 50.5 deg (node 1), 46.1 deg (node 2), loop gain 39.6 / 39.0 dB, code 13 |
| `signoff sim signoff/crossings.toml cmfb_loop --corner ss_hot_high` | ss_hot_high | phase margin 50.0 / 47.8 deg, loop gain 31.6 / 31.4 dB, code 14 |
| `signoff sim signoff/phonepolyphase.toml filter --corner tt --samples 0` | tt | code 9, fc 1.980 MHz, image rejection 36.1 dB, gain -0.15 dB, 657 uA |

No other corner or bench was run on this drawing. The table below is an earlier scratch run of both sections, from
before section 1 had its own array. Both sections have changed since, and it was not rerun.

From `signoff run build/scratch/sections.toml --only drc,lvs,pex` on the layout of the commit that
adds this page (a scratch configuration of both sections, kit sky130, extracted). Magic's and KLayout's
DRC and LVS are clean on both sections. Antennas and density were not checked.

| Figure | pp_section1 | pp_section2 | Budget |
|---|---|---|---|
| Size | 348.8 um x 427.2 um | 316.8 um x 427.2 um | |
| Area (CELL.area_um2) | 149 090 um2 | 135 410 um2 | 150 000 um2 |
| Node wiring, I p / n | 643.9 / 654.6 fF | 591.1 / 602.6 fF | 200 fF a side |
| Node wiring, Q p / n | 642.2 / 644.9 fF | 589.3 / 592.9 fF | 200 fF a side |
| p against n, I / Q | -1.63 / -0.42 % | -1.91 / -0.60 % | 2 % |
| I against Q, p / n | 0.28 / 1.51 % | 0.30 / 1.64 % | 1 % |
| MIM group centroids | all eight on the centre | all eight on the centre | 0.5 um |

Node wiring is the sum of the Cw capacitors that touch the node in build/signoff/sections/netlists/CELL.spice.
It misses its budget about threefold. Magic's extraction of one MIM unit alone gives 2.86 fF between the
plates, 4.72 fF from the bottom plate and 0.30 fF from the top plate to the substrate, which makes about
131 fF a side from the 29 units of each node before any wire. The rest comes from the 580 um of node straps
in the rows, the lines and buses of the array, the trunks and the blocks. The centroids are read from
the device positions in build/signoff/sections/cells/CELL/flat.ext: every group's mean position equals
the mean of all 121 units (207.10 um, -5.95 um in section 1).

One bench ran on the new section 1 at tt: `signoff sim signoff/core.toml section1 --corner tt` (extracted
section 1, schematic pp_bias and pp_gm) puts the complex pole of node 1 at code 9 at 1.905 MHz, inside
the row's 1.53 to 2.69 MHz. No other bench, corner or the filter was run on these layouts.
