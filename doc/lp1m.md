# lp1m: fully differential Tow-Thomas lowpass

lp1m is a second-order lowpass with f0 = 1 MHz and Q = 0.707 for an RF baseband on IHP SG13G2 (3.3 V
devices). Two ota_fd cells (`doc/ota_fd.md`) form the two integrators of a Tow-Thomas loop. OTA1 is the
lossy integrator (Rin, Rq, C1) and OTA2 the lossless one (R21, C2). The Tow-Thomas inverter is left out,
because R12 feeds each output back to the opposite side's input of OTA1. With ideal OTAs

    w0^2 = 1/(R12 R21 C1 C2),   Q = Rq sqrt(C1/(R12 R21 C2)),   |H(0)| = R12/Rin.

Every resistor is a series string of equal rppd segments (w 2 um) and every capacitor a bank of equal
square cap_cmim units, so that the ratios that set f0, Q and the gain hold across process and
temperature. `boxbiq ota` moves the lengths of the segments so that the dominant pole pair sits at f0 and
Q with the OTA's real GB at tt, and with the wiring of the cap array that lies in parallel with each bank.
Rin moves with R12, so the gain stays at 0 dB. A divider of rppd segments
sets VCM at VDD/2 for both CMFB loops, and a mirror turns the 10 uA into IBIAS into one copy for each OTA.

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
| IBIAS | input | 10 uA flowing into the block from VDD |

The outputs are characterised with 1 pF from each output to VSS and 20 kOhm between OUTP and OUTN (the
next section's input).

## Elements

`boxbiq ota` sizes the passives after the compensation from the kit's models in ngspice at tt and 27 C
(`boxbiq/passives.py`, `make build/lp1m.json`, 2026-12-25). Each segment is the compensated value over its
count. The replica is one segment at the ideal unit value, for the f0 prediction of the ac bench.

| element | device | count a half | w (um) | l (um) | each | wanted |
|---|---|---|---|---|---|---|
| Rin, R12, R21 | rppd | 8 | 2 | 13.67 | 1801.50 ohm | 1801.41 ohm |
| Rq | rppd | 6 | 2 | 13.20 | 1740.77 ohm | 1740.74 ohm |
| replica | rppd | - | 2 | 14.24 | 1875.16 ohm | 1875.66 ohm |
| VCM divider (RVH, RVL) | rppd | 6 each | 1 | 106.77 | 27.501 kOhm | 27.5 kOhm |
| C1, C2 | cap_cmim | 8, 9 | 28.81 | 28.81 | 1.24963 pF | 1.25 pF |
| MBN1, MBN2 | sg13_hv_nmos | ng 2 | 8 | 2 | - | - |
| MBP0, MBP1, MBP2 | sg13_hv_pmos | ng 4 | 16 | 2 | - | - |

The 10 nm grid leaves every string within 0.04% of its wanted value and the cap unit within 0.03%.
R0·C0, the replica times the cap unit, is 2.34326 ns. A fit of the rppd and cap_cmim models gives
258.45 ohm/sq and 35 ohm of heads at w = 2 um, and 1.5 fF/um2 plus 0.04 fF/um for cap_cmim.
`tests/test_passives.py` compares the simulated values with the kit's sheet and head values, within 1%
(1826.05 ohm against 1831.41 ohm for a 2 x 13.86 um segment).

The plates of every cap_cmim are placed alike: the top plate (PLUS) on the OTA's virtual ground, the bottom
plate on its output.

## Layout

![lp1m layout](lp1m_layout.png)

The picture is generated from `build/gds/lp1m.gds` by `scripts/render_layout.py` (`make
doc/lp1m_layout.png`, 2026-12-25 12:56 UTC).

The block is 521.26 um x 260.94 um, 0.136 mm2, within the 0.15 mm2 of the area row. The cap array sets its
height. Positions are from `build/gds/lp1m.placement.json` after `make gds` (2026-12-25 12:52 UTC), in um
from the lower left corner.

| part | x | y | notes |
|---|---|---|---|
| outer ptap ring on VSS | 0 to 521.1 | 0 to 260.7 | 1 um band round the whole block |
| cap array | 4.0 to 276.7 | 4.0 to 256.7 | 8 x 8 units, a ring of dummies round a 6 x 6 core |
| trunks | 279.6 to 288.3 | full height | one vertical Metal3 trunk a net, P nets mirrored by N nets about VSS |
| port pins | 280.9 to 287.2 | −0.13 to 0.52, 260.16 to 260.81 | on the port's trunk at the bottom edge (VSS, INP, INN, IBIAS) or the top edge (VDD, OUTP, OUTN) |
| OTA1, OTA2 | 291.7 to 383.8, 386.8 to 478.9 | 59.4 to 204.7 | two ota_fd instances, Metal4 channel above them |
| VCM divider | 481.9 to 517.1 | 96.8 to 204.7 | RVH and RVL interdigitated, a dummy at each end |
| Rin, R12 | 291.7 to 355.3, 358.3 to 421.9 | 38.9 to 54.0 | P and N halves interdigitated, a dummy at each end |
| bias rows | 424.9 to 442.4 (NMOS), 445.4 to 482.5 (PMOS) | 38.9 to 48.7 | each row in its own cell inside its own guard ring |
| R21, Rq | 291.7 to 355.3, 358.3 to 407.5 | 10.6 to 25.7 | as Rin |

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

`make gds`, then `signoff run signoff/lp1m.toml` (from `make`), 2026-12-25 13:01 UTC, with the port pins at
the edge:

| check | lp1m | ota_fd |
|---|---|---|
| drc, the kit's KLayout deck | no violation | no violation |
| lvs | 161 devices and 7 ports match | 25 devices and 10 ports match |
| pex ("c") | 4514.5 fF of wiring | 574.9 fF of wiring |
| lef, rebuilt | 521.32 by 260.94 um, 7 pins, no metal outside a PIN or OBS; views/lp1m.lef equals the built one | - |

The tables of the following sections come from the run of 11:48 UTC, before the pins were brought to the
edge. The run of 13:01 UTC reads the same figures to their printed digits, except the loop margins, which
moved by 0.06 deg at most (pm_cm1 66.86 deg and pm_dm2 60.26 deg at sf_hot, pm_cm2 61.34 deg), and the
area, 136018 um2. The pins add 6 fF to INP, 10 fF to INN and 3 to 4 fF to OUTP and OUTN.

The lp1m netlist instantiates its two OTA cells, lp1m_ota1 (XOTA1) and lp1m_ota2 (XOTA2), and does not
carry their subcircuits. signoff takes each from that cell's own schematic, `build/netlist/lp1m_ota1.spice`
and `build/netlist/lp1m_ota2.spice`. signoff does not run the density and antenna rules.
The block has no metal fill, so the kit's density rules would fail on it.

The extracted wiring on the filter's nets, in fF (summed over the capacitor lines of signoff's extracted
lp1m netlist of the run of 2026-12-25 13:01 UTC, with `scripts/compare_wiring.py`'s reader):

| net | total | to VSS |
|---|---|---|
| INP, INN | 10.9, 15.8 | 1.8, 0.9 |
| a1n, a1p (OTA1 inputs) | 412.3, 437.4 | 140.2, 139.5 |
| o1p, o1n (OTA1 outputs) | 431.7, 453.3 | 176.4, 171.2 |
| a2n, a2p (OTA2 inputs) | 413.0, 423.8 | 201.0, 200.0 |
| OUTP, OUTN | 527.9, 528.8 | 222.6, 219.8 |

About 145 fF of each virtual ground's wiring is to its own bank's bottom plate, in parallel with C1 or C2
(144.4 and 146.6 fF for C1's halves, 146.2 and 147.1 fF for C2's). It raises both by about 1.4% and pulled
f0 down by 1.24% at tt. `boxbiq ota` therefore compensates C1 and C2 as drawn, whole units plus 145.5 and
146.7 fF (`boxbiq/block.py`), and `make check-wiring` (`scripts/compare_wiring.py`) fails when signoff's
extraction moves more than 10% from those figures. On 2026-12-25 13:05 UTC it read −0.9%, +0.8%, −0.3% and
+0.3%.
Each OTA output carries 432 to 529 fF, more than the 0.3 pF of the second design review. The project's
rows ota_fd_pm_dm_wired and ota_fd_pm_cm_wired therefore also held ota_fd with 0.53 pF on each output, all
of it to ground. In the run of 13:01 UTC they read pm_dm 57.52 deg at ss_hot and pm_cm 63.26 deg at sf_hot,
the worst corners. With each OTA drawn as its own cell, the benches ota_char1 and ota_char2 put each
position's own wiring allowance on its outputs instead (`doc/ota_fd.md`, section 8).

## Operating point

The op bench (`benches/op.sp`, `doc/op.md`) holds both inputs at VDD/2 from one source and feeds IBIAS from
the VDD source, so that idd_ma is all the current drawn from VDD. On the extracted lp1m (`signoff run signoff/lp1m.toml` (from `make`), 2026-12-25 11:48 UTC):

| corner | VDD (V) | idd_ma | vos_mv | vocm_mv | vocm − VDD/2 (mV) |
|---|---|---|---|---|---|
| tt | 3.3 | 0.7154 | 0 | 1667.6 | +17.6 |
| ss_hot | 3.0 | 0.6935 | 0 | 1521.8 | +21.8 |
| ff_cold | 3.6 | 0.7444 | 0 | 1814.4 | +14.4 |
| sf_hot | 3.0 | 0.6964 | 0 | 1521.6 | +21.6 |
| fs_cold | 3.6 | 0.7394 | 0 | 1814.9 | +14.9 |

The supply_current row (1.5 mA) holds at every corner with half of it to spare. The extraction is "c", so
the DC solution equals the schematic's, and vos_mv is zero without mismatch. Over 40 fixed-seed mismatch
samples at tt the output offset is 5.3 mV rms and at most 14.9 mV, and 16 samples miss the 5 mV of the
output_offset stretch row. The output common mode stays within 26.5 mV of VDD/2 in every sample (project
row output_cm_mismatch, 50 mV).

The outputs sit 14 to 22 mV above VDD/2. The VCM divider gives VDD/2 to within 5 uV. The error is ota_fd's
own and is the same in its characterisation with an ideal VCM (1667.2 mV at tt in ota_char, same run). Its
first-stage loads copy the CMFB diodes at 1.255 (20.84 um over 16.6 um). In the earlier sizing the input
tail and the CMFB tail ran at 1.189 (MT 52.86 uA, MCT 44.47 uA, 2026-12-25 08:01 UTC), so the CMFB pair ran
2.3 uA out of balance, which needed about 14 mV at its input, and the outputs sat 11 to 18 mV high. The
error pair is now at gm/ID 6 (13.36 um), which the CMFB loop's margin asked for, and has less gm, so a
similar imbalance needs more input voltage. The branch currents were not measured again for this sizing.
A load-to-diode ratio equal to the tail ratio would remove most of the error. The output_cm rows (50 mV)
hold with more than half to spare.

The bias mirror copies about 6% high, because MBN2 and MBP1, MBP2 work at 2.35 to 2.50 V across their
channels while their diodes have 0.82 V (all at l = 2 um). This is most of the difference between the
block's 0.715 mA at tt and the 0.67 mA that two OTAs (0.323 mA each in ota_char with exactly 10 uA, same
run), the mirror and the divider would draw at an exact 10 uA.

## Frequency response

![lp1m frequency response](lp1m_ac.png)

The ac bench (`benches/ac.sp`, post-script `benches/post/ac_figures.py`) drives INP and INN differentially
around VDD/2 with the same loads and fits the dominant pole pair, K·exp(−sτ)/(s²/ω0² + s/(ω0·Q) + 1), over
0.2 to 2 times the predicted f0 (`benches/post/fit_pair.py`). The prediction is
f0_pred = 1 MHz × R0·C0/(R·C). R and C are a replica rppd segment at the ideal unit size and a cap_cmim
unit, simulated in the same run at the corner's models and temperature. R0·C0 is their product at tt and
27 C from the design JSON. `boxbiq build` passes the replica sizes to the bench in
`build/netlist/lp1m_bench.spice`. The picture is drawn by `scripts/plot_ac.py` (`make doc/lp1m_ac.png`
after `signoff run signoff/lp1m.toml`, 2026-12-25 11:50 UTC).

gain_db is |H| at the sweep's lowest point, 10 kHz. A pole pair gives |H(0)/H(ju)|² = 1 + u²(1/Q² − 2) + u⁴
at u = f/f0, so at u = 0.01 and any Q of the q row the two differ by less than 0.0001 dB. The post-script
refuses a sweep that starts above 0.02 f0_pred, where the difference could reach 0.0004 dB. The fit's K is
printed beside it as gain_fit_db. K is extrapolated to DC from the window, so it is not used for the
passband_gain row. On the extracted lp1m at tt, gain_db reads −0.02378 dB and gain_fit_db −0.01285 dB
(`make netlists gds`, then `signoff sim signoff/lp1m.toml ac --corner tt --samples 0 --out build/acx`,
2026-12-25 17:08 UTC).

On the extracted lp1m (`make test`, whose `signoff run signoff/lp1m.toml` ran at 2026-12-25 17:14 UTC):

| corner | f0_err_pct | q | gain_db | gain_fit_db | f0 (kHz) | f0_pred (kHz) | fit_rms |
|---|---|---|---|---|---|---|---|
| tt | +0.07 | 0.7107 | −0.024 | −0.013 | 1000.7 | 1000.0 | 0.0012 |
| ss_hot | −1.03 | 0.7219 | −0.031 | −0.009 | 1196.7 | 1209.1 | 0.0024 |
| ff_cold | +0.79 | 0.7040 | −0.020 | −0.014 | 841.9 | 835.3 | 0.0006 |
| sf_hot | −0.29 | 0.7134 | −0.028 | −0.015 | 989.7 | 992.6 | 0.0015 |
| fs_cold | +0.24 | 0.7096 | −0.022 | −0.013 | 1019.2 | 1016.8 | 0.0010 |

f0_error (±3%), q (0.67165 to 0.74235) and the stretch row passband_gain (±0.2 dB, on gain_db) hold at
every corner.
Over 20 fixed-seed mismatch samples at tt, f0_err_pct lies between −0.41% and +0.61% (standard deviation
0.28%) and Q between 0.7089 and 0.7127, so f0_error_mismatch and q_mismatch hold. Most of that f0 spread is
the bench's own single replica segment, whose mismatch moves f0_pred (0.28% alone), while the filter's f0
itself spreads by 0.071%.

The project aims at 0.5% in f0 at every corner. tt, sf_hot and fs_cold meet it, ss_hot and ff_cold do not.
The compensation places the pair at tt, and the OTA's GB does not follow 1/RC over the corners: at ss_hot
f0 rises to 1.2 MHz while GB falls, and at ff_cold the reverse. The schematic alone shows the same spread
(−1.0% at ss_hot, +0.6% at ff_cold). A bias whose gm tracks the rppd, or about twice the GB, would close it.
The second is beyond the 1.5 mA of the supply row with this OTA.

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

The other way, two extracted ota_fd in a rebuilt filter with lp1m's top-level capacitances added, was not
taken. signoff's lp1m extraction is flat and holds each OTA's own wiring on the same nets as the top-level
wiring, so those capacitances could not be added without counting the OTA's wiring twice.

Each run first simulates the split block with every probe at zero beside lp1m itself, both driven and loaded
as in the ac bench. The run fails unless every node voltage agrees within 1 uV and the differential response
within 1e-6 of its largest value. In the run above the largest differences over the five corners were
0.16 nV and 2.0e-11. At sf_hot the check run's response also matched the ac bench's own output file within 1.4e-11
(`signoff sim signoff/lp1m.toml ac --corner sf_hot`, then the loop bench at sf_hot, 2026-12-25 10:00 UTC).

Results on the extracted lp1m (`signoff run signoff/lp1m.toml` (from `make`), 2026-12-25 11:48 UTC):

| corner | pm_dm1 (deg) | ugf_dm1 (MHz) | pm_cm1 (deg) | ugf_cm1 (MHz) | pm_dm2 (deg) | ugf_dm2 (MHz) | pm_cm2 (deg) | ugf_cm2 (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 73.08 | 45.00 | 68.81 | 9.97 | 62.53 | 41.67 | 63.87 | 10.43 |
| ss_hot | 71.81 | 36.84 | 68.34 | 8.68 | 61.12 | 34.16 | 63.16 | 9.21 |
| ff_cold | 75.75 | 51.51 | 69.32 | 10.85 | 65.32 | 47.71 | 64.70 | 11.22 |
| sf_hot | 70.77 | 39.78 | 66.92 | 9.11 | 60.29 | 36.15 | 61.36 | 9.55 |
| fs_cold | 74.90 | 48.10 | 70.29 | 10.44 | 64.56 | 45.22 | 65.87 | 10.92 |

The four phase-margin rows hold at every corner, each by 5 deg or more. OTA2's outputs are the block's
outputs and carry the 1 pF loads, the 20 kOhm and the largest wiring (about 0.53 pF on each), so its CMFB
loop has the least margin of the CM loops. With the CMFB error pair of the first sizing (25.8 um, gm/ID 8)
that loop read 54.58 deg at sf_hot and missed phase_margin_cm2 (`signoff sim signoff/lp1m.toml loop`,
2026-12-25 09:57 UTC). The sizing's prediction of the CM loop had been 6.8 to 6.9 deg above the extracted
block's figures, so `boxbiq ota` now asks the prediction for 69 deg and tries narrower error pairs after the
wider ones. It chose a 40 uA tail and the pair at gm/ID 6 (13.36 um), which the prediction puts at
69.3 deg at sf. The extracted block reads 61.36 deg there, 7.9 deg below it, and draws 0.715 mA at tt
against 0.737 mA before.

OTA1's two loop gains are negative at DC (the bench prints ph_dm1_dc_deg and ph_cm1_dc_deg, both −180 deg).
With OTA1's outputs held by the probe, OTA2 and R12 drive the lossy integrator's input, so the filter's side
presents a negative DC admittance to the break. A one-off run of the loop deck at tt with the voltage run's
ratio printed gave, on the first sizing, 111 dB for the voltage-injection loop gain alone and 61.8 dB for Tian's combined one. The phase of dm1, read point by point at tt and fs_cold, rises from −180 deg, as that
of a loop gain with one pole in the right half plane does, to about −72 deg near 2.5 MHz, and falls back
through the unity crossing at −105 to −107 deg. The phase of cm1 was not read point by point. The Nyquist
curve of such a loop gain circles −1 once counterclockwise, which is the stable case for one such pole, and the margin is 180
deg plus the phase at the crossing as for a loop that starts at 0 deg. The bench reads it that way.
Each probe has its own start phase in `benches/loop.py`: −180 deg for OTA1's two loops and 0 deg for OTA2's.
The bench gives no figure, and exits non-zero, when a loop's phase at 10 Hz lies more than 45 deg from its
own start phase, when a margin lies outside 0 to 180 deg, or when a loop never crosses unity. A loop whose
sign is reversed starts 180 deg away from its own phase, so it fails the row. Before this check a reversed
OTA1 loop that starts at 0 deg would have read about 254 deg and passed.

The script is checked against known loops (`tests/test_loop_bench.py`). A stand-in lp1m, named as signoff's
extraction names lp1m, puts the two-pole amplifier of the probe's own check in each OTA's place. OTA2 carries
the bench's loads. OTA1's load is −500 ohm in parallel with 300 ohm and 100 nF in series, a negative
admittance at low frequency, so that OTA1's loops start at −180 deg with a pole in the right half plane as
lp1m's do. The command reads, against the closed form:

| loop | start (deg) | pm (deg) | closed form | ugf (MHz) | closed form |
|---|---|---|---|---|---|
| dm1 | −180.21 | 67.339 | 67.341 | 0.39824 | 0.39819 |
| cm1 | −179.70 | 80.570 | 80.571 | 0.84518 | 0.84511 |
| dm2 | −0.57 | 59.038 | 59.040 | 0.59869 | 0.59861 |
| cm2 | −0.06 | 73.919 | 73.929 | 1.44223 | 1.44125 |

The dm1 and cm1 figures equal those of `tests/cases/loop_probe_two_pole.sp` run alone with the same load,
within 0.01 deg (modulo 360 deg). A missing netlist, an ngspice error, a loop that never crosses unity and
each of the four loops with its gain turned round give no figure and a non-zero exit.
Run: `.venv/bin/python -m pytest tests/test_loop_bench.py -v`, 2026-12-25 17:10 UTC.

## Start-up

![lp1m start-up at tt](lp1m_startup.png)

The startup bench (`benches/startup.sp`, post-script `benches/post/startup_figures.py`) starts lp1m from
0 V. VDD and the 10 uA into IBIAS ramp from zero to their full values in 10 us, and a controlled source
holds both inputs at half the ramped supply. The outputs carry the loads of the op bench. Every source is
at zero at t = 0, so the operating point that ngspice solves before the transient is the all-zero state,
and `uic` is not used. The deck prints that state, every node and branch current of the extracted netlist
(3013 vectors), and the post-script fails the run when one of them is more than 1 uV or 1 nA off zero. The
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

On the extracted lp1m (`signoff run signoff/lp1m.toml` from `make`, 2026-12-25 11:48 UTC):

| corner | VDD (V) | vocm_err_mv | vod_err_mv | outp_pp_mv | outn_pp_mv | settle_err_pct | step gain |
|---|---|---|---|---|---|---|---|
| tt | 3.3 | 17.640 | 6.4e-7 | 1.1e-7 | 8.4e-8 | 0.274 | 0.99726 |
| ss_hot | 3.0 | 21.790 | 5.4e-7 | 6.3e-8 | 4.3e-8 | 0.353 | 0.99647 |
| ff_cold | 3.6 | 14.375 | 7.5e-7 | 1.5e-7 | 1.1e-7 | 0.233 | 0.99767 |
| sf_hot | 3.0 | 21.603 | 6.4e-7 | 1.9e-8 | 3.1e-8 | 0.328 | 0.99672 |
| fs_cold | 3.6 | 14.890 | 6.2e-7 | 1.4e-7 | 1.4e-7 | 0.251 | 0.99749 |

Every row holds at every corner. Under mismatch at tt (same run) vocm_err_mv lies between 10.51 and
26.54 mV and vod_err_mv between 0.60 and 9.29 mV. Each sample equals the op bench's vocm_err_mv and
vos_abs_mv of the same seed to within 2e-6 mV (spec/values.csv and the run folders of the same run), so the
block starts into its DC state with its own offsets. The block comes up in one pass. While VDD passes 0.76 to 1.35 V, the output common mode leaves VDD/2 by
up to +238 mV and −341 mV as the bias and the CMFB loops come up, and at every corner it is within 3.5 mV
of its final value when the ramp ends at 10 us (read from each corner's `startup_tran.txt` of the same run;
the first sizing's CMFB pair, twice as wide, was within 1 mV by then). Without mismatch the two
halves stay equal, so the difference and the swing over the window are at the solver's resolution.

The common mode at the end of the run is the DC state of the op bench. `make check-startup`
(`scripts/compare_startup.py`) runs both benches at the five corners and fails when the startup bench's
vocm_err_mv, or its common mode at 40 us, differs by more than 1 mV from the op bench's figure at the same
corner. On 2026-12-25 11:59 UTC it found no difference at any corner, to the 0.001 mV of vocm_err_mv and
the 0.1 mV of the common mode as signoff prints them. The step gain is below 1 by the OTAs' finite gain, not by the bench: on the first sizing the ac bench's
|H| at 10 kHz at tt was 0.99738 (`signoff sim signoff/lp1m.toml ac --corner tt`, 2026-12-25), against a
step gain of 0.99737.

The slow-and-cold crossing is run outside CI with `signoff sim signoff/lp1m.toml startup --corner ss_hot
--at temp=-40`, which keeps ss_hot's ss models, 3.0 V and bcs passives and sets −40 C (the run's deck reads
`.temp -40.0`). On 2026-12-25 12:01 UTC it gave vocm_err_mv 14.396, vod_err_mv 5.2e-7, outp_pp_mv 5.7e-8,
outn_pp_mv 4.8e-8 and settle_err_pct 0.238, all within the rows.

The picture is drawn by `scripts/plot_startup.py` from the tt run folder (`make doc/lp1m_startup.png`
after `signoff run signoff/lp1m.toml`, 2026-12-25 11:50 UTC). `tests/test_startup.py` runs the post-script on written data (each
row just inside and just past its limit, the worst of unequal values in both orders, the window's edges,
bad files) and the deck itself in ngspice with controlled-source stand-ins for lp1m: a Tow-Thomas with
one-pole OTAs, which passes, a railed pair, which fails startup_vod while the startup row passes it, a
±100 mV common-mode limit cycle at 200 kHz, which reads 0 mV at 40 us and fails the common-mode and swing
rows, and a stand-in with an inner node held at 1 V, which the start check refuses.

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

On the extracted lp1m (`signoff sim signoff/lp1m.toml noise`, 2026-12-25 12:05 UTC):

| corner | VDD (V) | temp (C) | vn_uvrms | 10 kHz (nV/rtHz) | 1 MHz (nV/rtHz) | OTA1 (uVrms) | OTA2 (uVrms) | filter resistors (uVrms) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.3 | 27 | 75.58 | 159.4 | 50.93 | 45.58 | 26.02 | 54.37 |
| ss_hot | 3.0 | 125 | **96.06** | 192.6 | 68.73 | 61.83 | 34.21 | 65.03 |
| ff_cold | 3.6 | −40 | 61.39 | 134.4 | 37.53 | 34.89 | 20.48 | 46.15 |
| sf_hot | 3.0 | 125 | 92.52 | 186.3 | 62.61 | 56.05 | 32.45 | 66.04 |
| fs_cold | 3.6 | −40 | 63.52 | 138.9 | 42.82 | 38.47 | 21.68 | 45.64 |

The noise row holds at every corner, with 54 uV to spare at ss_hot. The figures of the parts are taken
over the main sweep (10 kHz to 1.995 MHz), which holds 99.95% of the noise power at tt. At the hot corners
kT is a third higher, and at ss_hot the bcs passives also move f0 up to 1.2 MHz, so that more of the band
lies in the passband. On the schematic at tt the bench reads 75.97 uVrms (`signoff sim signoff/lp1m.toml
noise --corner tt --schematic`, 2026-12-25).

The shares at tt, of the noise power over the main sweep:

| part | uVrms | share (%) |
|---|---|---|
| OTA1, with its own Rz, RS, Cc and CS | 45.58 | 36.38 |
| OTA2, likewise | 26.02 | 11.85 |
| Rin | 22.53 | 8.89 |
| Rq | 26.50 | 12.30 |
| R12 | 22.50 | 8.86 |
| R21 | 35.21 | 21.71 |
| the four filter strings together | 54.37 | 51.76 |
| VCM divider | 0.030 | 1.6e-5 |
| bias mirror (MBN1, MBN2, MBP0 to MBP2) | 0.020 | 6.8e-6 |
| the bench's 20 kOhm load | 0.087 | 1.3e-4 |
| other: dummies, filter capacitors, signoff's ties | 0.023 | 9.5e-6 |

Half of the power comes from the filter's resistors, and OTA1 gives three times the power of OTA2. In OTA1
the input pair carries 22.0% of the block's power and the first-stage NMOS loads (M3, M4) 14.3%. The
flicker noise of OTA1 is 12.4% of the block's power and sets the rise of the density below 100 kHz (159
nV/rtHz at 10 kHz against 76 at 100 kHz). The divider and the bias mirror reach the outputs only in
common mode, which the differential output rejects except for the small asymmetry of the extracted wiring.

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
| OTA1, OTA2 | an ota_fd instance (schematic), a device on a net of the OTA's own (`xota1_*`, `xota2_*` in the flat extraction), or a MOSFET whose gate is the OTA's bias input ib1 or ib2 |
| Rin, Rq, R12, R21 | a string of rppd joined through its inner nets whose ends are INP or INN and an input of OTA1 (Rin), an output and an input of OTA1 (Rq), OUTP or OUTN and an input of OTA1 (R12), or an output of OTA1 and an input of OTA2 (R21) |
| VCM divider | a string from VDD to vcm or from vcm to VSS |
| bias mirror | any other MOSFET on IBIAS, pbias, ib1 or ib2 |
| load | the bench's own elements |
| other | MOSFETs with every terminal on one net or on the supplies, strings with fewer than two named ends, filter capacitors and signoff's ties |

On the extracted lp1m these rules place 146 devices in each OTA, 16 in Rin, R12 and R21 each, 12 in Rq, 12
in the divider and 16 in the bias mirror, which are the fingers and segments of the schematic, plus the
dummies inside each OTA's rows.

ngspice-45 also prints an integrated total for each device. For the kit's OSDI devices (PSP and r3_cmc)
in the extracted lp1m at tt these totals add up to 2.8 times onoise_total, while the sources add up to it
within 1e-12. The post-script therefore sums the sources and leaves the device totals out.
`tests/test_noise_figures.py` runs one rppd segment alone in ngspice. Its sources give 4kTR within 0.1%,
with R from the same run's AC impedance (1801.50 ohm, the segment of the Elements table).

### Second method: the resistors in closed form

`scripts/noise_hand.py` computes the output noise of the filter's resistors with ideal OTAs. In the half
circuit, Rin, R12 and Rq inject their noise current into OTA1's virtual ground as the input does, so each
reaches the output with the lowpass response H times Rin/R. The noise of R21 adds to OTA1's output as
OTA2 sees it, with the gain H·Rin·(1 + s·Rq·C1)/Rq. Each of the eight resistors contributes 4kTR|G|²,
integrated over 10 kHz to 2 MHz with scipy's quad at T = 300.15 K. `tests/test_noise_hand.py` checks the
integration against kT/C for one resistor into a capacitor.

| values of the design JSON | Rin | Rq | R12 | R21 | total (uVrms) |
|---|---|---|---|---|---|
| compensated (`.venv/bin/python scripts/noise_hand.py build/lp1m.json`) | 22.39 | 26.30 | 22.39 | 34.71 | 53.84 |
| ideal (`.venv/bin/python scripts/noise_hand.py designs/lp1m.json --values ideal`) | 22.96 | 26.52 | 22.96 | 34.79 | 54.48 |

The issue's 54.5 uVrms at 27 C is the second line, all four resistors of both halves at the values before
the GB compensation. Neither figure counts the VCM divider, the OTAs' own Rz and RS, or the load. On the
extracted lp1m at tt the four strings give 54.37 uVrms, 1.0% above the compensated hand figure. Rin, Rq
and R12 lie 0.5% to 0.8% above their own figures and R21 1.5% above.

`make check-noise` runs the noise bench's deck and post-script in ngspice on `benches/lp1m_vcvs.spice`, a
bench-only lp1m with the same nets. Each OTA there is a pair of controlled sources of gain 1e6 about VCM,
and the resistors and capacitors are ideal at the compensated values of `build/lp1m.json`. The check
fails when the total or the figure of any resistor differs from the hand figure by more than 1%. A factor
of 2 in power moves the rms by 29% or 41%, so the check fails a resistor counted on one half only.
On 2026-12-25 12:06 UTC:

| figure | closed form | controlled-source build | difference |
|---|---|---|---|
| vn_rin_uvrms | 22.3875 | 22.3813 | −0.028% |
| vn_rq_uvrms | 26.2975 | 26.2902 | −0.028% |
| vn_r12_uvrms | 22.3875 | 22.3813 | −0.028% |
| vn_r21_uvrms | 34.7076 | 34.6931 | −0.042% |
| vn_uvrms | 53.8384 | 53.8319 | −0.012% |

The figures of each resistor end at 1.995 MHz on the build and at 2 MHz in the closed form, which accounts for most
of their −0.03%. The hand figure covers the resistors only. The OTAs' noise rests on the kit's PSP models,
and no second method checks it.

The picture is drawn by `scripts/plot_noise.py` from the run folders of tt and ss_hot
(`.venv/bin/python scripts/plot_noise.py --runs build/signoff/lp1m.sim.noise/spec/noise` after `signoff sim
signoff/lp1m.toml noise`, 2026-12-25 12:04 UTC; `make doc/lp1m_noise.png` after `signoff run
signoff/lp1m.toml`). The dashed line is the hand density of the four strings at the compensated values.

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
takes two of each, because the settling check above holds the run to the same result at a third of the time. repeat_ppm is 0.46 to 0.67 ppm at every corner, which comes from the
interpolation onto the grid (0.03 ppm with a 2 ns step). A one-off run of the same deck lengthened
to 200 us at every corner (2026-12-25) read the same THD to 0.001 dB in every period from the second to the
twentieth.

On the extracted lp1m (`signoff sim signoff/lp1m.toml thd`, 2026-12-25 12:26 UTC):

| corner | VDD (V) | thd_dbc | hd2_dbc | hd3_dbc | hd5_dbc | fund_vpk (V) | gain_db |
|---|---|---|---|---|---|---|---|
| tt | 3.3 | −89.55 | −145.2 | −89.56 | −117.9 | 0.49865 | −0.023 |
| ss_hot | 3.0 | −85.09 | −140.7 | −85.10 | −111.6 | 0.49835 | −0.029 |
| ff_cold | 3.6 | −92.99 | −148.9 | −92.99 | −123.3 | 0.49872 | −0.022 |
| sf_hot | 3.0 | −87.83 | −142.4 | −87.83 | −116.4 | 0.49842 | −0.027 |
| fs_cold | 3.6 | −90.23 | −147.3 | −90.23 | −118.4 | 0.49875 | −0.022 |

The thd row holds at every corner, by 25 dB at ss_hot, the worst. HD3 makes up the THD. The two halves are
identical without mismatch, so HD2 cancels to the solver's resolution. Each run takes 41 to 46 s on one
core, and the five corners took 119 s on two, extraction included. The row has no mismatch samples. A one-off run with four
fixed-seed samples at tt (2026-12-25, a scratch configuration that adds a thd row with `samples = 4`) gave
thd_dbc −88.13 to −90.50 and hd2_dbc −114.4 to −130.6.

### Floor of the measurement

Through the same deck and post-script, a resistor divider in lp1m's place reads thd_dbc −249.1 and the
Tow-Thomas with one-pole OTAs of the ac tests −248.8 (`.venv/bin/python -m pytest tests/test_thd_deck.py
-v -s`, 2026-12-25 12:27 UTC). The input itself reads −244.7 to −250.7 dBc (source_thd_dbc) in every run.
On a linear stage the integration and `linearize` have no nonlinearity to act on, so these figures are
the rounding of the 12-digit record and of the DFT.

On the block, the time step and the Newton tolerance set the floor. The bench's settings give −89.5487 dBc
at tt. With a 5 times smaller step the figure moved by 0.0006 dB (`signoff sim signoff/lp1m.toml thd
--corner tt --at tran_tmax=2e-9`, −89.5493 dBc), and with reltol at 1e-5 in place of 1e-3 by 0.0008 dB
(`--at tran_reltol=1e-5`, −89.5495 dBc, both 2026-12-25). Note that the time points fall off the 10 ns grid, so `linearize` interpolates. It
lowers the sine by 4 ppm at 10 ns (in_vpk 0.499998 V), which moves no harmonic ratio by more than 0.001 dB.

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

Every case agrees within 0.001 dB (same run as the floor). The stand-in has no dynamics, so the 0.0007 dB
that remains comes from the interpolation between time points. With tran_tmax at 2 ns the first case reads
−70.11111 dBc against −70.11114 (same test file). `tests/test_thd_figures.py`
runs the post-script on written records: two harmonics in both orders of size, harmonics 2 to 9 with a
large 10th and 11th that must not count, THD at −60.1 and −59.9 dBc against the row, a drift just inside
and just past 10 ppm a period, a decaying tail, a record at 99 and 100.5 kHz, records one row short or
long or one or three periods short, another input amplitude, a dead output, and missing, empty and garbled files.
`tests/test_thd_deck.py` also runs a first-order stage of 5 us, which has not settled by 10 us and gives
no figure.

## Planted faults

`signoff run` plants six faults in copies of the project and checks that a row catches each
(`signoff run signoff/lp1m.toml` from `make`, 2026-12-25 11:48 UTC):

| fault | what the patch does | caught by | figure |
|---|---|---|---|
| gb_sign_flip | the compensation's scale factors applied with their sign flipped | f0_error | −6.9% to −8.5% |
| rppd_drop | one Rq segment left out on one half, in the netlist and the layout | q | 0.641 to 0.656 |
| rppd_drop_r12 | one R12 segment left out on one half, likewise | f0_error | +2.26% to +4.19%, four corners outside |
| guard_ring_delete | OTA1's ptap rings deleted, the outer ring kept | `make rules` | "guard ring" |
| miller_half | Cc of ota_fd at half its area in the netlist and the layout, after sizing and compensation | not caught by phase_margin_dm1 | 57.6 to 62.6 deg |
| miller_half_dm2 | the same patch | phase_margin_dm2 | 45.7 to 49.8 deg |

miller_half was written for phase_margin_dm1 and is not caught by it, so it is a row of `signoff/pending`.
With Cc halved the loop bench reads, on the faulty block's extraction (same run):

| corner | pm_dm1 (deg) | pm_cm1 (deg) | pm_dm2 (deg) | pm_cm2 (deg) | ugf_dm1 (MHz) | ugf_dm2 (MHz) |
|---|---|---|---|---|---|---|
| tt | 60.19 | 57.00 | 47.65 | 48.05 | 82.0 | 70.0 |
| ss_hot | 59.32 | 56.17 | 46.93 | 46.04 | 66.7 | 57.1 |
| ff_cold | 62.58 | 58.08 | 49.76 | 50.05 | 94.4 | 80.7 |
| sf_hot | 57.57 | 54.18 | 45.69 | 44.07 | 71.5 | 59.8 |
| fs_cold | 62.50 | 59.16 | 49.66 | 51.09 | 88.7 | 77.1 |

OTA1's DM loop keeps 10 to 13 deg more than OTA2's, in the clean block as with the fault, and stays above
55 deg. ota_char put the older sizing at 46 to 51 deg with Cc halved (`doc/ota_fd.md`, section 5), with
OTA1 alone in the lossy integrator. phase_margin_dm2 and cm2 fall below 55 deg at every corner, and cm1 at
sf_hot. miller_half_dm2 is the entry that catches the fault. Catching it on dm1 would take an OTA1 with less
margin than it has, and the design is not made weaker for that.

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

The macro is CLASS BLOCK, 521.32 um x 260.94 um with ORIGIN 0.13 0.13. Its outline is the p-well that Magic
derives 0.13 um round the diffusion of the outer ptap ring. The GDS (521.26 um x 260.94 um) ends 0.03 um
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

`make gds` and `make views/lp1m.lef`, then `signoff run signoff/lp1m.toml --only drc,lvs,pex,lef,rebuilt -v`,
2026-12-25 12:53 UTC:

| check | item | result |
|---|---|---|
| lef | lp1m/size | 521.32 by 260.94 um |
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
current, while the block's inputs each see Rin (14.4 kOhm) into OTA1's virtual ground.

The noise is a flat input-referred density, noise_in_v_rthz, ahead of the filter. It is chosen so that the
output noise integrated over 10 kHz to 2 MHz equals the noise row at tt. The block's flicker noise is not
modelled. At 10 kHz the model gives 73 nV/rtHz at the output where the block gives 159 nV/rtHz, and at
1 MHz 52 nV/rtHz where the block gives 51.

`scripts/va_params.py` writes the model from the figures of the extracted lp1m at tt that `signoff run
signoff/lp1m.toml` leaves in `build/signoff/lp1m/spec/values.csv`. The output_cm row holds only the size
of the offset, so the sign is taken from the op bench's outputs in the same run
(`build/signoff/lp1m/spec/op/tt/op_raw.txt`). The script fails when a row or its tt entry is missing, when
a value is not a number or has another unit, or when the two files disagree. `make va-params` runs it, and
the model's first lines name the run. The present model comes from the run of 2026-12-25 17:14 UTC:

| parameter | value | from |
|---|---|---|
| f0_hz | 1000662.094 | 1 MHz × (1 + f0_error/100), f0_error +0.0662% |
| q | 0.710661356 | q |
| gain_db | −0.02378 | passband_gain (\|H\| at 10 kHz) |
| vocm_offset_v | +0.01764 | output_cm (17.64 mV), outputs above VDD/2 |
| idd_a | 705.45e-6 | supply_current (0.7154 mA) less 10 uA |
| noise_in_v_rthz | 73.40e-9 | noise (75.58 uVrms) |
| rout_ohm | 1 | fixed |
| rbias_ohm | 82e3 | fixed |

f0_hz is not exactly the block's fitted f0. At tt the ac bench predicts 999994.87 Hz rather than 1 MHz,
because the replica's R·C differs from R0·C0 by 5 ppm, so f0_hz lies 5.1 Hz above the block's 1000656.96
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
common mode within 5 mV (`make va-params`, then `make va check-va`, after that run, 2026-12-25 17:30 UTC):

| figure | model | extracted lp1m | difference |
|---|---|---|---|
| f0 (Hz) | 1000662.09 | 1000656.96 | +0.0005% |
| Q | 0.710661 | 0.710661 | 0.0000% |
| gain (dB) | −0.02464 | −0.02378 | −0.0099% in \|H(0)\| |
| output common mode − VDD/2 (mV) | +17.640 | +17.640 | 0.000 mV |
| supply current (mA) | 0.71545 | 0.71545 | 0.0000% |
| noise, 10 kHz to 2 MHz (uVrms) | 75.565 | 75.583 | −0.024% |

Both gains of this table are |H| at 10 kHz. The gain and the noise differ by the 1 ohm into 20 kOhm. `tests/test_va.py` builds the model from the same
template with f0 off by 2%, by 0.6% either way and by 0.4%, and with the offset on the other side of
VDD/2. All but the 0.4% case fail the comparison.

## What is not characterised yet

The noise and thd rows are measured without mismatch, the thd row at a single amplitude and frequency,
and the noise bench's second method covers the filter's resistors only. The closed loop's stability with
OTA1's loop gains negative at DC rests
on the Nyquist reading in the section Loop gains. The start-up bench's transients settle at every corner,
which agrees with it, but they were not run to test stability and use a single 20 mV step. The start-up is
run under mismatch only at tt and with 10 samples, and not with another ramp time or with a bias reference or
an input stage that comes up apart from the supply.
