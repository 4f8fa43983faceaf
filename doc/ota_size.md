# ota_fd sized from gm/ID tables (`boxbiq.ota.size`)

`size(tables, loads, corners=("tt", "ss", "ff"), budget=None) -> Sizing` does the hand sizing of
"ota_fd: first sizing and characterisation" (section 2) itself, with the device figures read from gm/ID
tables (`tables.lookup(kind, corner, temp, quantity, l, vds, vsb, vgs=, gm_id=)`, the interface of
`boxbiq.ota.gmid.Tables`). Every figure below is on a synthetic EKV table written for the tests, not on the
kit's devices. The sizing from the kit's own tables, as `boxbiq ota` runs it, is in doc/ota_fd.md, section 7.

## 1. Interface

- `loads` (from the design JSON; SI):

  | key | meaning | lp1m, first integrator |
  |---|---|---|
  | `c_load_f` | capacitance on each output to ground | 1e-12 |
  | `r_diff_ohm` | resistance between the outputs | 20e3 |
  | `c_fb_f` | feedback capacitor, each output to the opposite input (C1) | 10e-12 |
  | `r_fb_ohm` | resistor in parallel with it (Rq); `null` for a lossless integrator | 11.26e3 |
  | `r_in_ohm` | all resistance from each input to the sources that drive it, in parallel (Rin) | 15e3 (bench) |
  | `c_wire_f` | optional, more capacitance on each output (default 0) | - |

  A missing or non-numeric key fails with `SizingError` naming it. In the closed filter OTA1's input also sees
  R21 (15 kOhm) from OTA2's output, so Rin and R21 in parallel are 7.5 kOhm; the ota_char bench has Rin only. Which one the
  JSON gives changes the sizing (section 3).
- `budget` (`Budget`): `gb_hz` 60e6 (GB = gm1/(2 pi Cc) at tt), `cc_f` 1e-12, `block_idd_a` 1.5e-3,
  `idd_margin` 0.30, `n_ota` 2, `ibias_a` 10e-6, `vcm_divider_a` 10e-6 (a guess: the divider is not drawn yet),
  `cmfb_tail_max_a` 40e-6.
- `corners`: any of tt (tt, 27 C, 3.3 V, rppd and cap_cmim typical), ss (ss, 125 C, 3.0 V, bcs), ff (ff, -40 C,
  3.6 V, wcs): the sign-off corners ss_hot and ff_cold with their supply, temperature and passives. The rules are
  checked at all three whatever is asked; the figures are reported for the ones asked.
- `Sizing`: `mos`, `res`, `cap`, `bias` in the structure of the sizing files (`tests/cases/sizing/hand_sizing.toml`) (`to_toml()` writes that
  file; `boxbiq.netlist.load_sizing` reads it back), `corners[c]` (`CornerFigures`: `gb_hz`, `ugf_ol_hz`,
  `ugf_dm_hz`, `pm_deg`, `ugf_cm_hz`, `pm_cm_deg`, `idd_a`, `vn_in_10k_v_rthz`, `vn_in_white_v_rthz`,
  `headroom_v` and its device, the closed forms `p2_hz`, `zero_hz`, `pm_hand_deg`, and each device's operating
  point), `worst[figure]` (the corner, by `worst_corner`: least for GB, crossings, margins, headroom; greatest
  for current and noise) and `design` (gm1, I1, I2, CMFB choice, Cc, the margin with Cc halved, the block
  current).
- Errors: `SizingError`; `TableError` (a `SizingError`) when the tables refuse a query, with the refused query
  in the message and the `LookupError` as its cause.

## 2. Method

1. **Cc and GB.** Cc = `cc_f` as a square cap_cmim (C = 1.5 fF/um2 area + 0.04 fF/um perimeter at tt, -10 % at
   bcs, +10 % at wcs, from the kit's cap_cmim model). gm1 = 2 pi GB Cc at tt.
2. **Input pair** (PMOS, bulk at VDD), L 0.5 um, gm/ID 15: I1 = gm1/15, W = I1/(ID/W). If W L < 36 um2, W is set
   to 36 um2 / L and I1 lowered until W (gm/W) = gm1 (gm/ID above 15, deeper in weak inversion).
3. **Bias.** IBIAS 10 uA in an NMOS diode (L 2 um, gm/ID 8), copied into the PMOS diode (L 1 um, gm/ID 10), the
   unit of every PMOS source at L 1 um, so the ratios are the widths: tail 2 I1, second stage I2, CMFB tail. The
   tail's copy error from its Vsd (read at tt) is taken out of its width, so that GB at tt is the asked.
4. **First-stage loads** (NMOS, gate on cmfb) at L 2 um (1/f noise, small gm3), gm/ID 8, at Vds = Vgs5.
5. **Second stage** NMOS L 0.5 um at gm/ID 10; rz starts at 0.65/gm6 at tt (rppd w 2 um) and is then placed
   with its zero 1/(Cc (1/gm6 - rz)) in the left half plane on the second pole (section 2a). I2 by bisection so
   that the least DM margin of the corners is 62.5 deg (60 to 65), never below the class-A floor
   (`class_a_floor`: the loads' current at 100 kHz and 0.25 V over 0.8). The margin with Cc at half its value is then predicted at that corner and recorded for the
   planted fault miller_half. It never moves the aim and never refuses a design.
6. **CMFB**: tail 30, 20 or 40 uA, and for each the error pair at gm/ID 8 to 16 in steps of 0.5 (wider for
   headroom), then 7.5 down to 6 (narrower for margin), tried in order; the first with a predicted pm_cm >= 69 deg
   and headroom at every corner. The CM loop of OTA2 in the extracted lp1m read 6.8 to 9.0 deg below the
   prediction (`doc/lp1m.md`, section Loop gains), and 69 deg keeps 60 deg on the block (55 in sign-off). The diodes m1112 copy m34 by the current ratio at the same L.
   Gcm = gm9 gm3 / (2 gm11) = gm9 I1 / I_ct. cs is 3 x Cgg9/2 (the sense lead-lag cs/(cs + Cgg9/2) >= 0.75);
   rs is one rppd body of 1 x 120 um.
7. **Headroom**: every device's Vds above 2/(gm/ID) by 0.1 V at every corner, m56 and m78 with 0.25 V of swing
   on top (1 Vppd). Node voltages: input and output CM at VDD/2, x at Vgs5, tail at VCM + Vsg1, CMFB tail at
   VCM + Vsg9, body effect of the pairs from their Vsb.
8. **Current**: IBIAS + its copy + tail + 2 I2 + CMFB tail per OTA, each copy at its own Vds (the table's
   ID/W at the diode's Vgs); n_ota x idd at the corner that draws most x 1.3 + IBIAS + divider <= 1.5 mA, else
   an error naming idd_a and gb_hz.

**Predictions.** At each corner the operating point is solved from the sizes (the mirrors' currents at their
Vds, each Vgs from the table's ID/W), then the half circuit, nodes x (gds1 + gds3; Cgg5 + drains of m1, m3),
z (rz to x, Cc to the output) and out (gds5 + gds7; load, drains of m5, m7):

    T_dm(s) = gm1 Z(s) beta(s),   beta = Yfb / (Yfb + 1/Rin + s Cgg1),   Yfb = 1/Rq + s C1,

with Yfb in series with (1/Rin + s Cgg1) loading the output, and R_diff/2, rs and cs to the DM midpoint. The
open loop (`ugf_ol_hz`, the ota_char bench's gbw_mhz) has the output loads only. The CM loop runs from the
sense node through gm9/2, the cmfb node (gm11 + gds, 2 Cgg3 + Cgg11 + drains) and gm3 into x, round the same
second stage, whose output now sees C_L, the feedback network and rs || cs in series with Cgg9/2 (no R_diff).
PM = 180 deg + the phase where |T| falls through 1 for the last time. The note's closed forms are reported
beside: p2 = (gm6 + GL)/(2 pi (Cout + Cx)), zero = 1/(2 pi Cc (1/gm6 - rz)), PM = 90 - atan(fu/p2) -
atan(fu/zero). Noise, differential at the input: vn^2 = 2 (Sid1 + Sid3)/gm1^2, white and with the flicker term
at 10 kHz (the tables' sid_flicker_w read at 1 Hz unless the tables give `flicker_ref_hz`).

The tables give no drain capacitance: 0.8 fF per um of width is assumed (the note's ~0.1 pF on the output for
124 um of drains).

## 2a. Each position, and GB from the rows it sets (`boxbiq.ota.choose`, `boxbiq.ota.positions`)

`boxbiq ota DESIGN --limits signoff/lp1m.limits.toml` sizes OTA1 and OTA2 each for its own place in the
closed filter and writes both sizings into the design JSON (`ota.ota1`, `ota.ota2`), drawn as the cells
lp1m_ota1 and lp1m_ota2. The loads of each place come from the design's element values:

| position | output loads (`c_load_f`, `r_diff_ohm`) | feedback (`c_fb_f`, `r_fb_ohm`) | input (`r_in_ohm`) | wiring (`c_wire_f`) |
|---|---|---|---|---|
| ota1 | none; R21 into OTA2's virtual ground (2 R21 between the outputs) | C1, Rq | Rin in parallel with R12 | 453.3 fF |
| ota2 | the bench load, 1 pF each and 20 kOhm across, in parallel with R12 into OTA1's virtual ground | C2, none | R21 | 528.8 fF |

The wiring is the larger side's total capacitance of each OTA's outputs in signoff's extraction of the first
lp1m (`OTA_OUTPUT_WIRING_F` in boxbiq/block.py).

For each position and each Cc of 0.5, 0.75 and 1 pF, GB starts at 20 times f0 and each floor may raise it.
The floors are read from the specification's rows, never typed in:

| floor | what is predicted | held to |
|---|---|---|
| drift | f0 and Q of the filter's dominant pair at each corner, the compensation made at tt with both OTAs' tt GB, this position's GB moved to the corner's | a quarter of the f0 row (0.75%) and of the Q row's room (1.25%): half of each row for the OTAs, split between the two |
| noise | this OTA's output noise over the noise row's band, from its input density (white and 1/f at each corner) through its own noise gain (`boxbiq.noise.ota_gains`) | its share of (0.8 of the noise row)² less the filter resistors' noise at the corner; the shares go as the square roots of the two noise gains' band integrals, which gives the least sum of gm1 |
| thd | the output stage's third harmonic referred to the input (m³/12 over gm/ID of m56, m the load current's swing over I2 at 100 kHz, divided by the first stage's GB/3f) through the same noise gain at 300 kHz | half the power of the thd row less 10 dB (the row less 13 dB), so that the two OTAs' harmonics, added in power, are held to the row less 10 dB |
| class_a | m at every corner | 0.8 |

A floor that asks for more raises GB by its factor (class_a raises the least I2 instead); once every floor holds,
GB steps back down by halving its last step four times. The least current at the corner that draws most
wins over the three Cc; both OTAs, their 30% margin, IBIAS and the divider must fit the supply row. The whole
filter is then compensated with each position's own GB (`compensate(..., ratios=...)`), its drift over the
corners must stay within half of each row, and the f0 shift of the compensation applied with its sign flipped
(the fault gb_sign_flip) is printed at tt and at the worst drift's corner.

The second stage's rz is placed, before the current is trimmed, with its zero in the left half plane on the
second pole at the corner that asks the longest rz (1/gm6 + 1/(2 pi p2 Cc) there, the rppd's own spread taken
out). Where the least current the second stage may take (class A, or the longest rz) already gives more than
62.5 deg, the margin stays above the 60 to 65 deg placement and `design.i2_floor` says so.

## 3. Figures on the synthetic table

The table: EKV devices (vt 0.65 / 0.75 V, n 1.3, mu Cox 180 / 55 uA/V2, lambda 0.08 um / L, corners vt +-70 mV,
mu x 0.9 / 1.1), written by `python tests/synthetic_gmid.py` into tests/cases/size/synthetic_gmid.npz. They are
of the right size for 3.3 V devices but are not the kit's: these figures say that the method runs and keeps its
rules, not what ota_fd will be.

Run: `PYTHONPATH=. python scripts/size_synthetic.py`, 2026-12-25 19:41 UTC, commit fb0dd43.

| device | kind | w (um) | l (um) | ng | w/ng (um) | current tt (uA) | gm/ID tt (1/V) | role |
|---|---|---|---|---|---|---|---|---|
| mb1 | nmos | 4.72 | 2.00 | 2 | 2.36 | 10.0 | 8.0 | IBIAS diode |
| mb2 | nmos | 4.72 | 2.00 | 2 | 2.36 | 10.6 | 8.0 | its copy |
| mb3 | pmos | 12.48 | 1.00 | 2 | 6.24 | 10.6 | 9.8 | PMOS bias diode, unit |
| mt | pmos | 50.46 | 1.00 | 6 | 8.41 | 41.9 | 9.8 | input tail |
| m12 | pmos | 72.00 | 0.50 | 8 | 9.00 | 21.0 | 18.0 | input pair |
| m34 | nmos | 9.88 | 2.00 | 4 | 2.47 | 21.0 | 8.0 | first-stage loads |
| m56 | nmos | 8.64 | 0.50 | 4 | 2.16 | 59.2 | 9.6 | second stage |
| m78 | pmos | 66.40 | 1.00 | 8 | 8.30 | 59.2 | 9.8 | second-stage sources |
| mct | pmos | 37.44 | 1.00 | 4 | 9.36 | 30.8 | 9.8 | CMFB tail |
| m910 | pmos | 12.00 | 1.00 | 4 | 3.00 | 15.4 | 8.4 | CMFB error pair |
| m1112 | nmos | 7.08 | 2.00 | 4 | 1.77 | 15.4 | 7.9 | CMFB diodes |

- rz: w 2.00 um, l 39.15 um
- rs: w 1.00 um, l 120.00 um
- cc: w 25.75 um, l 25.75 um
- cs: w 6.30 um, l 6.30 um

| figure | tt | ss | ff | worst |
|---|---|---|---|---|
| GB = gm1/(2 pi Cc) (MHz) | 60.03 | 49.58 | 71.15 | ss |
| open-loop unity gain, output loads (MHz) | 67.93 | 35.80 | 176.69 | ss |
| DM loop crossing, filter loading (MHz) | 57.52 | 31.53 | 155.31 | ss |
| pm_dm (deg) | 104.89 | 89.78 | 94.32 | ss |
| pm_dm, the note's closed form (deg) | 108.92 | 90.00 | 114.20 | - |
| p2 closed form (MHz) | 94.1 | 75.9 | 115.8 | - |
| rz zero, + = RHP (MHz) | -48 | -76 | -34 | - |
| CM loop crossing (MHz) | 12.15 | 9.43 | 15.72 | - |
| pm_cm (deg) | 85.59 | 78.88 | 94.62 | ss |
| idd per OTA, IBIAS included (mA) | 0.2116 | 0.2061 | 0.2173 | ff |
| vn_in at 10 kHz, differential (nV/rtHz) | 19.49 | 21.28 | 18.46 | ss |
| vn_in white (nV/rtHz) | 9.21 | 12.33 | 7.09 | ss |
| least Vds - Vdsat (V) | 0.336 | 0.117 | 0.543 | ss |
| device with the least headroom | mct | mct | mct | |

gm1 0.377 mS, I1 20.95 uA, I2 53.2 uA (gm6 at gm/ID 10: 0.532 mS), CMFB tail 30 uA, error pair at gm/ID 8.5; Cc 0.999 pF at tt; pm aimed at 62.5 deg; Cc halved: 70.38 deg at ss; block current 0.585 mA (2 OTAs at ff x 1.3 + IBIAS + divider).

Other loads and budgets, same table:

Run: `PYTHONPATH=. python scripts/size_synthetic.py --variants`, 2026-12-25 19:41 UTC, commit fb0dd43.

| loads | pm_dm worst (deg) | pm_cm least (deg) | I2 (uA) | idd ff (mA) | pm_dm with Cc halved (deg) |
|---|---|---|---|---|---|
| lp1m OTA1 as in the bench (Rin 15 kOhm) | 89.78 ss | 78.88 | 53.2 | 0.2173 | 70.38 |
| OTA1 in the closed filter (Rin and R21 in parallel, 7.5 kOhm) | 93.34 ss | 79.14 | 58.0 | 0.2283 | 75.11 |
| lossless integrator (C 11.25 pF, no Rq, R 15 kOhm) | 88.28 ff | 78.68 | 41.6 | 0.1907 | 78.85 |
| bench loads + 0.3 pF on each output | 87.81 ff | 78.52 | 53.2 | 0.2173 | 77.87 |
| GB 80 MHz | 79.59 ff | 71.76 | 53.2 | 0.2371 | 72.14 |
| block budget 0.5 mA | refused: idd_a: GB 60 MHz (gb_hz) with Cc 1.00 pF needs 0.217 mA per OTA at ff; 2 OTAs with 30 % margin, IBIAS and the VCM divider make 0.585 mA, more than the budget's 0.500 mA | | | | |

With rz on the second pole and the second stage held at its class-A floor, every margin lies well above the
60 to 65 deg placement, and the closed-filter loads and GB 80 MHz now size. Before rz was placed (commit
d052cb3, 2026-12-25 11:58 UTC) the CMFB rule refused both: the narrower error pairs that would give the CM
margin left mct less than 0.1 V of headroom at ss. The rule's 9 deg come from one block on the kit's tables
(lp1m), so a request far from lp1m can still be refused where a smaller allowance would do.

Halving Rin raises the second stage's class-A floor (53.2 to 58.0 uA): the feedback network in series with
the input's conductance draws more of the output's current at 100 kHz. The JSON must carry the resistance the
OTA really sees, which `boxbiq ota` now writes for each position (section 2a).

**The half circuit on the note's hand figures** (`test_half_circuit_on_the_notes_figures`, run with the tests below):
with gm1 0.43 mS, gm6 1.17 mS, Cc 0.98 pF, rz 0.55 kOhm, Cx 0.1 pF, GL 0.15 mS, first-stage gain 117, it gives
57.5 MHz open-loop unity gain, 53.9 MHz DM crossing and 64.9 deg, against the ota_char run on the schematic at
tt (note section 4): 57.76 MHz, 53.39 MHz, 63.61 deg.

## 4. Tests

`PYTHONPATH=. .venv/bin/python -m pytest tests/test_size.py -v`: the table reads back its closed form
(2 %), the sizes are in the structure of the sizing file and the netlister reads them, every layout rule, the
input pair >= 36 um2, GB at tt within 1 % of the asked, the same sizes from a table that holds Vgs 0.5 to 1.2 V only, gm1 against the EKV closed form (3 %), the margins
within their rules, the worst corners (and `worst_corner` with unequal values in both orders), the current as
the sum of its branches and the block budget, the white noise against 4kT(2/3)gm, the crossing on the probe's
two-pole case (633.55 kHz, 57.73 deg) and on a loop that starts below 1, the transimpedance at DC and in the
Miller range, rppd and cap_cmim against the kit figures of the note, each missing load, a non-numeric load,
three refusals by the tables (a corner, one quantity of one device, one L), a budget too small for the GB, an
unknown corner, a lossless integrator, corners asked in another order, the order of the CMFB choices and
its 69 deg and headroom limits just past, and the least corner deciding in both orders.

The floors and the pick (`tests/test_choose.py`): a drift just past the floor picks a larger GB, a noise
budget just past raises gm1, a THD floor just past raises GB, a supply budget just short is refused in one
line, the class-A floor holds at every corner, and the least current of two trials in both orders, with a
trial that misses a floor or was refused never picked. The positions (`tests/test_positions.py`): each
position's loads, the OTA noise gains at DC and far above f0, a flat gain's band power, garbled inputs, the
rows from the limits file and five broken limits files, the drift of both OTAs against each alone, the
flipped sign, and OTA1's loads equal to OTA2's giving OTA2's sizing while its own give it less current.

Each op-amp's own GB (`tests/test_compensate.py`): equal GBs give the one-GB coefficients, an ideal op-amp
is the limit of a fast one, every op-amp must be named, ratios of one compensate as one GB, unequal GBs place
the pair, and a ratio of zero or nan is refused.

Run: `PYTHONPATH=. .venv/bin/python -m pytest tests/test_size.py tests/test_choose.py tests/test_positions.py
tests/test_compensate.py`, 2026-12-25 21:04 to 21:07 UTC: 66, 12, 15 and 46 passed, with four listed misses
in test_size.py: the closed-form margin strays up to 5.2 deg from the solved half circuit once rz sits on the
second pole, and three cases that assert the 60 to 65 deg placement, which a second stage held at its
class-A current lies above (`signoff/pending`, boxbiq:ota:pm_placement). The whole suite
(`.venv/bin/python -m pytest -q`), 2026-12-25 20:50 to 20:56 UTC: 1609 passed, 7 xfailed (the listed misses).

## 5. Open points

- The kit's tables are joined now. `make check-ota` compares the sizing's prediction with the ota_char bench
  at tt within 15 % (doc/ota_fd.md, section 7). The synthetic figures of this note were not simulated.
- The tables carry no drain capacitance (0.8 fF/um assumed) and no Vdsat (2/(gm/ID) used).
- Noise: first stage only (the pair and its loads); the second stage, the CMFB and the resistors are left out.
- The CM loop leaves out the input pair's CM path through the filter (small, note section 5a).
- The systematic output CM offset (m34 at Vgs5 against m11 at Vgs11) is not predicted.
- The VCM divider's current (10 uA) is a guess until it is drawn.
- The drift floor uses the one-pole OTA model (A = GB/s); the second pole and the zero are left out.
- The THD floor counts the output stage alone; the input pair's and the CMFB's distortion are left out.
