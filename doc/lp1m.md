# lp1m: fully differential Tow-Thomas lowpass

lp1m is a second-order lowpass with f0 = 1 MHz and Q = 0.707 for an RF baseband on IHP SG13G2 (3.3 V
devices). Two OTAs of the ota_fd template (`doc/ota_fd.md`) form the two integrators of a Tow-Thomas loop.
Each is sized for its own place and drawn as its own cell: lp1m_ota1 (XOTA1) is the lossy integrator (Rin,
Rq, C1) and lp1m_ota2 (XOTA2) the lossless one (R21, C2). The Tow-Thomas inverter is left out,
because R12 feeds each output back to the opposite side's input of OTA1. With ideal OTAs

    w0^2 = 1/(R12 R21 C1 C2),   Q = Rq sqrt(C1/(R12 R21 C2)),   |H(0)| = R12/Rin.

Every resistor is a series string of equal rppd segments (w 2 um) and every capacitor a bank of equal square
cap_cmim units, so that the ratios that set f0, Q and the gain hold across process and temperature.
`boxbiq ota` moves the lengths of the segments so that the dominant pole pair sits at f0 and Q with each
OTA's own GB at tt (101.65 MHz for OTA1, 45.55 MHz for OTA2), and with the wiring of the cap array that lies
in parallel with each bank. Rin moves with R12, so the gain stays at 0 dB. A divider of rppd segments sets VCM at VDD/2
for both CMFB loops, and a mirror turns the 10 uA into IBIAS into one copy for each OTA.

You build the block from source with `make` (or `.venv/bin/boxbiq build build/lp1m.json`), which writes
`build/netlist/lp1m.spice` and `build/gds/lp1m.gds`. The schematic is the template
`boxbiq/netlist/templates/lp1m.spice.j2`. The layout is `boxbiq/layout/lp1m_plan.py` (placement and
routing), `boxbiq/layout/lp1m_templates.py` (templates from the kit's PCells, drawn in the KLayout binary)
and `boxbiq/layout/lp1m.py` (the laygo2 engine, with klayout.db as the fallback).

## Ports

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| INP, INN | input | differential input, common mode at VDD/2 from the driving stage |
| OUTP, OUTN | output | differential output, OUTP follows INP at DC; common mode near VDD/2 |
| IBIAS | input | exactly 10 uA flowing into the block from VDD. Every figure of this document holds for 10 uA, and a lower current lowers f0. |

The outputs are characterised with 1 pF from each output to VSS and 20 kOhm between OUTP and OUTN (the
next section's input).

IBIAS sets the current of both OTAs, so f0 follows it through their GB. The compensation places the pole
pair for the GB at 10 uA, and a smaller current leaves the pair below f0_pred. With a current 10% low, f0
fails its ±3% row at ss_hot under the fixed mismatch seeds of the f0_error_mismatch row, so IBIAS must come
from a reference that holds 10 uA closely at that corner.

## Elements

`boxbiq ota` sizes the passives after the compensation from the kit's models in ngspice at tt and 27 C
(`boxbiq/passives.py`, `make build/lp1m.json`, 2026-12-25 20:18 to 20:19 UTC). Each segment is the
compensated value over its count. The replica is one segment at the ideal unit value, for the f0 prediction
of the ac bench.

| element | device | count a half | w (um) | l (um) | each | wanted |
|---|---|---|---|---|---|---|
| Rin, R12, R21 | rppd | 8 | 2 | 13.74 | 1810.55 ohm | 1810.68 ohm |
| Rq | rppd | 6 | 2 | 13.42 | 1769.19 ohm | 1769.04 ohm |
| replica | rppd | - | 2 | 14.24 | 1875.16 ohm | 1875.66 ohm |
| VCM divider (RVH, RVL) | rppd | 6 each | 1 | 106.77 | 27.501 kOhm | 27.5 kOhm |
| C1, C2 | cap_cmim | 8, 9 | 28.81 | 28.81 | 1.24963 pF | 1.25 pF |
| MBN1, MBN2 | sg13_hv_nmos | ng 2 | 8 | 2 | - | - |
| MBP0, MBP1, MBP2 | sg13_hv_pmos | ng 4 | 16 | 2 | - | - |

The 10 nm grid leaves every string within 0.01% of its wanted value, and the replica and the cap unit within
0.03%. Compensated for both OTAs' GB and the banks' wiring, Rin, R12 and R21 are 0.9654 of their ideal
value and Rq 0.9432. The one-sizing block, with one GB of 59.96 MHz, had segments of 2 x 13.67 um
(1801.50 ohm) and, in Rq, 2 x 13.20 um. R0·C0, the replica times the cap unit, is 2.34326 ns. A fit of the
rppd and cap_cmim models gives 258.45 ohm/sq and 35 ohm of heads at w = 2 um, and 1.5 fF/um2 plus
0.04 fF/um for cap_cmim. `tests/test_passives.py` compares the simulated values with the kit's sheet and
head values, within 1% (1826.05 ohm against 1831.41 ohm for a 2 x 13.86 um segment).

The plates of every cap_cmim are placed alike: the top plate (PLUS) on the OTA's virtual ground, the bottom
plate on its output.

## Layout

![lp1m layout](lp1m_layout.png)

The picture is generated from `build/gds/lp1m.gds` by `scripts/render_layout.py` (`make
doc/lp1m_layout.png`, 2026-12-25 20:59 UTC, from the layout of the sign-off run below).

The block is 497.70 um x 260.94 um, 0.130 mm2, within the 0.15 mm2 of the area row. The one-sizing block
was 521.26 um wide (0.136 mm2). The cap array sets the height. Positions are the boxes of the placed cells
in `build/gds/lp1m.gds` and the trunks and pins of `build/gds/lp1m.placement.json`, both from `make gds`
after the sizing (2026-12-25 20:19 UTC), which the sign-off run below checked, in um from the lower left
corner.

| part | x | y | notes |
|---|---|---|---|
| outer ptap ring on VSS | 0 to 497.5 | 0 to 260.7 | 1 um band round the whole block |
| cap array | 4.0 to 276.7 | 4.0 to 256.7 | 8 x 8 units, a ring of dummies round a 6 x 6 core |
| trunks | 279.7 to 288.4 | full height | one vertical Metal3 trunk a net, P nets mirrored by N nets about VSS |
| port pins | 280.9 to 287.2 | −0.13 to 0.52, 260.16 to 260.81 | on the port's trunk at the bottom edge (VSS, INP, INN, IBIAS) or the top edge (VDD, OUTP, OUTN) |
| OTA1 (lp1m_ota1), OTA2 (lp1m_ota2) | 291.7 to 368.7, 371.7 to 455.3 | 59.1 to 189.2, 61.5 to 189.2 | one instance of each OTA cell, Metal4 channel above them |
| VCM divider | 458.3 to 493.5 | 81.2 to 189.2 | RVH and RVL interdigitated, a dummy at each end |
| Rin, R12 | 291.7 to 355.3, 358.3 to 421.9 | 38.8 to 53.7 | P and N halves interdigitated, a dummy at each end |
| bias rows | 424.9 to 442.4 (NMOS), 445.4 to 482.5 (PMOS) | 38.8 to 47.4 (NMOS), 38.8 to 48.6 (PMOS) | each row in its own cell inside its own guard ring |
| R21, Rq | 291.7 to 355.3, 358.3 to 407.5 | 10.6 to 25.6 (R21), 10.6 to 25.2 (Rq) | as Rin |

The two OTA cells differ in size (lp1m_ota1 76.98 um x 130.04 um, lp1m_ota2 83.62 um x 127.69 um), so
their bottom edges are 2.35 um apart.

The cap array holds C1 and C2 of both halves (34 units) and 30 dummies, whose plates are both on VSS. The
core, top row first (D is a dummy):

    D   D   D   D   D   D   D   D
    D C1N C2N C1P C2P C2P C1P   D
    D C2N C1N C2P C2N C2P C1N   D
    D C2P C1P C1P C1N   D C2N   D
    D C1P C1N C2N C2N C2N C1N   D
    D C2P C2N   D C1P C2P C1P   D
    D C2P C1N C1P C2N C1N C2P   D
    D   D   D   D   D   D   D   D

The centroids of C1P and C1N lie on the array's centre. C2P and C2N share one centroid 0.079 of a pitch
from it, the closest that nine units on a 6 x 6 core allow. Every unit has the same two stubs, and every
row that holds filter units carries all eight signal nets across its full width, with VSS shields between
the pairs. The wiring runs over the array on Metal1 to Metal4. Every resistor string has all its segments
at one length and one width, and each string's two halves are interdigitated in one row.
`tests/test_layout_lp1m.py` checks the centroids within a tenth of a pitch, every dummy, the lengths and
widths, the rings, the port pins at the edge and the equality of the laygo2 and klayout.db engines' GDS (XOR).

Each port's trunk runs on past its last connection to the top or bottom edge of the block, where its
label and its 0.3 um x 0.65 um pin shape (Metal3.pin) sit. The pin shape goes 0.13 um past the ring's
Activ, so that it touches the outline of the LEF. The plan takes the edge that adds the least trunk, where
a run beside another net's trunk counts twice, and sends INP and INN, and OUTP and OUTN, the same way.

### Sign-off of the layout

`make build/lp1m.json`, then `signoff run signoff/lp1m.toml` (`make signoff`, which builds the netlists,
the GDS and the LEF first), 2026-12-25 20:41 to 20:46 UTC:

| check | lp1m | lp1m_ota1 | lp1m_ota2 |
|---|---|---|---|
| drc, the kit's KLayout deck | no violation | no violation | no violation |
| lvs | 161 devices and 7 ports match | 25 devices and 10 ports match | 25 devices and 10 ports match |
| pex ("c") | 4313.7 fF of wiring | 499.8 fF of wiring | 537.9 fF of wiring |
| size of the GDS (um) | 497.70 x 260.94 | 76.98 x 130.04 | 83.62 x 127.69 |
| lef, rebuilt | 497.76 by 260.94 um, 7 pins, no metal outside a PIN or OBS; views/lp1m.lef equals the built one | - | - |

The tables of the following sections come from this run unless they name another. Every row of the
specification holds at every corner, and of the stretch rows only output_offset is missed (section
Operating point). The run ends SIGNOFF OPEN, because its faults check is open on the two entries that
`signoff/pending` lists and on nothing else (section Planted faults).

The lp1m netlist instantiates its two OTA cells, lp1m_ota1 (XOTA1) and lp1m_ota2 (XOTA2), and does not
carry their subcircuits. signoff takes each from that cell's own schematic, `build/netlist/lp1m_ota1.spice`
and `build/netlist/lp1m_ota2.spice`. signoff does not run the density and antenna rules.
The block has no metal fill, so the kit's density rules would fail on it.

The extracted wiring on the filter's nets, in fF (summed over the capacitor lines of signoff's extracted
lp1m netlist of the same run, with `scripts/compare_wiring.py`'s reader):

| net | total | to VSS |
|---|---|---|
| INP, INN | 10.9, 15.9 | 1.8, 0.9 |
| a1n, a1p (OTA1 inputs) | 406.9, 430.5 | 140.0, 139.4 |
| o1p, o1n (OTA1 outputs) | 409.9, 434.1 | 173.6, 168.7 |
| a2n, a2p (OTA2 inputs) | 401.8, 409.9 | 197.7, 196.7 |
| OUTP, OUTN | 509.9, 515.5 | 221.2, 218.1 |

About 145 fF of each virtual ground's wiring is to its own bank's bottom plate, in parallel with C1 or C2
(142.8 and 145.4 fF for C1's halves, 143.0 and 143.9 fF for C2's). On the first layout it raised both by
about 1.4%, which lowers f0 by about as much. `boxbiq ota` therefore compensates C1 and C2 as drawn, whole
units plus 145.5 and 146.7 fF (`boxbiq/block.py`), and `make check-wiring` (`scripts/compare_wiring.py`)
fails when signoff's extraction moves more than 10% from those figures. On the extraction of the run above
it reads −1.8%, −0.1%, −2.5% and −1.9% (`.venv/bin/python scripts/compare_wiring.py
build/signoff/lp1m/netlists/lp1m.spice`, 2026-12-25 21:01 UTC), as `make check-wiring` read at 20:26 UTC on
an earlier sign-off run of the same build.

Each OTA output carries 410 to 516 fF. The sizing and the benches ota_char1 and ota_char2 put each
position's own wiring allowance on its outputs, 453.3 fF for OTA1 and 528.8 fF for OTA2, the larger side of
each in the extraction of the one-sizing block (`doc/ota_fd.md`, section 8). This extraction stays below
both (434.1 and 515.5 fF). The one-sizing block held ota_fd alone with 0.53 pF on each output in the rows
ota_fd_pm_dm_wired and ota_fd_pm_cm_wired, which the rows ota1_pm_dm to ota2_pm_cm have replaced.

## Operating point

The op bench (`benches/op.sp`, `doc/op.md`) holds both inputs at VDD/2 from one source and feeds IBIAS from
the VDD source, so that idd_ma is all the current drawn from VDD. On the extracted lp1m (`signoff run
signoff/lp1m.toml`, 2026-12-25 20:41 to 20:46 UTC):

| corner | VDD (V) | idd_ma | vos_mv | vocm_mv | vocm − VDD/2 (mV) |
|---|---|---|---|---|---|
| tt | 3.3 | 0.4478 | 0 | 1670.6 | +20.6 |
| ss_hot | 3.0 | 0.4344 | 0 | 1518.4 | +18.4 |
| ff_cold | 3.6 | 0.4654 | 0 | 1823.1 | +23.1 |
| sf_hot | 3.0 | 0.4355 | 0 | 1517.7 | +17.7 |
| fs_cold | 3.6 | 0.4631 | 0 | 1824.1 | +24.1 |

The supply_current row (1.5 mA) holds at every corner with more than two thirds to spare. The one-sizing
block drew 0.7154 mA at tt. The extraction is "c", so the DC solution equals the schematic's, and vos_mv is
zero without mismatch (3e-7 mV at ff_cold). Over 40 fixed-seed mismatch samples at tt the output offset is
6.5 mV rms and at most 14.96 mV, and 21 samples miss the 5 mV of the output_offset stretch row (16 samples,
at most 14.9 mV, on the one-sizing block). The output common mode stays within 29.8 mV of VDD/2 in every
sample, 20.2 mV inside the project row output_cm_mismatch (50 mV).

`make check-op` splits the current at tt by branch on the schematic (2026-12-25 20:26 UTC, on the same
build):

| branch | mA |
|---|---|
| OTA1 (lp1m_ota1) | 0.1960 |
| OTA2 (lp1m_ota2) | 0.2000 |
| bias mirror | 0.0318 |
| IBIAS | 0.0100 |
| VCM divider | 0.0100 |
| all, from the supply source | 0.4478 |

Each OTA draws within 0.7% of its own bench with exactly 10 uA (ota_char1 0.1949 mA, ota_char2 0.1987 mA
at tt, in the sign-off run).

The outputs sit 17.7 to 24.1 mV above VDD/2, against 14 to 22 mV in the one-sizing block. The sizing does
not predict this systematic offset. The VCM divider gives VDD/2 to within 5 uV (1649.996 mV at tt, same
check). OTA2 sets the outputs' common mode, and the error is its own: with an ideal VCM, ota_char2 reads
1670.2 mV at tt and 1823.3 mV at fs_cold, within 0.8 mV of the block at every corner. OTA1 reads
1663.8 mV at tt in ota_char1. In both cells the first-stage loads copy the CMFB diodes at about 1.06 times
the ratio of the input tail to the CMFB tail (m34 over m1112 against mt over mct: 1.396 against 1.320 in
OTA1, 0.466 against 0.441 in OTA2). The branch currents of the re-sized cells were not measured. The
output_cm and startup rows (50 mV) hold with 25.9 mV to spare at fs_cold.

## Frequency response

![lp1m frequency response](lp1m_ac.png)

The ac bench (`benches/ac.sp`, post-script `benches/post/ac_figures.py`) drives INP and INN differentially
around VDD/2 with the same loads and fits the dominant pole pair over 0.2 to 2 times the predicted f0
(`benches/post/fit_pair.py`). The model is a cubic numerator over the pair,
(n0 + n1·s + n2·s² + n3·s³)/(s²/ω0² + s/(ω0·Q) + 1). Besides the pair, the extracted block has a real zero in
each half-plane and further poles, all well above f0, and the numerator takes up their lift of |H| and
their phase in the window. A fit whose numerator has a zero inside the window is refused. The prediction is
f0_pred = 1 MHz × R0·C0/(R·C). R and C are a replica rppd segment at the ideal unit size and a cap_cmim
unit, simulated in the same run at the corner's models and temperature. R0·C0 is their product at tt and
27 C from the design JSON. `boxbiq build` passes the replica sizes to the bench in
`build/netlist/lp1m_bench.spice`. The picture is drawn by `scripts/plot_ac.py` (`make doc/lp1m_ac.png`
after `signoff run signoff/lp1m.toml`, 2026-12-26 02:36 UTC, from the run below).

gain_db is |H| at the sweep's lowest point, 10 kHz. A pole pair gives |H(0)/H(ju)|² = 1 + u²(1/Q² − 2) + u⁴
at u = f/f0, so at u = 0.01 and any Q of the q row the two differ by less than 0.0001 dB. The post-script
refuses a sweep that starts above 0.02 f0_pred, where the difference could reach 0.0004 dB. The fit's K is
printed beside it as gain_fit_db. n0 is extrapolated to DC from the window, so it is not used for the
passband_gain row.

On the extracted lp1m (`signoff run signoff/lp1m.toml`, 2026-12-26 02:26 to 02:32 UTC):

| corner | f0_err_pct | q | gain_db | gain_fit_db | f0 (kHz) | f0_pred (kHz) | fit_rms |
|---|---|---|---|---|---|---|---|
| tt | −0.68 | 0.7127 | −0.034 | −0.034 | 993.2 | 1000.0 | 2.7e−6 |
| ss_hot | −2.24 | 0.7244 | −0.045 | −0.045 | 1182.0 | 1209.1 | 1.0e−5 |
| ff_cold | +0.25 | 0.7064 | −0.028 | −0.028 | 837.4 | 835.3 | 8.3e−7 |
| sf_hot | −1.27 | 0.7159 | −0.042 | −0.042 | 980.0 | 992.6 | 4.3e−6 |
| fs_cold | −0.35 | 0.7111 | −0.030 | −0.030 | 1013.2 | 1016.8 | 1.8e−6 |

f0_error (±3%), q (0.67165 to 0.74235) and the stretch row passband_gain (±0.2 dB, on gain_db) hold at
every corner. The worst f0 is −2.24% at ss_hot, 0.76 points inside the row, against −1.65% in the
one-sizing block (the same bench on that block, section Before and after the per-position sizing).

Over 20 fixed-seed mismatch samples at tt, f0_err_pct lies between −1.55% and −0.28% (standard deviation
0.35%, over n − 1) and Q between 0.7112 and 0.7139, so f0_error_mismatch and q_mismatch hold. Most of that f0 spread is the bench's own single replica segment, whose mismatch moves
f0_pred (0.37% alone), while the filter's f0 itself spreads by 0.08%. The mismatch rows are run at tt only,
so the samples say nothing of the margin at ss_hot.

The fit and a vector fit of the same response (8 poles over 10 kHz to 30 MHz, `tests/rational_fit.py`)
give the same pair within 0.01% at tt and ss_hot (`.venv/bin/python -m pytest -s tests/test_fit_pair.py -k
vector`, on `tests/cases/ac/lp1m_ss_hot_h.txt` from the run above and on a tt response of an earlier
build).

The project aims at 0.5% in f0 at every corner. ff_cold (+0.25%) and fs_cold (−0.35%) meet it, tt
(−0.68%), sf_hot (−1.27%) and ss_hot (−2.24%) do not. The compensation places the pair at f0_pred at tt
with each OTA's GB alone (A = GB/s), and the pair lies 0.68% below it there. Over the corners the GB does
not follow 1/RC: at ss_hot f0 rises to 1.2 MHz while GB falls, and at ff_cold the reverse. Both OTAs sit at
the least GB that their rows ask (101.7 and 45.5 MHz), and f0 spreads over 2.50 points from ss_hot to
ff_cold, against 2.24 points in the one-sizing block, whose OTAs had 60 MHz. Every corner sits 0.29 to
0.60 points lower than in the one-sizing block, −0.68% at tt against −0.27% (section Before and after the
per-position sizing). A bias whose gm tracks the rppd would close it (`signoff/pending`,
boxbiq:bias:tracking). GB is not raised for the aim.

## Loop gains

The loop bench (`benches/loop.py`, a command bench of signoff) measures the four loops of the block in the
closed filter, on signoff's extracted lp1m at every corner, with the Tian probe of `benches/loop_probe.inc`
(`doc/ota_fd.md`, section 3). A deck cannot break a net inside the extracted subcircuit, so the script reads
the flat extracted netlist that signoff hands it (`$SIGNOFF_NETLIST`) and splits each OTA's output net into
three pieces:

| piece | what is on it |
|---|---|
| OTA side (`o1p_ota`, `OUTP_ota`, ...) | the OTA's own devices on the output (M5, M7 and Cc) and the wiring capacitance to the OTA's own nets |
| sense side (`o1p_sns`, ...) | RS and CS of the CMFB sense and the wiring capacitance to the sense midpoint cms |
| filter side (`o1p`, `OUTP`, ...) | Rq, C1 and R21 (OTA1) or C2 and R12 (OTA2), the output port and loads, and the wiring capacitance to VSS, VDD, the filter's nets and the other OTA |

A terminal on an output belongs to the OTA when another net of its element is one of that OTA's own nets
(prefix `xota1_` or `xota2_` in the flat extraction), and to the sense side when that net is the OTA's cms.
A DM probe sits between the OTA side and the filter side, and a CM probe between the OTA side and the sense
side, as in ota_char. The CM probe therefore breaks the CMFB loop itself and not the common-mode path
through the filter. Where a grounded capacitance sits relative to the break does not change Tian's loop gain,
y12/(y11 + y22), so every extracted capacitance keeps its own node at every corner.

The other way, the two extracted OTA cells in a rebuilt filter with lp1m's top-level capacitances added, was not
taken. signoff's lp1m extraction is flat and holds each OTA's own wiring on the same nets as the top-level
wiring, so those capacitances could not be added without counting the OTA's wiring twice.

Each run first simulates the split block with every probe at zero beside lp1m itself, both driven and loaded
as in the ac bench. The run fails unless every node voltage agrees within 1 uV and the differential response
within 1e-6 of its largest value. In the run below the largest differences over the five corners were
0.26 nV and 2.6e-11. On the one-sizing block at sf_hot the check run's response also matched the ac bench's
own output file within 1.4e-11 (`signoff sim signoff/lp1m.toml ac --corner sf_hot`, then the loop bench at
sf_hot, 2026-12-25 10:00 UTC).

Results on the extracted lp1m (`signoff run signoff/lp1m.toml`, 2026-12-25 20:41 to 20:46 UTC):

| corner | pm_dm1 (deg) | ugf_dm1 (MHz) | pm_cm1 (deg) | ugf_cm1 (MHz) | pm_dm2 (deg) | ugf_dm2 (MHz) | pm_cm2 (deg) | ugf_cm2 (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 94.69 | 89.69 | 70.12 | 16.25 | 97.21 | 35.08 | 80.36 | 7.62 |
| ss_hot | 87.44 | 49.17 | 64.59 | 13.39 | 89.55 | 22.49 | 78.26 | 6.24 |
| ff_cold | 77.77 | 185.22 | 76.47 | 18.76 | 98.31 | 64.79 | 83.31 | 8.80 |
| sf_hot | 90.39 | 62.72 | 65.46 | 14.29 | 92.82 | 26.05 | 78.06 | 6.65 |
| fs_cold | 96.38 | 120.46 | 73.57 | 17.53 | 100.56 | 43.94 | 82.14 | 8.34 |

The four phase-margin rows hold at every corner, each by 9.6 deg or more, OTA1's CM loop at ss_hot being
the least. Each OTA's second stage sits at the class-A current of its own load, with rz placing its zero
on the second pole, so both DM loops read 87.4 to 100.6 deg at every corner but one, far above the 60 to
65 deg that the sizing places a margin at when the current is free (ota_fd sized from gm/ID tables,
section 2a). The exception is OTA1's DM loop at ff_cold, which crosses unity at 185 MHz and reads 77.77 deg,
12.7 deg below the sizing's 90.49 deg at ff. ota_char1 on the extracted cell reads 81.30 deg there, so most
of the difference lies in the cell itself. It is a listed miss of the sizing's margin model
(`signoff/pending`, boxbiq:ota:margin_model_ff, and section Second method at one point). The one-sizing
block read 60.29 to 75.75 deg in its four loops, with OTA2's DM loop at sf_hot the least.

The CMFB loops keep a 30 uA tail in both cells, with the error pair at gm/ID 7 (14.2 um) in OTA1 and at
gm/ID 8 (19.36 um) in OTA2. The sizing predicts each CM loop with its own position's loads and wiring, and
the loop bench reads 4.41 deg below the prediction for OTA1 and 2.09 deg for OTA2 at ss_hot (69.00 and
80.35 deg predicted at ss). On the one-sizing block, with one prediction for both places, OTA2's CM loop
read 6.8 to 9.0 deg below it, which is why the sizing still asks the prediction for 69 deg
(`signoff/pending`, boxbiq:ota:cmfb_margin_rule).

OTA1's DM loop gain is negative at DC (ph_dm1_dc_deg −180.0 deg at every corner, lg_dm1_dc_db 52.6 to
58.2 dB). With OTA1's outputs held by the probe, OTA2 and the crossed R12 invert OTA1's output back
onto its input, so the filter's side presents a negative DC admittance to the break. The phase rises from
−180 deg, as that of a loop gain with one pole in the right half plane does, and crosses unity at −83.6 to
−102.2 deg over the corners. On the one-sizing block, read point by point at tt and fs_cold, it rose to
about −72 deg near 2.5 MHz and fell back through the crossing at −105 to −107 deg, and a one-off run of the
loop deck at tt with the voltage run's ratio printed gave 111 dB for the voltage-injection loop gain alone
and 61.8 dB for Tian's combined one. The Nyquist curve of such a loop gain circles −1 once
counterclockwise, which is the stable case for one such pole, and the margin is 180 deg plus the phase at
the crossing as for a loop that starts at 0 deg. The bench reads it that way.

OTA2's two loops start at 0 deg. OTA1's CM loop has two DC paths of opposite sign, its own CMFB and its
input common mode through Rq, C1 and OTA2's output common mode, and either can win. At the five corners it
starts at 0 deg (ph_cm1_dc_deg −0.05 to −0.07 deg, lg_cm1_dc_db 63.5 to 69.1 dB). At the crossings
slow_cold and sf_cold, on the ss and sf models at −40 C, it starts at −180 deg with 90.3 and 84.7 dB, and
its crossing and margin lie in line with the other runs (lp1m at the crossings of the specification's
ranges, section Results of the re-sized block). The one-sizing block read −180 deg for cm1 at every
corner. Which path wins where was not studied further.

Each probe has its own start phases in `benches/loop.py`: −180 deg for OTA1's DM loop, 0 or −180 deg for
OTA1's CM loop, and 0 deg for OTA2's two loops. The bench gives no figure, and exits non-zero, when a
loop's phase at 10 Hz lies more than 45 deg from every start phase of its probe, when a margin lies
outside 0 to 180 deg, or when a loop never crosses unity. A loop whose sign is reversed starts 180 deg away
from its own phase, so the probes with one start phase refuse it there. OTA1's CM loop may start at either
phase, so its margin refuses a reversal instead. The phase runs on from the start without wrapping, so a
reversed loop crosses unity 180 deg away from the true one and reads a margin outside 0 to 180 deg (−105
or 255 deg in the tests below, from a start at 0 or −180 deg).

The script is checked against known loops (`tests/test_loop_bench.py`). A stand-in lp1m, named as signoff's
extraction names lp1m, puts the two-pole amplifier of the probe's own check in each OTA's place. OTA2 carries
the bench's loads. Between OTA1's outputs sit −1 kOhm in parallel with 600 ohm and 50 nF in series. Each
side's half of it is a negative admittance at low frequency, so that OTA1's DM loop starts at −180 deg with
a pole in the right half plane as lp1m's does, while in common mode it carries no current and the CM loop
starts at 0 deg. The command reads, against the closed form:

| loop | start (deg) | pm (deg) | closed form | ugf (MHz) | closed form |
|---|---|---|---|---|---|
| dm1 | −180.21 | 67.339 | 67.341 | 0.39824 | 0.39819 |
| cm1 | −0.06 | 69.764 | 69.771 | 1.87364 | 1.87289 |
| dm2 | −0.57 | 59.038 | 59.040 | 0.59869 | 0.59861 |
| cm2 | −0.06 | 73.919 | 73.929 | 1.44223 | 1.44125 |

The dm1 and cm1 figures equal those of `tests/cases/loop_probe_two_pole.sp` run alone with the same load,
within 0.01 deg (modulo 360 deg). With the negative load put from each of OTA1's outputs to VSS instead
(−2 mS in parallel with 300 ohm and 100 nF in series), the stand-in's CM loop of OTA1 also starts at
−180 deg, with a pole in the right half plane, as lp1m's does at slow_cold and sf_cold. It starts at −179.70 deg and reads 80.570 deg against
the closed form's 80.571 deg. A missing netlist, an ngspice error, a loop that never crosses unity and
each of the four loops with its gain turned round give no figure and a non-zero exit, and a cm1 margin
outside 0 to 180 deg from either start is refused.
Run: `.venv/bin/python -m pytest tests/test_loop_bench.py -v -s`, 2026-12-25 20:58 UTC, 32 passed.

## Start-up

![lp1m start-up at tt](lp1m_startup.png)

The startup bench (`benches/startup.sp`, post-script `benches/post/startup_figures.py`) starts lp1m from
0 V. VDD and the 10 uA into IBIAS ramp from zero to their full values in 10 us, and a controlled source
holds both inputs at half the ramped supply. The outputs carry the loads of the op bench. Every source is
at zero at t = 0, so the operating point that ngspice solves before the transient is the all-zero state,
and `uic` is not used. The deck prints that state, every node and branch current of the extracted netlist
(2523 vectors), and the post-script fails the run when one of them is more than 1 uV or 1 nA off zero. The
transient runs to 50 us with at most 10 ns between time points and is linearized onto a 10 ns grid, which
the post-script reads. Missing, garbled, short or NaN data fail the run and print no figure.

A 20 mV differential step is applied to the inputs at 40 us. The figures and their rows:

| figure | what | row | limit |
|---|---|---|---|
| vocm_err_mv | largest \|VOCM − VDD/2\| over 30 to 40 us | startup (specification) | 50 mV |
| vod_err_mv | largest \|OUTP − OUTN\| over 30 to 40 us | startup_vod | 50 mV |
| outp_pp_mv, outn_pp_mv | peak-to-peak of each output over 30 to 40 us | startup_outp_pp, startup_outn_pp | 50 mV |
| settle_err_pct | \|change of OUTP − OUTN from 39–40 us to 49–50 us over the step − R12/Rin\| in % of R12/Rin | startup_settle | 1% |

The rows startup_mismatch and startup_vod_mismatch hold vocm_err_mv and vod_err_mv at 50 mV in each of 10
fixed-seed mismatch samples at tt, because a start-up that latches one half or splits the pair depends on
the offsets.

A railed pair (OUTP at VDD, OUTN at 0 V) has its common mode at exactly VDD/2, and a ringing common mode
can pass at a single instant. The common-mode row alone would pass both, so the project's rows hold the
difference and the swing of each output over the same window, and the step must settle to the DC gain.
R12/Rin is the ratio of the drawn strings, which `boxbiq build` writes as `dc_gain` into
`build/netlist/lp1m_bench.spice` (1 for lp1m).

On the extracted lp1m (`signoff run signoff/lp1m.toml`, 2026-12-25 20:41 to 20:46 UTC):

| corner | VDD (V) | vocm_err_mv | vod_err_mv | outp_pp_mv | outn_pp_mv | settle_err_pct | step gain |
|---|---|---|---|---|---|---|---|
| tt | 3.3 | 20.624 | 4.6e-7 | 1.5e-8 | 3.0e-8 | 0.389 | 0.99611 |
| ss_hot | 3.0 | 18.401 | 3.9e-7 | 1.0e-7 | 1.2e-7 | 0.518 | 0.99482 |
| ff_cold | 3.6 | 23.065 | 5.5e-7 | 1.0e-7 | 1.2e-7 | 0.319 | 0.99681 |
| sf_hot | 3.0 | 17.747 | 4.9e-7 | 2.6e-8 | 6.4e-8 | 0.480 | 0.99520 |
| fs_cold | 3.6 | 24.066 | 4.6e-7 | 1.1e-7 | 1.3e-7 | 0.345 | 0.99655 |

Every row holds at every corner. vocm_err_mv is the operating point's offset (section Operating point) and
leaves 25.9 mV of the startup row at fs_cold, against 28.2 mV in the one-sizing block. Under mismatch at tt
(same run) vocm_err_mv lies between 14.46 and 29.84 mV and vod_err_mv between 1.36 and 12.17 mV. Each
sample equals the op bench's vocm_err_mv and vos_abs_mv of the same seed to within 1.8e-6 mV
(spec/values.csv and the run folders of the same run), so the block starts into its DC state with its own
offsets. The block comes up in one pass. While the bias and the CMFB loops come up, the output common mode
leaves VDD/2 by up to +248 mV (tt, at VDD 0.87 V) and −222 mV (ss_hot, at VDD 1.02 V), and at every corner
it is within 4.0 mV of its final value when the ramp ends at 10 us (read from each corner's
`startup_tran.txt` of the same run). The one-sizing block was within 3.5 mV by then. Without mismatch the
two halves stay equal, so the difference and the swing over the window are at the solver's resolution.

The common mode at the end of the run is the DC state of the op bench. `make check-startup`
(`scripts/compare_startup.py`) runs both benches at the five corners and fails when the startup bench's
vocm_err_mv, or its common mode at 40 us, differs by more than 1 mV from the op bench's figure at the same
corner. On 2026-12-25 20:26 UTC (same build) it found no difference at any corner, to the 0.001 mV of
vocm_err_mv and the 0.1 mV of the common mode as signoff prints them. The step gain is below 1 by the OTAs'
finite gain, not by the bench: at tt the ac bench's |H| at 10 kHz is 0.99611 (gain_db −0.0338 dB, same
run), against a step gain of 0.99611. The settling error is largest at ss_hot (0.518%, against 0.353% in
the one-sizing block), within the startup_settle row's 1%.

The slow-and-cold crossing was run on the one-sizing block only, outside CI, with `signoff sim
signoff/lp1m.toml startup --corner ss_hot --at temp=-40`, which keeps ss_hot's ss models, 3.0 V and bcs
passives and sets −40 C (the run's deck reads `.temp -40.0`). On 2026-12-25 12:01 UTC it gave vocm_err_mv
14.396, vod_err_mv 5.2e-7, outp_pp_mv 5.7e-8, outn_pp_mv 4.8e-8 and settle_err_pct 0.238, all within the
rows. It was not run on the re-sized block, whose op bench reads 24.1 mV there (lp1m at the crossings of the
specification's ranges, section Results of the re-sized block).

The picture is drawn by `scripts/plot_startup.py` from the tt run folder (`make doc/lp1m_startup.png` after
`signoff run signoff/lp1m.toml`, 2026-12-25 20:59 UTC). `tests/test_startup.py` runs the post-script on
written data (each row just inside and just past its limit, the worst of unequal values in both orders, the
window's edges, bad files) and the deck itself in ngspice with controlled-source stand-ins for lp1m: a
Tow-Thomas with one-pole OTAs, which passes, a railed pair, which fails startup_vod while the startup row
passes it, a ±100 mV common-mode limit cycle at 200 kHz, which reads 0 mV at 40 us and fails the common-mode
and swing rows, and a stand-in with an inner node held at 1 V, which the start check refuses.

## Noise

![lp1m output noise density](lp1m_noise.png)

The noise bench (`benches/noise.sp`, post-script `benches/post/noise_figures.py`) drives and loads lp1m as
the ac bench does and runs `.noise` of v(outp, outn) with 50 points a decade from 10 kHz. It prints
vn_uvrms, the differential output noise integrated over 10 kHz to 2 MHz in uV rms, which the noise row
holds at 150 uV, and the density at 10 kHz and at 1 MHz (vn_10khz_nv_rthz, vn_1mhz_nv_rthz). A decade
sweep from 10 kHz has no point at 2 MHz and ends at 1.99526 MHz. The deck therefore runs a second `.noise`
of two points over the rest of the band and adds the two integrated totals of ngspice's noise2 plots. The
input source of both runs is Vinp. It sets only the input-referred noise, which the bench does not print.

The deck writes the density, both totals and the integrated contribution of every noise source of the
main sweep into its run folder. The post-script reads them with signoff's netlist of the run
(`$SIGNOFF_NETLIST`), prints the share of each part of the block, and fails the run, and with it the row,
when a file is missing or garbled or when

- the sweeps do not start at 10 kHz and end at 2 MHz within 1e-9, or have fewer than 50 points a decade,
- a noise source or a point of the density is negative,
- the sources do not add up to ngspice's total within 1e-6, or the density does not integrate to it
  within 0.5%,
- devices that no rule of the table below places carry more than 0.1% of the noise power.

A negative source is how a fully-on MOS switch shows in some kits, whose thermal noise then reads
negative and pulls the total down. lp1m has no switch, and no source is negative at any corner.

On the extracted lp1m (`signoff run signoff/lp1m.toml`, 2026-12-25 20:41 to 20:46 UTC):

| corner | VDD (V) | temp (C) | vn_uvrms | 10 kHz (nV/rtHz) | 1 MHz (nV/rtHz) | OTA1 (uVrms) | OTA2 (uVrms) | filter resistors (uVrms) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.3 | 27 | 81.97 | 171.4 | 55.76 | 48.90 | 37.34 | 54.13 |
| ss_hot | 3.0 | 125 | **105.43** | 208.1 | 75.76 | 66.30 | 50.31 | 64.66 |
| ff_cold | 3.6 | −40 | 65.91 | 143.7 | 40.96 | 37.43 | 28.73 | 45.99 |
| sf_hot | 3.0 | 125 | 101.14 | 201.0 | 69.22 | 60.12 | 47.86 | 65.71 |
| fs_cold | 3.6 | −40 | 68.49 | 148.8 | 46.54 | 41.26 | 30.34 | 45.45 |

The noise row holds at every corner, with 44.6 uV to spare at ss_hot (54 uV in the one-sizing block,
96.06 uV there). The figures of the parts are taken over the main sweep (10 kHz to 1.995 MHz), which holds
99.94% of the noise power at tt. At the hot corners kT is a third higher, and at ss_hot the bcs passives
also move f0 up to 1.2 MHz, so that more of the band lies in the passband. On the schematic of the
one-sizing block at tt the bench read 75.97 uVrms (`signoff sim signoff/lp1m.toml noise --corner tt
--schematic`, 2026-12-25). The re-sized block was not run on the schematic.

The shares at tt, of the noise power over the main sweep (same run):

| part | uVrms | share (%) |
|---|---|---|
| OTA1, with its own Rz, RS, Cc and CS | 48.90 | 35.61 |
| OTA2, likewise | 37.34 | 20.76 |
| Rin | 22.53 | 7.56 |
| Rq | 26.41 | 10.39 |
| R12 | 22.47 | 7.52 |
| R21 | 34.92 | 18.17 |
| the four filter strings together | 54.13 | 43.63 |
| VCM divider | 0.039 | 2.2e-5 |
| bias mirror (MBN1, MBN2, MBP0 to MBP2) | 0.019 | 5.6e-6 |
| the bench's 20 kOhm load | 0.181 | 4.9e-4 |
| other: dummies, filter capacitors, signoff's ties | 0.023 | 8.0e-6 |

The OTAs give 56% of the power, against 48% in the one-sizing block, because each has the least GB and
current that its floors allow (the thd floor set both). OTA1 gives 1.7 times the power of OTA2 (3.1 times
before). In OTA1 the input pair carries 21.6% of the block's power and the first-stage NMOS loads (M3, M4)
14.0%, in OTA2 13.4% and 7.4%. The flicker noise of the OTAs (12.0% of the block's power from OTA1, 3.3%
from OTA2) sets the rise of the density below 100 kHz (171 nV/rtHz at 10 kHz against 81 at 100 kHz). The
divider and the bias mirror reach the outputs only in common mode, which the differential output rejects
except for the small asymmetry of the extracted wiring. The shares inside each OTA were summed from the
run's `noise_parts.txt` with the post-script's own grouping, by the gate and drain nets of each device.

### How the sources are grouped

ngspice names each noise source by its device and a suffix. Inside the bench's lp1m a device's name is a
letter, the instance path and the element's own name. On signoff's flat extraction these are, for example,
`n.xdut.x0.nsg13_hv_pmos` with the PSP sources `_idid`, `_flicker` and `_igig`, `n.xdut.x12.nr1` with
`_body thermal noise` (rppd, the r3_cmc model), `r.xdut.x3.r1` (the 55 mOhm series resistor of cap_cmim)
and `r.xdut.rfloat0` (signoff's 1e15 ohm tie on floating metal). PSP gives two sources the name
`_flicker`, so both are kept. On the schematic the OTA's devices keep their path, as in
`n.xdut.xota1.xm1.nsg13_hv_pmos`. The bench's own load is `rld`. Magic numbers the extracted devices
afresh, so the post-script places each device by its nets in the lp1m of the run's netlist:

| part | rule |
|---|---|
| OTA1, OTA2 | the instance XOTA1 of lp1m_ota1 or XOTA2 of lp1m_ota2 (schematic), a device on a net of the OTA's own (`xota1_*`, `xota2_*` in the flat extraction), or a MOSFET whose gate is the OTA's bias input ib1 or ib2 |
| Rin, Rq, R12, R21 | a string of rppd joined through its inner nets whose ends are INP or INN and an input of OTA1 (Rin), an output and an input of OTA1 (Rq), OUTP or OUTN and an input of OTA1 (R12), or an output of OTA1 and an input of OTA2 (R21) |
| VCM divider | a string from VDD to vcm or from vcm to VSS |
| bias mirror | any other MOSFET on IBIAS, pbias, ib1 or ib2 |
| load | the bench's own elements |
| other | MOSFETs with every terminal on one net or on the supplies, strings with fewer than two named ends, filter capacitors and signoff's ties |

On the extracted lp1m these rules place 110 devices in OTA1 and 112 in OTA2, 16 in Rin, R12 and R21 each,
12 in Rq, 12 in the divider and 16 in the bias mirror, which are the fingers and segments of the schematic,
plus the dummies inside each OTA's rows (same run).

ngspice-45 also prints an integrated total for each device. For the kit's OSDI devices (PSP and r3_cmc)
in the extracted lp1m at tt these totals add up to 2.8 times onoise_total, while the sources add up to it
within 1e-12 (same run). The post-script therefore sums the sources and leaves the device totals out.
`tests/test_noise_figures.py` runs one rppd segment alone in ngspice. Its sources give 4kTR within 0.1%,
with R from the test's own AC impedance (1801.50 ohm, a 2 x 13.67 um segment of the one-sizing block).

### Second method: the resistors in closed form

`scripts/noise_hand.py` computes the output noise of the filter's resistors with ideal OTAs. In the half
circuit, Rin, R12 and Rq inject their noise current into OTA1's virtual ground as the input does, so each
reaches the output with the lowpass response H times Rin/R. The noise of R21 adds to OTA1's output as
OTA2 sees it, with the gain H·Rin·(1 + s·Rq·C1)/Rq. Each of the eight resistors contributes 4kTR|G|²,
integrated over 10 kHz to 2 MHz with scipy's quad at T = 300.15 K. `tests/test_noise_hand.py` checks the
integration against kT/C for one resistor into a capacitor.

| values of the design JSON | Rin | Rq | R12 | R21 | total (uVrms) |
|---|---|---|---|---|---|
| compensated (`.venv/bin/python scripts/noise_hand.py build/lp1m.json`, 2026-12-25 20:51 UTC) | 22.52 | 26.31 | 22.52 | 34.65 | 53.92 |
| ideal (`.venv/bin/python scripts/noise_hand.py designs/lp1m.json --values ideal`, same time) | 22.96 | 26.52 | 22.96 | 34.79 | 54.48 |

The issue's 54.5 uVrms at 27 C is the second line, all four resistors of both halves at the values before
the GB compensation. Neither figure counts the VCM divider, the OTAs' own Rz and RS, or the load. On the
extracted lp1m at tt the four strings give 54.13 uVrms, 0.4% above the compensated hand figure (1.0% on
the one-sizing block). Rin and Rq lie 0.1% and 0.4% above their own figures, R12 0.2% below and R21 0.8%
above.

`make check-noise` runs the noise bench's deck and post-script in ngspice on `benches/lp1m_vcvs.spice`, a
bench-only lp1m with the same nets. Each OTA there is a pair of controlled sources of gain 1e6 about VCM,
and the resistors and capacitors are ideal at the compensated values of `build/lp1m.json`. The check
fails when the total or the figure of any resistor differs from the hand figure by more than 1%. A factor
of 2 in power moves the rms by 29% or 41%, so the check fails a resistor counted on one half only.
On 2026-12-25 20:26 UTC:

| figure | closed form | controlled-source build | difference |
|---|---|---|---|
| vn_rin_uvrms | 22.5203 | 22.5141 | −0.028% |
| vn_rq_uvrms | 26.3085 | 26.3012 | −0.028% |
| vn_r12_uvrms | 22.5203 | 22.5141 | −0.028% |
| vn_r21_uvrms | 34.6465 | 34.6320 | −0.042% |
| vn_uvrms | 53.9152 | 53.9085 | −0.012% |

The figures of each resistor end at 1.995 MHz on the build and at 2 MHz in the closed form, which accounts for
most of their −0.03%. The hand figure covers the resistors only. The OTAs' noise rests on the kit's PSP
models, and no second method checks it.

The picture is drawn by `scripts/plot_noise.py` from the run folders of tt and ss_hot (`make
doc/lp1m_noise.png` after `signoff run signoff/lp1m.toml`, 2026-12-25 20:59 UTC). The dashed line is the
hand density of the four strings at the compensated values.

## Distortion

The thd bench (`benches/thd.sp`, post-script `benches/post/thd_figures.py`) drives INP and INN with a
100 kHz sine of 0.25 V on each side around VDD/2, 1 Vppd differential, and loads the outputs as the ac
bench does. The run starts from the operating point and lasts 40 us, four periods, with at most 10 ns
between time points. `linearize` puts the record on a 10 ns grid, 1000 samples a period. The post-script
takes v(OUTP) − v(OUTN) over the last two periods (20 to 40 us) and computes the DFT at the fundamental and
at harmonics 2 to 9 on exactly those 2000 samples. No window is applied, because the record holds a whole
number of periods and every harmonic falls on a bin of its own. thd_dbc is 10 log10 of the summed power
of harmonics 2 to 9 over the power of the fundamental.

| figure | what |
|---|---|
| thd_dbc | THD over harmonics 2 to 9 (specification row thd, at most −60 dBc) |
| hd2_dbc to hd9_dbc | each harmonic against the fundamental |
| fund_vpk | amplitude of the fundamental of the differential output, V peak |
| in_vpk, gain_db | the fundamental of the differential input, and the output's against it |
| repeat_ppm | largest change of the differential output from one period to the next over 10 to 40 us, in ppm of fund_vpk |
| source_thd_dbc | the differential input through the same DFT |

The post-script prints no figure, and exits non-zero, when the record is missing, empty, garbled or NaN,
or is not 4001 rows on the 10 ns grid. It does the same when the input reads above −100 dBc through the
DFT (the record is not two whole periods of a 100 kHz sine), when the input amplitude is off 0.5 V by more
than 0.01%, when the output's fundamental is below a tenth of the input's, and when the output changes by
more than 10 ppm of its amplitude from one period to the next. The last check keeps a run that has not
settled from passing, and 10 ppm keeps the leakage of a slow drift below −100 dBc in every harmonic.

The filter's poles settle within the first period, and the CMFB and bias start from their operating point,
so two periods of settling are enough. The plan's bench settles for ten periods and measures four; the bench
takes two of each, because the settling check above holds the run to the same result at a third of the
time. repeat_ppm is 0.44 to 0.66 ppm at every corner, which comes from the interpolation onto the grid (0.03
ppm with a 2 ns step on the one-sizing block). A one-off run of the same deck lengthened to 200 us at every
corner (2026-12-25, one-sizing block) read the same THD to 0.001 dB in every period from the second to the
twentieth.

On the extracted lp1m (`signoff run signoff/lp1m.toml`, 2026-12-25 20:41 to 20:46 UTC):

| corner | VDD (V) | thd_dbc | hd2_dbc | hd3_dbc | hd5_dbc | fund_vpk (V) | gain_db |
|---|---|---|---|---|---|---|---|
| tt | 3.3 | −74.79 | −129.3 | −74.87 | −92.31 | 0.49796 | −0.036 |
| ss_hot | 3.0 | −69.08 | −125.5 | −69.21 | −84.42 | 0.49729 | −0.047 |
| ff_cold | 3.6 | −79.40 | −132.1 | −79.44 | −99.29 | 0.49825 | −0.030 |
| sf_hot | 3.0 | −72.84 | −126.7 | −72.92 | −90.84 | 0.49752 | −0.043 |
| fs_cold | 3.6 | −75.73 | −131.2 | −75.82 | −92.88 | 0.49816 | −0.032 |

The thd row holds at every corner, by 9.1 dB at ss_hot, the worst (by 25 dB in the one-sizing block, −85.09
dBc there). HD3 makes up most of the THD, and HD5 is next. The sizing holds each OTA's predicted distortion
to half the power of the row less 10 dB (−73 dBc), so that the two OTAs together are held to −70 dBc, and
that floor decided GB and current in both (ota_fd sized from gm/ID tables, section 2a). The block reads
0.9 dB above −70 dBc at ss_hot and below it at the other four corners. The two OTAs' predictions added in
power lie within 2.1 dB of the bench at every corner (section Second method at one point). The two halves
are identical without mismatch, so HD2 cancels to the solver's resolution. The row has no mismatch
samples. A one-off run of the one-sizing block with four fixed-seed samples at tt (2026-12-25, a scratch
configuration that adds a thd row with `samples = 4`) gave thd_dbc −88.13 to −90.50 and hd2_dbc −114.4 to
−130.6. The re-sized block was not run under mismatch.

### Floor of the measurement

Through the same deck and post-script, a resistor divider in lp1m's place reads thd_dbc −249.1 and the
Tow-Thomas with one-pole OTAs of the ac tests −248.8 (`.venv/bin/python -m pytest tests/test_thd_deck.py
-v -s`, 2026-12-25 12:27 UTC). The input itself reads −244.7 to −250.7 dBc (source_thd_dbc) in every run.
On a linear stage the integration and `linearize` have no nonlinearity to act on, so these figures are
the rounding of the 12-digit record and of the DFT.

On the block, the time step and the Newton tolerance set the floor. On the one-sizing block the bench's
settings gave −89.5487 dBc at tt. With a 5 times smaller step the figure moved by 0.0006 dB (`signoff sim
signoff/lp1m.toml thd --corner tt --at tran_tmax=2e-9`, −89.5493 dBc), and with reltol at 1e-5 in place of
1e-3 by 0.0008 dB (`--at tran_reltol=1e-5`, −89.5495 dBc, both 2026-12-25). These runs were not repeated on
the re-sized block, whose THD lies 15 dB higher at tt. Note that the time points fall off the 10 ns grid, so
`linearize` interpolates. It lowers the sine by 4 ppm at 10 ns (in_vpk 0.499998 V), which moves no
harmonic ratio by more than 0.001 dB.

### Second method

`tests/test_thd_deck.py` also runs the deck with a behavioural stand-in for lp1m, a B source with
vod = a·vid + c·vid² + b·vid³ around VDD/2 (`tests/cases/thd/cubic.sp`, a test case and never part of the
block). For vid = A sin(ωt) with A = 0.5 V, HD3 is b·A³/4 against the fundamental a·A + 3·b·A³/4, and HD2 is
c·A²/2 against the same. The test takes these exact ratios and requires agreement within 0.5 dB. The usual
b·A²/(4·a) differs from them by 0.008 dB at −70 dBc and by 0.08 dB at −50 dBc.

| a | b (1/V²) | c (1/V) | exact (dBc) | measured (dBc) |
|---|---|---|---|---|
| 1 | 5e-3 | 0 | HD3 −70.1111 | hd3_dbc −70.1104 |
| 1 | 0.05 | 0 | HD3 −50.1841 | hd3_dbc −50.1833 |
| 0.8 | −4e-3 | 0 | HD3 −70.0949 | hd3_dbc −70.0941 |
| 1 | 5e-3 | 1e-3 | HD2 −72.0493, HD3 −70.1111 | hd2_dbc −72.0491, hd3_dbc −70.1104 |

Every case agrees within 0.001 dB (same run as the floor). The stand-in has no dynamics, so the 0.0007 dB that
remains comes from the interpolation between time points. With tran_tmax at 2 ns the first case reads
−70.11111 dBc against −70.11114 (same test file). `tests/test_thd_figures.py` runs the post-script on written
records: two harmonics in both orders of size, harmonics 2 to 9 with a large 10th and 11th that must not
count, THD at −60.1 and −59.9 dBc against the row, a drift just inside and just past 10 ppm a period, a
decaying tail, a record at 99 and 100.5 kHz, records one row short or long or one or three periods short,
another input amplitude, a dead output, and missing, empty and garbled files. `tests/test_thd_deck.py` also
runs a first-order stage of 5 us, which has not settled by 10 us and gives no figure.

## Before and after the per-position sizing

The one-sizing block drew both OTAs from one sizing of ota_fd (GB 59.96 MHz with Cc 1 pF, 0.325 mA each at
tt). The re-sized block has OTA1 at GB 101.7 MHz and OTA2 at 45.5 MHz, both with Cc 0.5 pF, each at the
least GB and current that holds the sizing's floors (drift, noise, thd, class A), with rz placed on the
second pole (`make build/lp1m.json`, 2026-12-25 20:18 to 20:19 UTC). The thd floor decided both. It gives
each OTA half the power of the thd row less 10 dB, and both second stages sit at the class-A floor. Each
cell gives the one-sizing block before the slash and the re-sized block after it. The one-sizing figures
are those this document gave, the corners from `signoff run signoff/lp1m.toml` of 2026-12-25 11:48 UTC and
the crossings from lp1m at the crossings of the specification's ranges (12:02 to 12:14 UTC), except
f0_err_pct. That column is the ac bench on the one-sizing block built at commit f06fd6a (`signoff sim
signoff/lp1m.toml ac --samples 0 -j 1` with each corner's or crossing's options, 2026-12-26 02:30 to 02:31
UTC, with the present `benches/post/fit_pair.py`). The re-sized figures are the corners from `signoff run
signoff/lp1m.toml` of 2026-12-25 20:41 to 20:46 UTC and the crossings from `signoff sim signoff/lp1m.toml op
ac loop --samples 0 -j 1 --out build/cross/NAME` with each crossing's options (20:36 UTC), except
f0_err_pct, which comes from the sign-off run of 2026-12-26 02:26 to 02:32 UTC and the same crossings run
again at 02:32 to 02:33 UTC, on a build of the same design (`make check-design` equal).

| corner or crossing | f0_err_pct | pm_dm1 (deg) | pm_cm1 (deg) | pm_dm2 (deg) | pm_cm2 (deg) | idd_ma |
|---|---|---|---|---|---|---|
| tt | −0.27 / −0.68 | 73.08 / 94.69 | 68.81 / 70.12 | 62.53 / 97.21 | 63.87 / 80.36 | 0.7154 / 0.4478 |
| ss_hot | −1.65 / −2.24 | 71.81 / 87.44 | 68.34 / 64.59 | 61.12 / 89.55 | 63.16 / 78.26 | 0.6935 / 0.4344 |
| ff_cold | +0.59 / +0.25 | 75.75 / 77.77 | 69.32 / 76.47 | 65.32 / 98.31 | 64.70 / 83.31 | 0.7444 / 0.4654 |
| sf_hot | −0.70 / −1.27 | 70.77 / 90.39 | 66.92 / 65.46 | 60.29 / 92.82 | 61.36 / 78.06 | 0.6964 / 0.4355 |
| fs_cold | −0.06 / −0.35 | 74.90 / 96.38 | 70.29 / 73.57 | 64.56 / 100.56 | 65.87 / 82.14 | 0.7394 / 0.4631 |
| slow_cold | −0.47 / −0.78 | 71.93 / 92.19 | 67.17 / 67.77 | 60.51 / 93.69 | 61.74 / 78.31 | 0.6977 / 0.4371 |
| fast_hot_low | −0.39 / −0.93 | 73.42 / 96.82 | 69.89 / 70.71 | 63.97 / 98.30 | 65.32 / 81.47 | 0.7035 / 0.4398 |
| fast_hot | −0.28 / −0.82 | 73.31 / 96.92 | 69.86 / 70.94 | 63.74 / 98.80 | 65.28 / 81.52 | 0.7304 / 0.4567 |
| sf_cold | +0.21 / −0.13 | 72.23 / 79.78 | 66.08 / 70.13 | 60.77 / 94.19 | 60.45 / 79.14 | 0.7016 / 0.4388 |
| fs_hot_low | −1.32 / −1.88 | 74.11 / 92.90 | 71.16 / 69.55 | 64.49 / 94.03 | 67.02 / 81.30 | 0.7002 / 0.4385 |

The supply current fell by 37.4% to 37.5% in every row, to 0.434 to 0.465 mA at the corners (0.69 to
0.74 mA before). Both DM margins rose, to between 77.8 deg (OTA1 at ff_cold) and 100.6 deg, because both
second stages sit at their load's class-A current with rz on the second pole. OTA2's CM margin rose by 14
to 19 deg, while OTA1's moved by −3.8 to +7.2 deg, so the CM margins lie between 64.6 deg (OTA1 at
ss_hot) and 83.3 deg. Every row that these benches measure holds in every line of the table.

f0 reads −2.24% at ss_hot, against −1.65% before, and −1.88% at fs_hot_low. The one-pole model of the
sizing (A = GB/s) underrates how far the OTAs move f0 over the corners. The sizing predicted a drift
relative to tt of −0.31% at ss and +0.19% at ff, while the block moves by −1.57 points at ss_hot and +0.93
points at ff_cold. The worst figure leaves 0.76 points of the f0 row's 3%.

The output common mode stays within 24.1 mV of VDD/2 at every corner (fs_cold) and crossing (slow_cold),
and within 29.8 mV in every mismatch sample at tt, against the 50 mV of the rows output_cm and
output_cm_mismatch. The sizing does not predict this systematic offset (section Operating point). THD reads
−69.1 dBc at ss_hot (row −60 dBc, −85.1 dBc before) and the noise 105.4 uV at ss_hot (row 150 uV, 96.1 uV
before). The output offset misses the 5 mV of the stretch row output_offset in 21 of 40 samples, at most
14.96 mV (16 samples, at most 14.9 mV, before).

### Second method at one point

The sizing's own predictions (`make build/lp1m.json`, 2026-12-25 20:18 to 20:19 UTC, the design JSON and
its printed tables) against the benches of the sign-off run, the margins from that of 2026-12-25 20:41 to
20:46 UTC and the f0 figures from that of 2026-12-26 02:26 to 02:32 UTC, of the same design:

| figure | predicted by boxbiq ota | measured | difference | bar | result |
|---|---|---|---|---|---|
| OTA1 DM margin, ss against the loop bench at ss_hot | 88.42 deg | 87.44 deg (pm_dm1) | +0.98 deg | 3 deg | within |
| OTA1 DM margin, ff against the loop bench at ff_cold | 90.49 deg | 77.77 deg (pm_dm1) | +12.72 deg | 3 deg | miss |
| OTA2 DM margin, ss against the loop bench at ss_hot | 88.88 deg | 89.55 deg (pm_dm2) | −0.67 deg | 3 deg | within |
| OTA2 DM margin, ff against the loop bench at ff_cold | 103.98 deg | 98.31 deg (pm_dm2) | +5.67 deg | 3 deg | miss |
| OTA1 CM margin, ss against the loop bench at ss_hot | 69.00 deg | 64.59 deg (pm_cm1) | +4.41 deg | 3 deg | miss |
| OTA2 CM margin, likewise | 80.35 deg | 78.26 deg (pm_cm2) | +2.09 deg | 3 deg | within |
| OTA1 DM margin with Cc halved, ss against the fault miller_half at ss_hot | 66.82 deg | 66.75 deg | +0.08 deg | 3 deg | within |
| OTA2 DM margin with Cc halved, likewise | 69.20 deg | 70.89 deg | −1.69 deg | 3 deg | within |
| f0 shift with the compensation's sign flipped, tt against the fault gb_sign_flip at tt | −6.67% | −7.22% | +0.55 points | 1 point | within |
| f0 drift relative to tt, ss against the ac bench at ss_hot | −0.31% | −1.57 points | +1.26 points | 0.3 points | miss |
| f0 drift relative to tt, ff against the ac bench at ff_cold | +0.19% | +0.93 points | −0.74 points | 0.3 points | miss |

The fault runs are those of the sign-off run (`build/signoff/lp1m/faults/miller_half/run/spec/loop` and
`build/signoff/lp1m/faults/gb_sign_flip`). At ss the margin model holds within 1 deg in both DM loops, and
within 1.7 deg with Cc halved. At ff it misses OTA1's DM margin by 12.7 deg and OTA2's by 5.7 deg. ff_cold
is OTA1's least corner on the block, where the sizing put its least margin at ss. ota_char1 on the
extracted cell reads 81.30 deg at ff_cold, so most of the difference lies in the cell at its 185 MHz
crossing, which the model does not follow (`signoff/pending`, boxbiq:ota:margin_model_ff). The CM model
reads OTA1's loop 4.4 deg high, more than the bar of this table but within the 9 deg that the sizing keeps
in hand by asking 69 deg for a block that must keep 60 deg (`signoff/pending`,
boxbiq:ota:cmfb_margin_rule). The measured drift is each corner's f0_err_pct less that of tt (−0.68%). It
misses by more than its bar at both corners and is a listed miss (`signoff/pending`,
boxbiq:ota:drift_model). The one-pole model leaves out each OTA's finite DC gain and
second pole, whose spread over the corners moves f0 too.

The distortion and noise that the sizing predicts for each OTA, from the per-corner figures of the same
design JSON through the floors' own noise and thd functions (`boxbiq.ota.positions`, `Filter.floors`),
against the thd bench and the noise bench's shares of the same sign-off run:

| corner | THD predicted (dBc) | thd_dbc | OTA1 noise predicted (uVrms) | vn_ota1_uvrms | OTA2 noise predicted (uVrms) | vn_ota2_uvrms |
|---|---|---|---|---|---|---|
| tt | −74.2 | −74.8 | 52.5 | 48.9 | 37.9 | 37.3 |
| ss, ss_hot | −70.2 | −69.1 | 70.2 | 66.3 | 50.6 | 50.3 |
| ff, ff_cold | −77.3 | −79.4 | 40.7 | 37.4 | 29.4 | 28.7 |
| sf, sf_hot | −71.6 | −72.8 | 63.3 | 60.1 | 47.9 | 47.9 |
| fs, fs_cold | −75.9 | −75.7 | 45.3 | 41.3 | 31.2 | 30.3 |

The predicted THD is the two OTAs' HD3 added in power (−77.0 and −77.4 dBc at tt). It lies within 2.1 dB
of the bench at every corner and is 1.1 dB optimistic at ss, the corner that sets the floor. The predicted
noise lies above the bench's share at every corner, by 5% to 10% for OTA1 and by 0.1% to 3% for OTA2. No
bar is set for these two figures.

The sizing's predictions at tt against ota_char1 and ota_char2 on each cell's schematic at tt (`make
check-ota`, `scripts/compare_ota.py`, 2026-12-25 20:26 UTC, limit 15%):

| figure | OTA1 predicted | ota_char1 | difference | OTA2 predicted | ota_char2 | difference |
|---|---|---|---|---|---|---|
| open-loop unity gain (MHz) | 119.12 | 136.50 | −12.73% | 38.08 | 38.69 | −1.58% |
| DM margin in its place (deg) | 98.82 | 102.59 | −3.67% | 97.59 | 98.81 | −1.23% |
| CMFB margin (deg) | 73.86 | 75.88 | −2.66% | 83.98 | 84.75 | −0.90% |
| current, one OTA (mA) | 0.1959 | 0.1949 | +0.5% | 0.1997 | 0.1987 | +0.5% |

The current is not part of the check and is read from the same runs. OTA1's open-loop unity gain comes
closest to the limit, 2.3 points inside it.

## Planted faults

`signoff run` plants seven faults in copies of the project and checks that a row catches each
(`signoff run signoff/lp1m.toml`, 2026-12-26 02:26 to 02:32 UTC):

| fault | what the patch does | caught by | figure |
|---|---|---|---|
| gb_sign_flip | the compensation's scale factors applied with their sign flipped | f0_error | −6.41% to −8.59% (tt −7.22%), all five corners outside |
| rppd_drop | one Rq segment left out on one half, in the netlist and the layout | q | 0.644 to 0.658, all five corners outside |
| rppd_drop_r12 | one R12 segment left out on one half, likewise | f0_error | +1.03% to +3.66%, two corners outside |
| guard_ring_delete | the ptap rings of lp1m_ota1's NMOS rows deleted, OTA2, the bias rows and the outer ring kept | `make rules` | "guard ring", four rows of lp1m_ota1 |
| miller_half | Cc of both OTA cells at half its area in the netlists and the layouts, after sizing and compensation | not caught by phase_margin_dm1 | 65.6 to 73.8 deg |
| miller_half_dm2 | the same patch | not caught by phase_margin_dm2 | 70.9 to 76.7 deg |
| miller_half_cm1 | the same patch | phase_margin_cm1 | 44.94 to 57.30 deg, three corners below 55 deg |

The same patch is judged on three rows. miller_half_cm1 catches it on OTA1's CM loop, which runs round
the same second stage as the DM loop and falls to 44.94 deg at ss_hot and sf_hot and to 50.66 deg at tt.
Neither DM entry catches it, and both are rows of `signoff/pending`, so the faults check ends open and the
run SIGNOFF OPEN.
The one-sizing block caught the fault in dm2 at 45.7 to 49.8 deg. With Cc halved the loop bench reads, on
the faulty block's extraction (same run):

| corner | pm_dm1 (deg) | pm_cm1 (deg) | pm_dm2 (deg) | pm_cm2 (deg) | ugf_dm1 (MHz) | ugf_dm2 (MHz) |
|---|---|---|---|---|---|---|
| tt | 70.74 | 50.66 | 74.31 | 66.73 | 117.5 | 52.6 |
| ss_hot | 66.75 | 44.94 | 70.89 | 65.18 | 76.4 | 36.2 |
| ff_cold | 65.57 | 57.30 | 75.72 | 69.87 | 189.7 | 78.2 |
| sf_hot | 66.83 | 44.94 | 71.71 | 63.84 | 88.7 | 40.2 |
| fs_cold | 73.82 | 55.17 | 76.72 | 69.07 | 147.0 | 64.1 |

Both DM loops stay 10 deg or more above 55 deg with Cc halved, because the clean block's DM margins are
78 to 101 deg. The one-sizing block read 57.6 to 62.6 deg in dm1 and 45.7 to 49.8 deg in dm2 with the same
fault. Catching it on a DM row would take OTAs with less margin than the floors give them, and the design
is not made weaker for that.

## Views

| view | file | written by |
|---|---|---|
| xschem symbol | `views/lp1m.sym` | `scripts/xschem_symbol.py` from `build/netlist/lp1m.spice` |
| LEF abstract | `views/lp1m.lef` | `scripts/lef.tcl` (Magic) from `build/gds/lp1m.gds` |
| Verilog-A model | `views/lp1m.va` | `scripts/va_params.py` from the last `signoff run`, compiled by openvaf into `build/views/lp1m.osdi` |

### xschem symbol

The symbol is a box with the inputs on the left, the outputs on the right, VDD on top and VSS below. Its
pins are the ports of the `.subckt lp1m` line in their order, with the directions of the section Ports
(the supplies as inout). It is a primitive symbol with no schematic behind it, so xschem writes one line
for each instance and never descends into it. An instance on nets named like its pins is netlisted as

    X1 VDD VSS INP INN OUTP OUTN IBIAS lp1m

The subcircuit comes from the netlists that `boxbiq build` writes. You include both in your testbench,
beside the kit's models of the hv MOSFETs, rppd and cap_cmim:

    .include /path/to/boxbiq/build/netlist/lp1m_ota1.spice
    .include /path/to/boxbiq/build/netlist/lp1m_ota2.spice
    .include /path/to/boxbiq/build/netlist/lp1m.spice

To place the symbol, you add the folder `views` of the project to xschem's search path in your xschemrc,
after the kit's settings, and insert `lp1m.sym`:

    append XSCHEM_LIBRARY_PATH :/path/to/boxbiq/views

With the kit's xschemrc left as it is, you can set XSCHEM_USER_LIBRARY_PATH to the same folder instead,
because the kit's file appends it. `tests/cases/xschem_symbol/lp1m_tb.sch` is a small testbench that places
the symbol with its sources.

`make views` writes `build/views/lp1m.sym` from the netlist and fails when it differs from `views/lp1m.sym`.
Before the file is written, xschem opens it in batch mode, and the script fails unless xschem reads the
pins in the netlist's order with their directions, the symbol's properties, and every line as written in
the copy that xschem saves. No schematic `views/lp1m.sch` is kept, because the schematic of lp1m is its
netlist template, and a drawn copy would be a second source of the same circuit. The committed symbol was
written by `make views/lp1m.sym` (2026-12-25 12:37 UTC, xschem 3.4.7).

### LEF

`views/lp1m.lef` is the abstract that a place-and-route tool uses to put lp1m into a larger layout. Magic
writes it from `build/gds/lp1m.gds` with the kit's technology file. `make lef` runs `scripts/lef.tcl` in
`build/lef/magic` and writes `build/lef/lp1m.lef`, and `make views/lp1m.lef` copies it into the repository.
The committed copy is generated and is not edited, and signoff's rebuilt check fails when it differs from the
one just built.

The macro is CLASS BLOCK, 497.76 um x 260.94 um with ORIGIN 0.13 0.13. Its outline is the p-well that Magic
derives 0.13 um round the diffusion of the outer ptap ring. The GDS (497.70 um x 260.94 um) ends 0.03 um
inside it on the left and right, at the ring's pSD edge, and reaches it at the top and bottom, where the pins
go 0.13 um past the ring. The pins are in the order of the .subckt line:

| pin | direction | use | edge | Metal3 shape (um) |
|---|---|---|---|---|
| VDD | INOUT | POWER | top | (286.88, 260.16) to (287.18, 260.81) |
| VSS | INOUT | GROUND | bottom | (282.08, −0.13) to (282.38, 0.52) |
| INP | INPUT | SIGNAL | bottom | (286.28, −0.13) to (286.58, 0.52) |
| INN | INPUT | SIGNAL | bottom | (285.68, −0.13) to (285.98, 0.52) |
| OUTP | OUTPUT | SIGNAL | top | (280.88, 260.16) to (281.18, 260.81) |
| OUTN | OUTPUT | SIGNAL | top | (283.28, 260.16) to (283.58, 260.81) |
| IBIAS | INPUT | SIGNAL | bottom | (285.08, −0.13) to (285.38, 0.52) |

Each pin is exactly the pin shape (Metal3.pin) under its label at the end of its net's trunk, and touches the
macro's top or bottom edge (section Layout). All other metal, the rest of the pins' own nets included, lies
under one obstruction a layer from Metal1 to TopMetal1 (`lef write -hide -pinonly`), and Magic leaves one
spacing of the layer free round each pin. The script fails and writes nothing when the GDS is missing or
unreadable, or when a pin's label is missing, appears twice or has no pin shape at least 0.16 um wide under
it. Any other label in the top cell is left out of the pins. `tests/test_lef.py` runs the script on a drawn
block of 20 um x 10 um and compares the size, the pins and the obstructions with the drawn shapes.

Each pin is open to a router from outside the block on Metal3, because no obstruction lies between the pin
and the edge, and the Metal3 obstruction keeps 0.21 um free on its other sides. The Metal4 obstruction
(4.16 um to 254.78 um in y) covers none of the pins. `tests/test_lef.py` fails when a pin of
`views/lp1m.lef` lies away from the outline under the next metal's obstruction. Note that the pins lie on
the trunks' 0.6 um pitch, with 0.3 um between neighbours, and that Metal3 runs horizontally in the kit's
technology LEF, so a router enters them against its preferred direction or through a via.

`signoff run signoff/lp1m.toml` (`make signoff`, which writes `build/lef/lp1m.lef` first), 2026-12-25 20:41
UTC, with `views/lp1m.lef` renewed for the re-drawn block:

| check | item | result |
|---|---|---|
| lef | lp1m/size | 497.76 by 260.94 um |
| lef | lp1m/pins | 7 pins |
| lef | lp1m/cover | 0 pieces of metal under no PIN or OBS |
| rebuilt | views/lp1m.lef | equals build/lef/lp1m.lef |

No LEF is named for the OTA cells, which are placed only inside lp1m.

### Verilog-A model

`views/lp1m.va` is a behavioural model of lp1m for system simulation. It is never a signed-off view. The
module lp1m has the block's pins in the netlist's order (VDD VSS INP INN OUTP OUTN IBIAS). Two integrators
in a loop give the differential output the second-order lowpass response of the extracted lp1m at tt.
Each output is driven through 1 ohm from VDD/2 + vocm_offset_v, plus or minus half the differential
output. Into the bench's loads the 1 ohm lowers the gain by 0.01% and adds a pole at 159 GHz, so f0 and Q
do not move measurably. VDD draws idd_a into VSS, and IBIAS is 82 kOhm to VSS, which sinks the benches'
10 uA at the 0.82 V of the block's bias diode. IBIAS must sink the current, because an ideal current source
into an open pin leaves ngspice without a DC solution. idd_a is the supply_current row less these 10 uA,
so a bench that feeds IBIAS from VDD, as the op bench does, reads the block's figure. The inputs draw no
current, while the block's inputs each see Rin (14.5 kOhm) into OTA1's virtual ground.

The noise is a flat input-referred density, noise_in_v_rthz, ahead of the filter. It is chosen so that the
output noise integrated over 10 kHz to 2 MHz equals the noise row at tt. The block's flicker noise is not
modelled. At 10 kHz the model gives 79.5 nV/rtHz at the output where the block gives 171.4 nV/rtHz, and at
1 MHz 56.3 nV/rtHz where the block gives 55.8 (the check-va run below and the sign-off run).

`scripts/va_params.py` writes the model from the figures of the extracted lp1m at tt that `signoff run
signoff/lp1m.toml` leaves in `build/signoff/lp1m/spec/values.csv`. The output_cm row holds only the size
of the offset, so the sign is taken from the op bench's outputs in the same run
(`build/signoff/lp1m/spec/op/tt/op_raw.txt`). The script fails when a row or its tt entry is missing, when
a value is not a number or has another unit, or when the two files disagree. `make va-params` runs it, and
the model's first lines name the run. The present model was written by `make va-params` from the run of
2026-12-26 02:26 to 02:32 UTC (its values.csv of 02:29 UTC):

| parameter | value | from |
|---|---|---|
| f0_hz | 993229.467 | 1 MHz × (1 + f0_error/100), f0_error −0.6771% |
| q | 0.712710524 | q |
| gain_db | −0.03382 | passband_gain (\|H\| at 10 kHz) |
| vocm_offset_v | +0.02062 | output_cm (20.62 mV), outputs above VDD/2 |
| idd_a | 437.77e-6 | supply_current (0.4478 mA) less 10 uA |
| noise_in_v_rthz | 79.84e-9 | noise (81.97 uVrms) |
| rout_ohm | 1 | fixed |
| rbias_ohm | 82e3 | fixed |

f0_hz is not exactly the block's fitted f0. At tt the ac bench predicts 999994.87 Hz rather than 1 MHz,
because the replica's R·C differs from R0·C0 by 5 ppm, so f0_hz lies 5.1 Hz above the block's 993224.37
Hz.

You compile the model with `make va`, which writes `build/views/lp1m.osdi` with openvaf. ngspice must load
the library before it reads the netlist, either with `pre_osdi` in a `.control` block of the deck (a
relative path is taken from the deck's folder) or with an `osdi` line in `.spiceinit`, as the kit loads its
PSP and r3_cmc models. `benches/lp1m_va.spice` wraps the model in a subcircuit lp1m with the block's pins,
so a deck in the project's root takes the model in place of the block with

    .control
    pre_osdi build/views/lp1m.osdi
    .endc
    .include benches/lp1m_va.spice
    Xfilter vdd 0 inp inn outp outn ib lp1m

Other values go on the wrapper's `.model lp1m_va lp1m` line (for example `f0_hz=1.02e6`).

`make check-va`, part of `make test`, runs the ac, op and noise benches' own decks and post-scripts at tt
with the model in lp1m's place (`scripts/compare_va.py`) and compares the figures with those of the same
run. f0, Q, |H(0)| and the supply current must agree within 0.5%, the noise within 1%, and the output
common mode within 5 mV (`make va-params`, then `make check-design check-ota check-op check-noise
check-startup check-wiring check-va`, 2026-12-26 02:34 to 02:35 UTC, on the run above):

| figure | model | extracted lp1m | difference |
|---|---|---|---|
| f0 (Hz) | 993229.47 | 993224.37 | +0.0005% |
| Q | 0.712711 | 0.712711 | 0.0000% |
| gain (dB) | −0.03468 | −0.03382 | −0.0099% in \|H(0)\| |
| output common mode − VDD/2 (mV) | +20.624 | +20.624 | 0.000 mV |
| supply current (mA) | 0.44777 | 0.44777 | 0.0000% |
| noise, 10 kHz to 2 MHz (uVrms) | 81.946 | 81.966 | −0.024% |

Both gains of this table are |H| at 10 kHz. The gain and the noise differ by the 1 ohm into 20 kOhm.
`tests/test_va.py` builds the model from the same template with f0 off by 2%, by 0.6% either way and by 0.4%,
and with the offset on the other side of VDD/2. All but the 0.4% case fail the comparison.

## What is not characterised yet

The noise and thd rows are measured without mismatch, the thd row at a single amplitude and frequency,
and the noise bench's second method covers the filter's resistors only. The closed loop's stability with
OTA1's DM loop gain negative at DC rests on the Nyquist reading in the section Loop gains. The start-up
bench's transients settle at every corner, which agrees with it, but they were not run to test stability
and use a single 20 mV step. The start-up is run under mismatch only at tt and with 10 samples, and not with
another ramp time or with a bias reference or an input stage that comes up apart from the supply. On the
re-sized block, the startup, noise and thd benches were not run at the crossings, and neither the cause of
the output common-mode offset nor the start of OTA1's CM loop at −180 deg at the cold crossings was
studied. The sizing's drift model misses the measured f0 drift, and its margin model the DM margins at ff
(section Second method at one point).
