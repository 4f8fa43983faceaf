# Layout rules of the project

The project adds its own layout rules to the kit's DRC deck, which signoff applies. Each rule is a KLayout
Python script in rules/ that reads lp1m and ota_fd from build/gds, prints its figures and exits non-zero on
a violation or on an input it can't read (a missing or garbled GDS, another top cell, a layer name that is
not in the kit's sg13g2.lyp). You run them all with `make rules`, which `make test` also runs. The whole
target has a budget of 2 minutes.

## Guard rings

Every MOS device must sit inside a closed guard ring of its own kind, drawn in the cell that holds the
device's instance. An NMOS needs a ptap ring (Activ with pSD, outside NWell) on VSS, and a PMOS needs an
ntap ring (Activ in NWell, without pSD) on VDD. In lp1m and ota_fd, that cell is the device row, so a ring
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
