# Layout rules

The project measures some layout rules with its own KLayout Python scripts under rules/, on every GDS that
`make gds` builds. Each script takes GDS files, reads the top cell named after the file, resolves the kit's
layer names from sg13g2.lyp and prints its figures. It exits 0 when every figure holds, 1 on a violation and
2 with the reason when it can't read a GDS or resolve a layer. You run them all on lp1m and its two OTA cells
(lp1m_ota1, lp1m_ota2) with `make rules`, which `make test` also runs, within a budget of 2 minutes. These
scripts add to the kit's DRC deck, which signoff applies, and never replace it.

## Guard rings

Every MOS device must sit inside a closed guard ring of its own kind, drawn in the cell that holds the
device's instance. An NMOS needs a ptap ring (Activ with pSD, outside NWell) on VSS, and a PMOS needs an
ntap ring (Activ in NWell, without pSD) on VDD. In lp1m and its OTA cells, that cell is the device row, so a ring
that a parent cell draws never counts. The block's outer ptap ring round lp1m does not stand in for the ring
of a row.

Devices are found from the layers alone. A device is an Activ polygon under GatPoly, and it is a PMOS when
its gate lies in NWell. For each device, the rule checks that:

- a ring of the right kind among the Activ of the holding cell's own shapes encloses it in one of its holes,
  so an open ring or a ring of the other kind fails,
- Metal1 covers the whole ring,
- the ring's net carries the supply's label and no other (flat extraction by KLayout's LayoutToNetlist over
  Activ, Cont, Metal1 to TopMetal2 and their vias, named by the labels on the metals' text layers),
- the distance from the device to the ring is at most 10 um,
- the ring encloses no device that another cell holds.

The distance is measured for each inner edge of the ring as the shortest distance from that edge to the
device's active area, and the largest of these is the device's figure. For a rectangular row it is the
widest of the four gaps between the active area and the ring.

You run the rule by itself with:

    make rules RULES=guard_ring

The largest distance of each row cell, as printed by that command on 2026-12-25, is given below. The
device position is the centre of its active area in the row cell's coordinates. ota_fd.gds gives the same
figure for each of its rows, and in lp1m.gds both OTAs give it.

| Cell | Kind | Ring | Largest distance (um) | Device at (um) |
|------|------|------|----------------------:|----------------|
| row_n0_m11_m12_mb1_mb2 | NMOS | ptap on VSS | 3.250 | (16.810, 2.075) |
| row_n1_m3_m4 | NMOS | ptap on VSS | 2.050 | (12.050, 2.605) |
| row_n2_m5_m6 | NMOS | ptap on VSS | 2.230 | (4.550, 3.065) |
| row_p3_mb3 | PMOS | ntap on VDD | 1.630 | (4.290, 2.815) |
| row_p4_mt | PMOS | ntap on VDD | 1.630 | (9.810, 4.450) |
| row_p5_mct | PMOS | ntap on VDD | 1.630 | (8.430, 4.505) |
| row_p6_m7_m8 | PMOS | ntap on VDD | 2.050 | (18.090, 4.875) |
| row_p7_m7_m8 | PMOS | ntap on VDD | 2.050 | (18.090, 4.875) |
| row_p8_m10_m9 | PMOS | ntap on VDD | 2.830 | (7.050, 3.225) |
| row_p9_m1_m2 | PMOS | ntap on VDD | 2.830 | (11.590, 3.410) |
| lp1m_row_n0_mbn1_mbn2 (lp1m only) | NMOS | ptap on VSS | 2.050 | (7.290, 2.000) |
| lp1m_row_p1_mbp0_mbp1_mbp2 (lp1m only) | PMOS | ntap on VDD | 2.650 | (16.810, 2.000) |

The largest figure in both cells is 3.250 um, in row_n0_m11_m12_mb1_mb2. Every line of a violation contains
"guard ring", and the progress lines do not, so the fault guard_ring_delete of signoff/lp1m.toml is told
apart by that text. That fault deletes the ptap rings of OTA1's NMOS rows and keeps the outer ring, and the
rule then reports each of the three rows as having no closed ptap ring in its own cell.

## Latch-up: N+ Activ to substrate tie (LU.b)

    .venv/bin/python rules/latchup.py build/gds/lp1m.gds build/gds/ota_fd.gds

Every part of an N+ active area in the p substrate must lie within 20 um of a substrate tie. The layers are
derived as the kit's deck derives nact_fet and ptap (IHP SG13G2 DRC deck, common derivations and table
7.2 Latch-up):

| Region | Derivation |
|---|---|
| p substrate | outside NWell and PWell.block, less the 1 nm inner outline of DigiSub |
| N+ Activ | Activ not (pSD or nSD.block), in the p substrate |
| substrate tie | Activ and pSD, in the p substrate |

The script grows the ties by a radius and checks whether any N+ Activ is left uncovered. It first decides
the rule at 20 um, then bisects on the radius to 5 nm. The printed figure is the smallest radius found that
covers all of N+ Activ, which is the largest distance from any point of N+ Activ to its nearest tie. The
ties are grown by their Minkowski sum with a 256-sided polygon inscribed in the circle, with vertices on
both axes and the diagonals. A grown tie never reaches past the radius, so the figure is never low. It is
high by at most the 5 nm step plus 0.008% of the radius (1.5 nm at 20 um).

The printed point is the centre of what stays uncovered just short of the figure. When several points are
that far (lp1m has one in each ota_fd), the first in x is printed and the others are counted.

A cell with N+ Activ and no tie fails, and a cell without N+ Activ holds.

Note that the kit's deck checks LU.b differently. It grows the ties in 0.5 um steps with octagon corners
and flags an N+ Activ shape only when no part of it touches the grown ties. A long N+ area with one end
near a tie therefore passes there, and the octagon reaches beyond 20 um between the axes and the diagonals.
This script measures every point of the area, so it is stricter.

Figures on 2026-12-25, from `make gds` and the command above:

| Top cell | Largest distance (um) | At x, y (um) | Limit (um) | Result |
|---|---|---|---|---|
| lp1m | 5.209 | 337.720, 89.985 (and 432.810, 89.985) | 20 | holds |
| ota_fd | 5.209 | 46.040, 30.625 | 20 | holds |

In both cells the farthest N+ Activ is the same point of ota_fd (lp1m places its two ota_fd at 291.68 and
386.77 um in x, 59.36 um in y), inside the p+ guard ring of an NMOS row. The ring's inner edges are
10.41 um apart in y, so the exact figure there is 5.205 um. The run takes about 30 s on lp1m.

## Space beside a wide metal line

    .venv/bin/python rules/wide_space.py build/gds/lp1m.gds build/gds/ota_fd.gds

A metal line that is wide needs more space to its neighbours where the two run in parallel. The classes are
those of the kit's layout rules (IHP SG13G2 layout rules, sections 5.16 Metal1, 5.17 Metal2 to Metal5 and
5.25 TopMetal2):

| Layer | Wider than (um) | Parallel run above (um) | Minimum space (um) | Kit rule |
|---|---|---|---|---|
| Metal1 | 0.3 | 1 | 0.22 | M1.e |
| Metal1 | 10 | 10 | 0.6 | M1.f |
| Metal2 to Metal5 | 0.39 | 1 | 0.24 | Mn.e |
| Metal2 to Metal5 | 10 | 10 | 0.6 | Mn.f |
| TopMetal2 | 5 | 50 | 5 | TM2.bR |

The wide part of a layer is what survives when the merged drawing is shrunk by half the width and grown
back by the same amount, as in the kit's deck. A part exactly as wide as the threshold shrinks to nothing,
so only wider parts count, in either direction. TopMetal2 inside IND is left out of the wide part, because
the kit does not check TM2.bR in inductor regions.

The space is measured from every edge of the layer to the facing edges of the wide part, perpendicular to
them (projection metrics). The parallel run is the length over which the two edges face each other, and an
edge pair counts only when it exceeds the class's run by at least 1 nm. The run is taken per
pair of straight edges, so a neighbour with a jog presents two shorter runs. The check is unshielded,
because the wide part lies inside the layer's own drawing. With shielding, KLayout's separation check finds
no space between two wide lines and none in a notch between wide arms, only the space from a wide line to
a narrow one (klayout.db 0.30.14). A notch between two wide parts of one polygon is counted as a space.

For each class and layer the script prints the smallest space found up to five times the limit, and where
(the centre of the edge pair). A class with no line that wide, or with no such space and run, says so and
holds.

Figures on 2026-12-25, from `make gds` and the command above:

| Class | lp1m smallest space (um) | At x, y (um) | ota_fd smallest space (um) | At x, y (um) | Result |
|---|---|---|---|---|---|
| Metal1, 0.3 um | 1.020 | 319.140, 174.145 | 1.020 | 27.460, 114.785 | holds |
| Metal1, 10 um | no line that wide | | no line that wide | | holds |
| Metal2 to Metal4, 0.39 um | none under 1.2 um | | none under 1.2 um | | holds |
| Metal2 to Metal4, 10 um | no line that wide | | no line that wide | | holds |
| Metal5, 0.39 um | none under 1.2 um | | none under 1.2 um | | holds |
| Metal5, 10 um | 1.800 | 19.005, 34.910 | 2.500 | 9.075, 50.860 | holds |
| TopMetal2, 5 um | no line that wide | | no line that wide | | holds |

Neither cell draws TopMetal2.
