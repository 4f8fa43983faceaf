# ota_fd layout

The layout of ota_fd is generated from a sizing in two steps. lp1m has two OTAs, each with its own sizing in
the design JSON (ota.ota1, ota.ota2), so each is drawn as its own cell, lp1m_ota1 or lp1m_ota2, named by
`cell` (its position, ota1 or ota2, does as well). A sizing TOML names its own cell and needs no `cell`.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r boxbiq/layout/klayout_templates.py \
        -rd sizing=build/lp1m.json -rd cell=lp1m_ota1 -rd out=build/gds/lp1m_ota1_templates.gds
    PYTHONPATH=. python -m boxbiq.layout build/lp1m.json build/gds/lp1m_ota1.gds --cell lp1m_ota1 \
        [--engine laygo2|klayout]

The first runs inside the KLayout binary, where the kit's PCells load: it draws every template into
lp1m_ota1_templates.gds and writes their bounding boxes and pin shapes to lp1m_ota1_templates.json, with a
digest of the sizing. Every template's name starts with the cell's (lp1m_ota1_row_n0_..., lp1m_ota1_cap_cc),
so that the two OTA cells placed in lp1m share no template. The second refuses templates drawn for another
sizing, places and routes them, and writes lp1m_ota1.gds (and lp1m_ota1.placement.json, the
engine-independent placement). Both refuse a missing or unreadable sizing, a design JSON without the cell
or without a sizing for its position, or a sizing that names another kit, and then write nothing.
`boxbiq build` takes both steps for each OTA cell.

## Templates (KLayout)

- Device rows: one nmosHV or pmosHV PCell per row, with every finger of the row's devices and one dummy
  finger at each end. The unit is a finger pair (S g D g S), so all units of a row share their sources;
  rows group devices of one kind, source net, finger width and length. Each unit's two gates are joined by
  a poly bar above the active area and brought up to its gate track (Metal2); drains go down to their
  tracks, sources on a rail go straight to the ring. A dummy is wholly on one net (rail, or the source net
  of the input pairs), so LVS drops it.
- Guard ring round each row: p+ tap (Activ, pSD) on VSS for NMOS, n+ tap in NWell on VDD for PMOS, Metal1
  all round, a Metal2 rail over its top and bottom sides. Drawn from layers, not from ptap1/ntap1: ntap1
  draws nBuLay, which would bring the NBL rules (1 um width, 0.5 to 2.2 um spaces) to every PMOS ring.
- rppd (b = 0) with a via stack to Metal4 on each head; cmim with a Metal5 tab for its bottom plate and a
  TopMetal1 tab, TopVia1 and a Metal5 island for its top plate, both brought down to Metal4 pads.
- Via cells via12, via23, via34.

## Placement and wires (laygo2)

Rows are stacked on one vertical axis (NMOS widest first, then PMOS narrowest first). The P half of the
passives (RS1, CC1, CS1, RZ1) stands on the left, the N half mirrored on the right; RS stands at the
cell's edge and the column of the others beside the narrowest rows. Each net has one vertical Metal3 trunk
over the rows, P nets left of the axis and their N partners mirrored to the right, self-symmetric nets in
the middle. Row tracks (Metal2) reach the trunks with Via2; passive pads reach them on Metal4 with Via3.
Each port is labelled on its trunk (Metal3, text 30/25, pin 30/2).

laygo2 (0.6.9) gets a NativeInstanceTemplate per template, places the instances on a 10 nm PlacementGrid
(the right-hand passives with transform MY) and draws every wire and via with two RoutingGrids (m23:
Metal2/Metal3, m34: Metal4/Metal3) whose track positions come from the placement. The project's own
exporter writes laygo2's Instances, Rects, Pins and Texts into a klayout.db Layout that holds the
templates (laygo2's GDS interface needs gdspy, which the project does not install). `--engine klayout`
draws the same placement with klayout.db alone; tests/test_layout.py XORs the two GDS.

## Matching, nominal sizing

Rows as drawn from the sizing of build/lp1m.json (D: dummy finger; a name is one finger pair):

| row | kind | finger w / l (um) | units | box (um) |
|---|---|---|---|---|
| row_n0_m11_m12_mb1_mb2 | nmos | 4.15 / 2.0 | D M11 M12 MB1 MB2 M12 M11 D | 36.5 x 11.2 |
| row_n1_m3_m4 | nmos | 5.21 / 2.0 | D M3 M4 M4 M3 D | 27.0 x 9.8 |
| row_n2_m5_m6 | nmos | 6.13 / 0.5 | D M5 M6 M6 M5 D | 12.0 x 11.3 |
| row_p3_mb3 | pmos | 5.63 / 1.0 | D MB3 MB3 D | 12.1 x 10.2 |
| row_p4_mt | pmos | 8.90 / 1.0 | D MT MT MT MT MT MT D | 23.1 x 13.5 |
| row_p5_mct | pmos | 9.01 / 1.0 | D MCT MCT MCT MCT MCT D | 20.4 x 13.6 |
| row_p6_m7_m8 | pmos | 9.75 / 1.0 | D M7 M8 M7 M8 M7 M8 M8 M7 M8 M7 M8 M7 D | 39.7 x 14.9 |
| row_p7_m7_m8 | pmos | 9.75 / 1.0 | D M7 M8 M7 M8 M7 M8 M8 M7 M8 M7 M8 M7 D | 39.7 x 14.9 |
| row_p8_m10_m9 | pmos | 6.45 / 1.0 | D M9 M10 M10 M9 D | 17.6 x 13.4 |
| row_p9_m1_m2 | pmos | 6.82 / 0.5 | D M1 M2 M1 M2 M1 M2 M2 M1 M2 M1 M2 M1 D | 26.7 x 13.8 |

The table was written from build/gds/ota_fd_templates.json after `make gds` on 2026-12-25 06:09 UTC, with
the sizing that `boxbiq ota` wrote into build/lp1m.json (doc/ota_fd.md, section 7). Each matched pair has
a multiple of four fingers, so M1/M2, M3/M4, M5/M6, M9/M10, M11/M12 and M7/M8 each share one centroid in
their rows (tests/test_layout.py::test_pairs_share_a_centroid). M7/M8 span two rows whose centres swap.
MB1/MB2 have one finger pair each and sit side by side at their row's centre. MT shares the rows of M7/M8,
which have the same finger. The P/N order of two tracks in a row alternates over the rows, so that both
sides of a pair see the ring alike.

## Results

`make gds` and then `signoff run signoff/lp1m.toml -v`, 2026-12-25 06:09 UTC, from the project's root, with
the sizing of build/lp1m.json (`boxbiq ota`):

    PASS  lvs          1 of 1 items passed, 1 s
            pass ota_fd: 25 devices and 10 ports match
    PASS  pex          1 of 1 items passed, 1 s
            pass ota_fd: 590.4 fF and 0 resistors of wiring in build/signoff/lp1m/netlists/ota_fd.spice
    PASS  drc          1 of 1 items passed, 5 s
            pass ota_fd: no violation
    figures: ota_fd.area_um2=13386 ota_fd.wiring_fF=590.42

The cell is 92.08 um x 145.37 um (GDS bounding box). `tests/test_layout.py` draws two sizings in every
run.

## Not done yet

- Wiring stays on Metal1 to Metal4, except inside the cmim template: its top plate is reached through a
  TopMetal1 tab and TopVia1, and both plates through Metal5.
- Antenna rules are not run by signoff; the input gates hang on long Metal2/Metal3.
- RS is one straight rppd body (b = 0); at 100 um it sets the cell's height.
