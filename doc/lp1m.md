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
doc/lp1m_layout.png`, 2026-12-25).

The block is 521.26 um x 260.88 um, 0.136 mm2, within the 0.15 mm2 of the area row. The cap array sets its
height. Positions are from `build/gds/lp1m.placement.json` after `make gds` (2026-12-25), in um from the
lower left corner.

| part | x | y | notes |
|---|---|---|---|
| outer ptap ring on VSS | 0 to 521.1 | 0 to 260.7 | 1 um band round the whole block |
| cap array | 4.0 to 276.7 | 4.0 to 256.7 | 8 x 8 units, a ring of dummies round a 6 x 6 core |
| trunks | 279.6 to 288.3 | full height | one vertical Metal3 trunk a net, P nets mirrored by N nets about VSS, port labels on the trunks |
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
widths, the rings, the port labels and the equality of the laygo2 and klayout.db engines' GDS (XOR).

### Sign-off of the layout

`make gds`, then `signoff run signoff/lp1m.toml -v` (2026-12-25 09:35 UTC):

| check | lp1m | ota_fd |
|---|---|---|
| drc, the kit's KLayout deck | no violation | no violation |
| lvs | 161 devices and 7 ports match | 25 devices and 10 ports match |
| pex ("c") | 4523.2 fF of wiring | 590.4 fF of wiring |

The lp1m netlist instantiates ota_fd and does not carry its subcircuit. signoff takes ota_fd from that
cell's own schematic, `build/netlist/ota_fd.spice`. signoff does not run the density and antenna rules.
The block has no metal fill, so the kit's density rules would fail on it.

The extracted wiring on the filter's nets, in fF (from signoff's extracted lp1m netlist of the run of
2026-12-25 08:01 UTC, before the compensation counted the bank wiring):

| net | total | to VSS |
|---|---|---|
| a1n, a1p (OTA1 inputs) | 412.8, 437.3 | 140.2, 139.5 |
| o1p, o1n (OTA1 outputs) | 433.5, 451.4 | 176.7, 172.2 |
| a2n, a2p (OTA2 inputs) | 413.0, 423.9 | 201.1, 200.0 |
| OUTP, OUTN | 525.4, 526.6 | 219.3, 217.7 |

About 145 fF of each virtual ground's wiring is to its own bank's bottom plate, in parallel with C1 or C2
(144.4 and 146.6 fF for C1's halves, 146.2 and 147.1 fF for C2's). It raises both by about 1.4% and pulled
f0 down by 1.24% at tt. `boxbiq ota` therefore compensates C1 and C2 as drawn, whole units plus 145.5 and
146.7 fF (`boxbiq/block.py`), and `make check-wiring` (`scripts/compare_wiring.py`) fails when signoff's
extraction moves more than 10% from those figures. On 2026-12-25 it read −0.7%, +0.8%, −0.3% and +0.3%.
Each OTA output carries 433 to 527 fF, more than the 0.3 pF of the second design review. The project's
rows ota_fd_pm_dm_wired and ota_fd_pm_cm_wired therefore also hold ota_fd with 0.53 pF on each output, all
of it to ground, until the loop bench puts the extracted capacitances on their own nodes:
`signoff sim signoff/lp1m.toml ota_char --at cwire=0.53e-12` (2026-12-25) gives pm_dm 57.7 deg at ss_hot
and pm_cm 55.5 deg at sf_hot, the worst corners.

## Operating point

The op bench (`benches/op.sp`, `doc/op.md`) holds both inputs at VDD/2 from one source and feeds IBIAS from
the VDD source, so that idd_ma is all the current drawn from VDD. On the extracted lp1m (`signoff run
signoff/lp1m.toml -v`, 2026-12-25 08:01 UTC):

| corner | VDD (V) | idd_ma | vos_mv | vocm_mv | vocm − VDD/2 (mV) |
|---|---|---|---|---|---|
| tt | 3.3 | 0.7370 | 0 | 1663.7 | +13.7 |
| ss_hot | 3.0 | 0.7146 | 0 | 1517.5 | +17.5 |
| ff_cold | 3.6 | 0.7666 | 0 | 1811.1 | +11.1 |
| sf_hot | 3.0 | 0.7174 | 0 | 1517.1 | +17.1 |
| fs_cold | 3.6 | 0.7616 | 0 | 1811.5 | +11.5 |

The supply_current row (1.5 mA) holds at every corner with half of it to spare. The extraction is "c", so
the DC solution equals the schematic's, and vos_mv is zero without mismatch. Over 40 fixed-seed mismatch
samples at tt the output offset is 4.9 mV rms and at most 12.9 mV, and 12 samples miss the 5 mV of the
output_offset stretch row. The output common mode stays within 22.3 mV of VDD/2 in every sample (project
row output_cm_mismatch, 50 mV).

The outputs sit 11 to 18 mV above VDD/2. The VCM divider gives VDD/2 to within 5 uV. The error is ota_fd's
own and is the same in its characterisation with an ideal VCM (1663.4 mV at tt). Its first-stage loads copy
the CMFB diodes at 1.255 (20.84 um over 16.6 um) while the input tail and the CMFB tail are at 1.189 (MT
52.86 uA, MCT 44.47 uA). The CMFB pair then runs 2.3 uA out of balance, which needs about 14 mV at its
input. A load-to-diode ratio equal to the tail ratio would remove most of it. The quick closed-loop run of
the third design review saw the same 13 mV.

The bias mirror copies about 6% high, because MBN2 and MBP1, MBP2 work at 2.35 to 2.50 V across their
channels while their diodes have 0.82 V (all at l = 2 um). Each OTA receives 10.62 uA and draws 0.3426 mA
against 0.3333 mA in ota_char with exactly 10 uA. This is most of the difference between the block's
0.737 mA and the 0.70 mA that two OTAs, the mirror and the divider draw at an exact 10 uA.

## Frequency response

![lp1m frequency response](lp1m_ac.png)

The ac bench (`benches/ac.sp`, post-script `benches/post/ac_figures.py`) drives INP and INN differentially
around VDD/2 with the same loads and fits the dominant pole pair, K·exp(−sτ)/(s²/ω0² + s/(ω0·Q) + 1), over
0.2 to 2 times the predicted f0 (`benches/post/fit_pair.py`). The prediction is
f0_pred = 1 MHz × R0·C0/(R·C). R and C are a replica rppd segment at the ideal unit size and a cap_cmim
unit, simulated in the same run at the corner's models and temperature. R0·C0 is their product at tt and
27 C from the design JSON. `boxbiq build` passes the replica sizes to the bench in
`build/netlist/lp1m_bench.spice`. The picture is drawn by `scripts/plot_ac.py` (`make doc/lp1m_ac.png`).

On the extracted lp1m (`signoff run signoff/lp1m.toml -v`, 2026-12-25 09:35 UTC):

| corner | f0_err_pct | q | gain_db | f0 (kHz) | f0_pred (kHz) | fit_rms |
|---|---|---|---|---|---|---|
| tt | +0.07 | 0.7106 | −0.012 | 1000.7 | 1000.0 | 0.0011 |
| ss_hot | −1.02 | 0.7218 | −0.009 | 1196.7 | 1209.1 | 0.0023 |
| ff_cold | +0.79 | 0.7040 | −0.014 | 841.9 | 835.3 | 0.0006 |
| sf_hot | −0.28 | 0.7134 | −0.014 | 989.8 | 992.6 | 0.0014 |
| fs_cold | +0.24 | 0.7096 | −0.012 | 1019.2 | 1016.8 | 0.0010 |

f0_error (±3%), q (0.67165 to 0.74235) and the stretch row passband_gain (±0.2 dB) hold at every corner.
Over 20 fixed-seed mismatch samples at tt, f0_err_pct lies between −0.44% and +0.51% (standard deviation
0.28%) and Q between 0.7079 and 0.7125, so f0_error_mismatch and q_mismatch hold. Most of that f0 spread is
the bench's own single replica segment, whose mismatch moves f0_pred (0.29% alone), while the filter's f0
itself spreads by 0.065%.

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
within 1e-6 of its largest value. On 2026-12-25 the largest differences were 0.15 nV and 1.2e-11 over 351
nodes. At sf_hot the check run's response also matched the ac bench's own output file within 1.4e-11
(`signoff sim signoff/lp1m.toml ac --corner sf_hot`, then the loop bench at sf_hot, 2026-12-25 10:00 UTC).

Results on the extracted lp1m (`signoff sim signoff/lp1m.toml loop`, 2026-12-25 09:57 UTC, and the same
figures in `signoff run signoff/lp1m.toml -v`, 2026-12-25 10:16 UTC):

| corner | pm_dm1 (deg) | ugf_dm1 (MHz) | pm_cm1 (deg) | ugf_cm1 (MHz) | pm_dm2 (deg) | ugf_dm2 (MHz) | pm_cm2 (deg) | ugf_cm2 (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 72.78 | 45.28 | 62.98 | 12.30 | 62.54 | 42.00 | 57.49 | 12.73 |
| ss_hot | 71.65 | 37.16 | 61.93 | 10.83 | 61.19 | 34.53 | 55.88 | 11.37 |
| ff_cold | 75.26 | 51.72 | 64.21 | 13.21 | 65.16 | 48.01 | 59.21 | 13.57 |
| sf_hot | 70.57 | 40.06 | 60.79 | 11.18 | 60.35 | 36.51 | **54.58** | 11.61 |
| fs_cold | 74.52 | 48.37 | 64.56 | 12.95 | 64.48 | 45.54 | 59.61 | 13.40 |

phase_margin_dm1, dm2 and cm1 hold at every corner. phase_margin_cm2, the CMFB loop of OTA2, misses at
sf_hot by 0.42 deg. OTA2's outputs are the block's outputs and carry the 1 pF loads, the 20 kOhm and the
largest wiring (about 0.53 pF on each), and its CMFB loop has the least margin of the four. The project's row
ota_fd_pm_cm_wired, which puts 0.53 pF from each output to ground in ota_char, reads 55.5 deg at the same
corner. The row stays on `signoff/pending` with its figure.

OTA1's two loop gains are negative at DC (the bench prints ph_dm1_dc_deg and ph_cm1_dc_deg, both −180 deg).
With OTA1's outputs held by the probe, OTA2 and R12 drive the lossy integrator's input, so the filter's side
presents a negative DC admittance to the break. A one-off run of the loop deck at tt with the voltage run's
ratio printed gave 111 dB for the voltage-injection loop gain alone and 61.8 dB for Tian's combined one. The phase of dm1, read point by point at tt and fs_cold, rises from −180 deg, as that
of a loop gain with one pole in the right half plane does, to about −72 deg near 2.5 MHz, and falls back
through the unity crossing at −105 to −107 deg. The phase of cm1 was not read point by point. The Nyquist
curve of such a loop gain circles −1 once counterclockwise, which is the stable case for one such pole, and the margin is 180
deg plus the phase at the crossing as for a loop that starts at 0 deg. The bench reads it that way. It
refuses a loop gain whose phase at 10 Hz lies more than 45 deg from both 0 and −180 deg, and it gives no
figure, and exits non-zero, when a loop never crosses unity, so a missing crossing fails the row.

The script is checked against known loops (`tests/test_loop_bench.py`). A stand-in lp1m, named as signoff's
extraction names lp1m, puts the two-pole amplifier of the probe's own check in each OTA's place. With the
bench's loads on OTA2, the command reads, against the closed form:

| loop | pm (deg) | closed form | ugf (MHz) | closed form |
|---|---|---|---|---|
| dm1 | 57.733 | 57.734 | 0.63360 | 0.63355 |
| cm1 | 74.308 | 74.318 | 1.44225 | 1.44128 |
| dm2 | 59.038 | 59.040 | 0.59869 | 0.59861 |
| cm2 | 73.919 | 73.929 | 1.44223 | 1.44125 |

The dm1 and cm1 figures equal those of `tests/cases/loop_probe_two_pole.sp` run alone within 0.01 deg. A
missing netlist, an ngspice error and a loop that never crosses unity each give no figure and a non-zero exit.
Run: `.venv/bin/python -m pytest tests/test_loop_bench.py -v`, 2026-12-25.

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

On the extracted lp1m (`signoff run signoff/lp1m.toml -v`, 2026-12-25 10:15 UTC, and the same figures from
`signoff sim signoff/lp1m.toml startup` at 09:51 UTC):

| corner | VDD (V) | vocm_err_mv | vod_err_mv | outp_pp_mv | outn_pp_mv | settle_err_pct | step gain |
|---|---|---|---|---|---|---|---|
| tt | 3.3 | 13.704 | 5.5e-7 | 2.7e-8 | 5.5e-8 | 0.263 | 0.99737 |
| ss_hot | 3.0 | 17.519 | 4.3e-7 | 1.1e-7 | 1.3e-7 | 0.339 | 0.99662 |
| ff_cold | 3.6 | 11.062 | 6.1e-7 | 6.1e-8 | 5.9e-8 | 0.224 | 0.99776 |
| sf_hot | 3.0 | 17.051 | 5.3e-7 | 2.5e-8 | 3.2e-8 | 0.314 | 0.99686 |
| fs_cold | 3.6 | 11.473 | 5.1e-7 | 1.8e-7 | 2.0e-7 | 0.241 | 0.99759 |

Every row holds at every corner. Under mismatch at tt (`signoff sim signoff/lp1m.toml startup --corner
tt`, 2026-12-25 10:06 UTC) vocm_err_mv lies between 8.70 and 17.29 mV and vod_err_mv between 0.80 and
8.52 mV. Each sample equals the op bench's vocm_err_mv and vos_abs_mv of the same seed to within 2e-6 mV
(`signoff sim signoff/lp1m.toml op --corner tt --samples 10`, spec/values.csv of both runs), so the
block starts into its DC state with its own offsets. The block comes up in one pass. While VDD passes 0.76 to 1.03 V, the
output common mode leaves VDD/2 by up to +238 mV and −269 mV as the bias and the CMFB loops come up, and
at every corner it is within 1 mV of its final value when the ramp ends at 10 us. Without mismatch the two
halves stay equal, so the difference and the swing over the window are at the solver's resolution.

The common mode at the end of the run is the DC state of the op bench. `make check-startup`
(`scripts/compare_startup.py`) runs both benches at the five corners and fails when the startup bench's
vocm_err_mv, or its common mode at 40 us, differs by more than 1 mV from the op bench's figure at the same
corner. On 2026-12-25 10:03 UTC it found no difference at any corner, to the 0.001 mV of vocm_err_mv and
the 0.1 mV of the common mode as signoff prints them. The step gain is below 1 by the OTAs' finite gain, not by the bench: the ac bench's |H| at 10 kHz at
tt is 0.99738 (`signoff sim signoff/lp1m.toml ac --corner tt`, 2026-12-25), against a step gain of 0.99737.

The slow-and-cold crossing is run outside CI with `signoff sim signoff/lp1m.toml startup --corner ss_hot
--at temp=-40`, which keeps ss_hot's ss models, 3.0 V and bcs passives and sets −40 C (the run's deck reads
`.temp -40.0`). On 2026-12-25 it gave vocm_err_mv 11.382, vod_err_mv 4.2e-7, outp_pp_mv 6.6e-8, outn_pp_mv
5.9e-8 and settle_err_pct 0.229, all within the rows.

The picture is drawn by `scripts/plot_startup.py` from the tt run folder (`make doc/lp1m_startup.png`
after `signoff run signoff/lp1m.toml`, 2026-12-25 10:01 UTC). `tests/test_startup.py` runs the post-script on written data (each
row just inside and just past its limit, the worst of unequal values in both orders, the window's edges,
bad files) and the deck itself in ngspice with controlled-source stand-ins for lp1m: a Tow-Thomas with
one-pole OTAs, which passes, a railed pair, which fails startup_vod while the startup row passes it, a
±100 mV common-mode limit cycle at 200 kHz, which reads 0 mV at 40 us and fails the common-mode and swing
rows, and a stand-in with an inner node held at 1 V, which the start check refuses.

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
so two periods of settling are enough. repeat_ppm is 0.46 to 0.67 ppm at every corner, which comes from the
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
(2026-12-25 09:35 UTC for the first four, 10:16 UTC for miller_half and miller_half_dm2):

| fault | what the patch does | caught by | figure |
|---|---|---|---|
| gb_sign_flip | the compensation's scale factors applied with their sign flipped | f0_error | −6.9% to −8.5% |
| rppd_drop | one Rq segment left out on one half, in the netlist and the layout | q | 0.641 to 0.656 |
| rppd_drop_r12 | one R12 segment left out on one half, likewise | f0_error | +2.26% to +4.20%, four corners outside |
| guard_ring_delete | OTA1's ptap rings deleted, the outer ring kept | `make rules` | "guard ring" |
| miller_half | Cc of ota_fd at half its area in the netlist and the layout, after sizing and compensation | not caught by phase_margin_dm1 | 57.2 to 61.9 deg |
| miller_half_dm2 | the same patch | phase_margin_dm2 | 45.7 to 49.6 deg |

miller_half was written for phase_margin_dm1 and is not caught by it, so it is a row of `signoff/pending`.
With Cc halved the loop bench reads, on the faulty block's extraction (`signoff run signoff/lp1m.toml -v`,
2026-12-25 10:16 UTC):

| corner | pm_dm1 (deg) | pm_cm1 (deg) | pm_dm2 (deg) | pm_cm2 (deg) | ugf_dm1 (MHz) | ugf_dm2 (MHz) |
|---|---|---|---|---|---|---|
| tt | 59.67 | 51.10 | 47.61 | 41.57 | 82.2 | 70.4 |
| ss_hot | 58.93 | 48.80 | 46.92 | 38.04 | 67.0 | 57.6 |
| ff_cold | 61.84 | 53.63 | 49.57 | 45.08 | 94.4 | 81.1 |
| sf_hot | 57.16 | 47.69 | 45.69 | 37.08 | 71.7 | 60.3 |
| fs_cold | 61.87 | 53.49 | 49.54 | 44.84 | 88.8 | 77.5 |

OTA1's DM loop keeps 10 to 12 deg more than OTA2's, in the clean block as with the fault, and stays above 55 deg.
ota_char put the older sizing at 46 to 51 deg with Cc halved (`doc/ota_fd.md`, section 5), with OTA1 alone
in the lossy integrator. Every other loop falls below 55 deg at every corner. phase_margin_cm2 already
misses on the clean block, so it cannot show a catch, and miller_half_dm2 is the entry that catches the fault.

## What is not characterised yet

The noise bench of lp1m is not built, so noise is not measured on the block. It is a row of
`signoff/pending`. The thd row is measured without mismatch, and at a single amplitude and frequency. The closed loop's stability with OTA1's loop gains negative at DC rests
on the Nyquist reading in the section Loop gains. The start-up bench's transients settle at every corner,
which agrees with it, but they were not run to test stability and use a single 20 mV step. The start-up is
run under mismatch only at tt and with 10 samples, and not with another ramp time or with a bias reference or
an input stage that comes up apart from the supply.
