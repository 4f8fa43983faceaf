# ota_fd: first sizing and characterisation

ota_fd is the fully differential two-stage Miller OTA of lp1m (template
`boxbiq/netlist/templates/ota_fd.spice.j2`). You size it with `boxbiq ota`, which reads the project's own
gm/ID tables and writes the sizes that the netlist and the layout read into the design JSON
(`build/lp1m.json`, committed as `designs/lp1m.json`). Section 7 gives that sizing and its figures.

Sections 1 to 6 keep the first sizing, from the closed-form calculation, because `boxbiq ota` follows the
same method. That sizing is the test input `tests/cases/sizing/hand_sizing.toml`. The bench ota_char
measured it at the five corners of `signoff/lp1m.limits.toml`, on the schematic (section 4) and on the
extracted netlist (section 4b). lp1m now draws each OTA as its own cell, and the benches ota_char1 and
ota_char2 (section 8) replace it, each holding one cell in its own place.

## 1. Sizes

| device | w (um) | l (um) | ng | w/ng (um) | current (tt) | role |
|---|---|---|---|---|---|---|
| mb1, mb2 | 4 | 2 | 2 | 2 | 10 uA | IBIAS diode and its copy |
| mb3 | 8 | 1 | 2 | 4 | 10 uA | PMOS bias diode, unit of every PMOS source |
| mt | 40 | 1 | 8 | 5 | 50 uA | input tail, 5 units |
| m1, m2 (m12) | 120 | 0.5 | 12 | 10 | 25 uA | input pair, 60 um2 each |
| m3, m4 (m34) | 10 | 2 | 2 | 5 | 25 uA | first-stage loads, gate on cmfb |
| m5, m6 (m56) | 24 | 0.5 | 4 | 6 | 125 uA | second stage |
| m7, m8 (m78) | 100 | 1 | 20 | 5 | 125 uA | second-stage sources, 12.5 units |
| mct | 24 | 1 | 6 | 4 | 30 uA | CMFB tail, 3 units |
| m9, m10 (m910) | 16 | 1 | 4 | 4 | 15 uA | CMFB error pair |
| m11, m12 (m1112) | 6 | 2 | 2 | 3 | 15 uA | CMFB diodes; m11 into m3/m4 x 5/3 |

| element | size | value (tt) | role |
|---|---|---|---|
| cc (cap_cmim) | 25.5 x 25.5 um | 0.98 pF | Miller capacitor, each side |
| rz (rppd) | w 2, l 4 um | 0.55 kOhm | nulling resistor, each side |
| rs (rppd) | w 1, l 120 um | 30.9 kOhm | CM sense, each side |
| cs (cap_cmim) | 7 x 7 um | 75 fF | CM sense bypass, each side |

Values of rppd and cap_cmim were read from the kit's models at tt (an .op and a 1 MHz AC run of
single elements): rppd is 258 Ohm/sq plus 37 Ohm of heads at w = 2 um; cap_cmim 26 x 26 um is
1.018 pF, 0.917 pF at bcs and 1.119 pF at wcs (-10 %, +10 %).

The sizes stay inside the ranges that the first layout plan of ota_fd was drawn for: ng even, w/ng from
2 to 10 um, l from 0.5 to 2 um, rppd w 1 or 2 um with l <= 120 um, cap_cmim sides 7 to 25.5 um.

## 2. Hand calculation

Figures of single devices (gm, gm/Id, ro, Cgg, Cdd, Vgs or Vsg, Vdsat) and of single rppd and cap_cmim
elements come from `scripts/device_figures.py`. It simulates each transistor alone with the kit's models, at its
target current and at the terminal voltages it has in the circuit. VCM = VDD/2 is placed on the inputs, the sense
node and the outputs, xp is at Vgs5, cmfb at Vgs11 and pb at VDD - Vsg3, and the bulk of the input and CMFB pairs
is at VDD. Cgg and Cdd are the whole 1 MHz capacitance of the gate or the drain. The devices named `_first` are
those of the first guess (the skeleton commit 9ba1080), m910_10u is the 16 um CMFB pair of an earlier variant at
10 uA, and rs_w2 is rs at 2 um width. Each of them sits at the nodes of this sizing. You can run both from the
project's root (2026-12-25 07:26 UTC):

    V="--variant m12_first=m12:w=40e-6,l=1e-6,ng=4 --variant mct_first=mct:w=16e-6,l=2e-6,ng=4,id=20e-6
       --variant m910_first=m910:w=8e-6,ng=2,id=10e-6 --variant m910_10u=m910:id=10e-6
       --variant m1112_first=m1112:w=4e-6,id=10e-6 --variant rs_w2=rs:w=2e-6"
    .venv/bin/python scripts/device_figures.py $V                            # tt, 27 C, VDD 3.3 V
    .venv/bin/python scripts/device_figures.py --signoff-corner ss_hot $V    # ss, 125 C, VDD 3.0 V, res and cap bcs

The circuit figures below are computed from these in closed form. Against the first version of this section,
whose device figures came from an exploration script that was not committed, these figures moved:
- Cgg of m1 from 0.13 to 0.17 pF, of m9 from 48 to 53 fF, of m3/m4 from 58 to 65 fF and of m11 from 34 to
  39 fF (the old ones were PSP's intrinsic cgg without the overlaps, the column Cgg,i)
- gm/Id of the pair from 16.3 to 16.8 and gm1 from 0.41 to 0.42 mS
- gm6 from 1.17 to 1.14 mS, and from 0.92 to 0.90 mS at ss_hot (1.17 mS is the simulated circuit's, section 4)
- gm9 from 0.113 to 0.111 mS and gm11 from 0.092 to 0.090 mS
- gm9 of the earlier CMFB variant from 0.072 to 0.088 mS
- the drains on the output node from ~0.1 pF to 42 fF, and those on cmfb from 20 to 8 fF
- a 2 x 120 um rppd from 13 to 15.5 kOhm.

The closed-form figures below moved with them, and the other device figures of this section held.

**Current.** IBIAS 10 uA in mb1; mb2 copies it into mb3 (10 uA), the PMOS unit. With every PMOS
source at l = 1 um the ratios are the widths: mt 5 (50 uA), m7/m8 12.5 (125 uA each), mct 3 (30 uA).
Per OTA: bias 20 + input 50 + second stage 250 + CMFB 30 = 350 uA. The CMFB tail is 30 uA, not 20:
with 15 uA in m11 the mirror m11 -> m3 is 5/3 instead of 5/2, and the cmfb-node pole moves up:
gm11 grows with the current while the Cgg of m3/m4 on that node stays (section 2, CMFB). Block row: two OTAs at
ff_cold (0.371 mA simulated, below) are 0.74 mA; with 30 % margin 0.97 mA, plus IBIAS and the VCM
divider, against 1.5 mA.

**Input pair and GB.** The hv PMOS is slow: at 25 uA, 40/1 um gives gm/Id = 8.7 only (m12_first). For
gm1 = 0.38 mS (gm/Id = 15) the pair must sit near weak inversion: 120/0.5 um gives gm/Id = 16.8,
gm1 = 0.42 mS at the circuit's Vsd = 1.77 V and Vbs = 0.72 V (0.43 mS in the simulated circuit, section 4),
with W*L = 60 um2 >= 36 um2 and l = 0.5 >= 0.45 um. GB = gm1/(2 pi Cc) = 0.419 mS / (2 pi 0.98 pF) = 68 MHz.
The second stage drives a resistive load (20 kOhm across, 2 x 30.9 kOhm of sense resistors, ro5 = 46 kOhm,
ro7 = 0.98 MOhm): A2 = gm6 RL = 1.14 mS x 6.45 kOhm = 7.4, so the Miller integrator reaches A2/(1 + A2) = 0.88
of gm1/Cc, and the second pole takes sqrt(1 + (f/p2)^2) = 1.05 more: expected unity-gain frequency of the open
loop 68 x 0.88 / 1.05 = 57 MHz at tt; the DM loop, with beta ~ 1, crosses near it.

**Second stage, phase margin.** In the lossy integrator the feedback at high frequency is
C1 = 10 pF into the input node, whose own capacitance (Cgg of m1, 0.17 pF) is small: beta ~ 0.98,
so the DM loop crosses near GB. The output node carries 1 pF of load, 42 fF of m5/m7 drains (Cdd 10 and 31 fF)
and the 75 fF of cs. Cx ~ 0.08 pF sits at the first-stage node: Cgg of m5 43 fF, Cdd of m1 34 fF and of m3 5 fF,
with rz's own capacitance left out. So
p2 = (gm6 + GL)/(Cout + Cx) = (1.14 + 0.16) mS / 1.20 pF = 2 pi 172 MHz at tt. rz = 0.55 kOhm is
0.63/gm6: it moves the right-half-plane zero from gm6/Cc = 185 MHz to
1/(Cc (1/gm6 - rz)) = 500 MHz. At fu = 57 MHz:
PM = 90 - atan(57/172) - atan(57/500) = 90 - 18.3 - 6.5 = 65 deg (tt).
The worst corner is ss_hot. At 125 C gm1 drops to 0.34 mS and gm6 to 0.90 mS, rz to 0.51 kOhm, and Cc is
0.88 pF at bcs. That gives GB 61 MHz, p2 ~ 141 MHz, the zero at 1/(0.88 pF x (1.11 - 0.51) kOhm) = 300 MHz,
fu ~ 49 MHz, and PM ~ 90 - 19 - 9 = 62 deg by this estimate. The simulation gives 61 deg (section 4):
the estimate leaves out the pole at the input node (Rin || Rq || C1 series path) and the
cmim's own parasitics.
m56 was chosen at 24 um (not 40) to keep PM in 60 to 65 deg at the worst corner: an earlier variant with
40 um had 65 deg at ss_hot, at the top of the range, with more second-stage width than the margin needs.
Halving Cc (the planted fault miller_half) doubles fu while p2 hardly moves (Cc >> Cx):
90 - atan(1.8 fu/p2) - 10 = 45 to 50 deg, which section 5 confirms. That figure is a consequence of the
placement and never a reason for it.

**CMFB.** A CM step v at the sense node moves m9's current by gm9 v/2, the cmfb node by
gm9 v/(2 gm11), and each first-stage load by gm3 gm9 v/(2 gm11). So Gcm = gm9 gm3/(2 gm11) =
0.111 mS x 1.67/2 = 0.093 mS at tt (gm3/gm11 = 0.150/0.090 mS, the mirror's 5/3), and
fu,cm = Gcm/(2 pi Cc) = 15 MHz, a quarter of the DM loop.
The DM loop does not see two poles:
- The cmfb node: gm11/Ccmfb = 0.090 mS/(2 x 65 + 39 + 8 fF) = 2 pi 80 MHz. The capacitance is the Cgg of
  m3/m4 and of m11, and the Cdd of m9 and m11.
- The sense node: rs || cs into the Cgg of m9, 53 fF. It is a lead-lag with cs/(cs + Cgg9/2) = 0.74 above
  1/(2 pi rs cs) = 69 MHz.

PM = 90 - atan(15/80) - atan(15/172) - a few degrees of the sense network ~ 70 deg; simulated 66 to 71 deg.
In an earlier variant with mct at 20 uA (m11 4/2 um at 10 uA, mirror 5/2) and m910 at 16 um (m910_10u,
m1112_first), Gcm was higher (0.088 mS x 5/2 / 2 = 0.11 mS) and the cmfb pole lower,
0.060 mS / (2 x 65 + 27 + 7 fF) = 58 MHz. The simulation gave 59 deg at sf_hot, too close to 55.

**Headroom at 3.0 V (ss_hot, sf_hot).** VCM = 1.5 V. Input side: Vsg1 0.87 V, so the tail has
3.0 - 1.5 - 0.87 = 0.63 V for a Vdsat of 0.27 V. CMFB side: Vsg9 is 1.07 V (bulk at VDD, body
effect), leaving 0.43 V to mct for 0.27 V of Vdsat: 0.17 V of margin, the smallest in the cell.
That is why m910 is 16 um wide. It is also why the PMOS sources are at l = 1 um: Vdsat is 0.27 V at ss_hot,
against 0.35 V for the first guess's mct at l = 2 um (mct_first, 16/2 um at 20 uA). With the first guess's
8/1 um pair at 10 uA (m910_first, Vsg9 1.10 V), that mct had 0.05 V left. m3/m4 sit at Vds = Vgs5 = 0.85 V with
Vdsat 0.33 V.

**Swing.** 1 Vppd at the filter output is +-0.25 V per side around VDD/2. m5 has Vds = 1.50 V and
m7 Vsd = 1.50 V at ss_hot against Vdsat of 0.24 and 0.27 V: more than 0.9 V left at the peak.
The peak load current (0.25 V into ~5 kOhm, plus 1 pF at 100 kHz) is ~50 uA of the 125 uA class-A
current. The input pair and the CMFB pair see no swing (virtual ground; the sensed CM is constant).
THD is not simulated here (the THD row's bench is later work).

**Sense resistors.** rs loads the outputs with 2 rs across in DM (cms is a DM virtual ground):
61.8 kOhm against the 20 kOhm of the load. At w = 1 um one body of 120 um gives 30.9 kOhm, the most
the layout rules allow in one segment. At 2 um wide it would give 15.5 kOhm (rs_w2) and a sixth less
second-stage gain (RL 5.35 kOhm against 6.45 kOhm). Area: two bodies of 1 x 120 um.

**Output CM.** The systematic error comes from m3 (Vds = Vgs5) against m11 (Vds = Vgs11):
simulated -0.7 mV at tt, +0.1 mV at ss_hot, -2.3 mV at ff_cold from VDD/2.

## 3. Loop-gain probe

`benches/loop_probe.inc` holds the probe (a subcircuit of two series voltage sources and two
shunt current sources, all zero until the control block sets them) and Tian's formula as an
ngspice function. Reference: M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for
small-signal stability: loop-based and device-based algorithms for stability analysis of linear
analog circuits in the frequency domain", IEEE Circuits and Devices Magazine, vol. 17, no. 1, 2001.

Two AC runs: V (1 V in series, v(b) - v(a) = 1) and I (1 A into the driven side b). With A, C the
series current a -> b and v(b) of run I, and B, D those of run V,

    T = (A D - B C - A) / (2 (B C - A D) + A - D + 1).

For the probe's two-port (currents into the networks; y11, y12 on the driving side a, y21, y22 on
the driven side b) run V gives D = (y11 + y21)/S, B = (y11 y22 - y12 y21)/S and run I gives
C = 1/S, A = -(y11 + y12)/S, with S = y11 + y12 + y21 + y22. Then A D - B C = -y11/S and

    T = y12 / (y11 + y22),

the forward transmission over the two loading admittances; for a unilateral loop it is the return
ratio. (Middlebrook's double-injection result is (y12 - y21)/(y11 + y22 + 2 y21); the two agree when
the reverse transmission y21 is negligible.) The formula is not scale-free in the injections, so
each mode uses its own variables with unit injections: DM v = v(p) - v(n), i = i(p) - i(n), sources
+-1/2; CM v = (v(p) + v(n))/2, i = (i(p) + i(n))/2, sources 1 on both wires. PM = 180 deg + the
unwrapped phase of T where |T| falls through 1; if |T| never crosses, the measure fails and no
margin is printed.

**Check by a second method** (`tests/test_loop_probe.py`, cases in `tests/cases/`): the same
include on a fully differential amplifier of controlled sources and RCs with separate DM and CM
paths, driving its wires through Ro = 1 kOhm into RL = 3 kOhm (so a single injection would be
wrong). In closed form (the quadratic in f^2 of `tests/cases/loop_probe.toml`): DM kA = 750, poles 1 kHz
and 1 MHz: fu = 633.55 kHz, PM = 57.73 deg; CM kA = 150, poles 10 kHz and 5 MHz: fu = 1.4413 MHz,
PM = 74.32 deg. Twice or half the loop gain would read 43.9 / 70.7 deg (DM) and 62.3 / 82.3 deg
(CM); a probe turned round reads the reverse transmission, nil here, and finds no crossing.

| case | figure | hand calculation | ngspice | tolerance |
|---|---|---|---|---|
| two_pole | pm_dm_deg | 57.73 | 57.733 | 1 deg |
| two_pole | ugf_dm_hz | 633.55 k | 633.60 k | 1 % |
| two_pole | pm_cm_deg | 74.32 | 74.308 | 1 deg |
| two_pole | ugf_cm_hz | 1.4413 M | 1.4423 M | 1 % |
| two_pole | lg_dm_dc_db, lg_cm_dc_db | 57.50, 43.52 | 57.50, 43.52 | 0.1 dB |
| no_crossing | lg_dm_dc_db, lg_cm_dc_db | -2.50 | -2.50 | 0.1 dB |
| no_crossing | ugf, pm (both modes) | none | measures failed, nothing printed | - |

Run: `.venv/bin/python -m pytest tests/test_loop_probe.py -v`, 2026-12-25: 2 passed.

## 4. ota_char at the five corners

Bench ota_char (`benches/ota_char.sp`, since replaced by the two benches of section 8): Xdut in OTA1's
lossy integrator (Rin 15k, Rq 11.26k, C1 10p each side; inputs and VCM at VDD/2; 10 uA into IBIAS from
VDD), OTA2's loads on the outputs (1 pF to
VSS each, 20 kOhm across). xpo breaks the outputs from the filter and loads (DM loop); xps breaks the
outputs from SNSP/SNSN (CMFB loop). The open-loop gain comes from a second instance on its own
supply with the same loads: DC feedback of the differential output only, through 1 GH, with the
input CM held at VCM (feeding the outputs straight back latched the operating point at VDD with
the PMOS pair off); input AC-coupled through 1 F; gain read at the pins. gbw_mhz is the frequency
where that gain falls through 1. idd_ma is all current from VDD, IBIAS included, of Xdut only.

Run: `signoff sim signoff/lp1m.toml ota_char --schematic`, 2026-12-25 04:03 UTC, sizing of commit
"ota_fd: first hand sizing" (the sizing file of section 1, then designs/ota_fd.toml, now tests/cases/sizing/hand_sizing.toml).

| figure | tt | ss_hot | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|
| idd_ma (mA) | 0.3647 | 0.3597 | 0.3712 | 0.3610 | 0.3695 |
| vocm_mv (mV) | 1649.3 | 1500.1 | 1797.7 | 1501.0 | 1797.4 |
| dc_gain_db (dB) | 58.98 | 56.98 | 60.10 | 57.15 | 59.92 |
| gbw_mhz (MHz) | 57.76 | 49.56 | 63.82 | 51.17 | 61.75 |
| lg_dm_dc_db (dB) | 52.22 | 50.20 | 53.35 | 50.30 | 53.24 |
| pm_dm_deg (deg) | 63.61 | **60.87** | 66.89 | 61.56 | 65.19 |
| ugf_dm_mhz (MHz) | 53.39 | 45.42 | 59.32 | 46.86 | 57.46 |
| lg_cm_dc_db (dB) | 58.03 | 52.84 | 61.40 | 55.71 | 59.96 |
| pm_cm_deg (deg) | 68.70 | 66.86 | 70.09 | **66.08** | 70.68 |
| ugf_cm_mhz (MHz) | 13.35 | 11.99 | 14.16 | 12.30 | 13.84 |

Every corner meets the design targets of the sizing (`doc/ota_size.md`, section 2) and the margins of
the specification's phase_margin rows: pm_dm 60 to 65 deg at the worst corner (ss_hot, 60.9 deg), pm_cm
at least 55 deg with 11 deg to spare (sf_hot), and two OTAs' current at ff_cold (0.74 mA) within the
supply_current row's 1.5 mA with 30 % margin. No corner misses. The thinnest point is
ss_hot's pm_dm, 0.9 deg above the 60 deg aimed at.

**Hand against simulation (tt unless named).**

| figure | hand | simulated |
|---|---|---|
| idd per OTA | 0.350 mA | 0.365 mA (mb2 copies 10.45 uA: its Vds is 2.2 V against mb1's 0.93 V) |
| gm1 | 0.41 mS | 0.43 mS |
| gm6 | 1.1 mS | 1.17 mS (0.92 mS ss_hot) |
| GB = gm1/(2 pi Cc) | 66 MHz | - |
| open-loop unity-gain frequency | 55 MHz | 57.8 MHz |
| pm_dm_deg | 66 deg (63 ss_hot) | 63.6 deg (60.9 ss_hot) |
| fu,cm | 15 MHz | 13.4 MHz |
| pm_cm_deg | ~70 deg | 68.7 deg |
| mct margin at ss_hot | 0.17 V | 0.17 V (Vds 0.433, Vdsat 0.267) |

## 4b. ota_char on the extracted netlist

The layout (`doc/ota_fd_layout.md`) passed signoff's DRC, LVS and extraction with this sizing. The same
bench was then run on signoff's extracted netlist of ota_fd (wiring capacitance, "c"):
`signoff sim signoff/lp1m.toml ota_char`, 2026-12-25 04:23 UTC, after `make gds`.

| figure | tt | ss_hot | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|
| idd_ma (mA) | 0.3647 | 0.3597 | 0.3712 | 0.3610 | 0.3695 |
| vocm_mv (mV) | 1649.3 | 1500.1 | 1797.7 | 1501.0 | 1797.4 |
| dc_gain_db (dB) | 58.98 | 56.98 | 60.10 | 57.15 | 59.92 |
| gbw_mhz (MHz) | 56.76 | 48.56 | 62.90 | 50.13 | 60.83 |
| lg_dm_dc_db (dB) | 52.22 | 50.20 | 53.35 | 50.30 | 53.24 |
| pm_dm_deg (deg) | 63.50 | **60.71** | 66.91 | 61.43 | 65.13 |
| ugf_dm_mhz (MHz) | 52.94 | 44.84 | 58.99 | 46.35 | 57.05 |
| lg_cm_dc_db (dB) | 58.03 | 52.84 | 61.40 | 55.71 | 59.96 |
| pm_cm_deg (deg) | 65.18 | 63.09 | 66.80 | **62.16** | 67.56 |
| ugf_cm_mhz (MHz) | 13.65 | 12.33 | 14.39 | 12.57 | 14.12 |

Against the schematic (section 4): the open loop's unity-gain frequency falls by about 1 MHz, pm_dm_deg
by 0.1 to 0.2 deg; pm_cm_deg falls by 2.5 to 4.4 deg (sf_hot 66.08 -> 62.16 deg), and the CM crossing
moves up by 0.3 MHz. The CM loop loses more than the DM loop: the wiring on the sense node cms and on
cmfb adds poles that only the CMFB loop sees. Both stay above 55 deg at every corner.

From the second design review (`doc/design_review.rst`) until the two cells of section 8, two of the
project's own rows in `signoff/lp1m.toml` held these loops at every corner on the extracted netlist in every
`signoff run`: ota_fd_pm_cm (pm_cm_deg >= 55) and ota_fd_pm_dm_wired (pm_dm_deg >= 55 with cwire = 0.3 pF). Run
`signoff run signoff/lp1m.toml -v`, 2026-12-25 04:26 UTC: ota_fd_pm_cm 62.16 deg at sf_hot (worst of five),
ota_fd_pm_dm_wired 57.55 deg at ss_hot (worst of five).

## 5. Experiments for the design review

All on the schematic, `signoff sim` at the five corners, 2026-12-25.

**(a) Where the CM probe sits.** `signoff sim signoff/lp1m.toml ota_char --schematic --at
review_cm_outputs=1` runs xpo (between the output pins and the filter/load) in common mode as well,
with the sense pins on the output pins through xps, which is then two wires.

| corner | pm_cm_deg at the sense pins | CM loop gain through the output probe, DC | its maximum |
|---|---|---|---|
| tt | 68.70 | -54.6 dB | -39.6 dB |
| ss_hot | 66.86 | -50.4 dB | -39.8 dB |
| ff_cold | 70.09 | -57.0 dB | -38.6 dB |
| sf_hot | 66.08 | -52.5 dB | -37.9 dB |
| fs_cold | 70.68 | -56.1 dB | -41.1 dB |

The probe at the output pins breaks only the CM path through the filter (outputs, Rq/C1, input
CM, the input pair's small CM gain); the CMFB loop stays closed on the driving side and shows up
only as a low CM output impedance. That reading never reaches unity, so it has no margin at all
(its measure fails, and signoff reports "found nothing"): it misses the 12 to 14 MHz CMFB loop
with its 66 to 71 deg, and would pass a CMFB that oscillates. The CM probe belongs at the sense
pins.

**(b) 0.3 pF more on each output.** `signoff sim signoff/lp1m.toml ota_char --schematic --at
cwire=0.3e-12`.

| corner | pm_dm_deg | with 0.3 pF | drop | ugf_dm_mhz with 0.3 pF | pm_cm_deg with 0.3 pF |
|---|---|---|---|---|---|
| tt | 63.61 | 60.46 | 3.15 | 52.22 | 67.54 |
| ss_hot | 60.87 | 57.74 | 3.14 | 44.33 | 65.57 |
| ff_cold | 66.89 | 63.77 | 3.12 | 58.11 | 69.05 |
| sf_hot | 61.56 | 58.35 | 3.21 | 45.70 | 64.78 |
| fs_cold | 65.19 | 62.17 | 3.02 | 56.27 | 69.65 |

At the worst corner (ss_hot) pm_dm falls by 3.1 deg to 57.7 deg, 2.7 deg above the 55 deg limit.

**Miller cap at half value** (the planted fault to come): cc rendered at 18.03 x 18.03 um into
build/netlist/ota_fd.spice, then `signoff sim signoff/lp1m.toml ota_char --schematic`, then the
netlist rendered back from the sizing file (then designs/ota_fd.toml).

| corner | tt | ss_hot | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|
| pm_dm_deg, cc halved | 48.38 | 46.22 | 51.16 | 46.46 | 50.07 |
| pm_cm_deg, cc halved | 53.46 | 50.53 | 55.89 | 49.54 | 56.55 |

Below 50 deg at tt, ss_hot and sf_hot, below the 55 deg limit at every corner; at ff_cold and
fs_cold it stays at 51.2 and 50.1 deg.

The planted fault miller_half of `signoff/lp1m.toml` now halves Cc of the present sizing in the closed
filter. Its figures are in the lp1m document, section Planted faults.

## 6. Open points

- Not run: THD, noise, startup, mismatch, PSRR; the filter benches that read the rows.
- The output probe's CM reading fails by design (experiment a); review_cm_outputs stays 0 in sign-off.
- mct keeps only 0.17 V above Vdsat at ss_hot; a lower-Vt or wider error pair, or VCM below VDD/2,
  would give more.
- The open-loop instance's loads leave out the integrator's feedback network, which belongs to
  the loop: dc_gain_db and gbw_mhz are of the OTA with OTA2's loads only.

## 7. Sized by boxbiq ota, from the gm/ID tables

`make` runs `boxbiq synth` (with the loads `--load-c 1p --load-r 20k`), then `boxbiq ota
build/lp1m.synth.json --limits signoff/lp1m.limits.toml --corners tt,ss,ff,sf,fs --tables build/gmid -o
build/lp1m.json`. The tables are swept by `make gmid` (`doc/gmid.md`), and the method is in
`doc/ota_size.md` (sections 2 and 2a). The sizing follows the hand method of section 2, with device figures
taken from the tables, and sizes each of lp1m's two places for its own loads (section 8). For each Cc of
0.5, 0.75 and 1 pF it takes the least GB that holds the floors read from the specification's rows (drift,
noise, thd and class A), and the Cc with the least current wins. The thd floor gives each OTA half the
power of the thd row less 10 dB, so that the two together are held to the row less 10 dB. rz puts its zero
on the second pole. Where the second stage's class-A current already gives more than 62.5 deg, the stage
stays at that current. The CMFB is the first tail and error-pair choice whose predicted pm_cm reaches
69 deg, with headroom, at every corner. Its rules are checked at all five sign-off corners, and the mixed
corners take each device kind from its own table (sf: NMOS ss, PMOS ff; fs: the reverse). The filter is
then compensated with each position's own GB (GBn 101.65 for OTA1, 45.55 for OTA2): Rin, R12 and R21 come
to 0.9654 of their ideal value and Rq to 0.9432, with the banks' wiring.

The choice (`make build/lp1m.json`, 2026-12-25 20:18 to 20:19 UTC):

| position | cell | Cc (pF) | GB (MHz) | set by | current at ff (mA) | rz·gm6 |
|---|---|---|---|---|---|---|
| OTA1, the lossy integrator | lp1m_ota1 | 0.5 | 101.66 | thd | 0.1999 | 3.001 |
| OTA2, the lossless integrator | lp1m_ota2 | 0.5 | 45.54 | thd | 0.2038 | 5.189 |

For OTA1, Cc = 1 pF was refused at 102.8 MHz, because no CMFB tail up to 40 uA and no error pair reached
69 deg with 0.1 V of headroom at every corner. Sizes (same run), w x l in um:

| device | lp1m_ota1 | lp1m_ota2 |
|---|---|---|
| mb1, mb2 (nmos) | 8.3 x 2, ng 2 | 8.3 x 2, ng 2 |
| mb3 (pmos) | 22.52 x 1, ng 4 | 22.52 x 1, ng 4 |
| mt (pmos) | 89.1 x 1, ng 10 | 29.76 x 1, ng 4 |
| m12 (pmos) | 72 x 0.5, ng 8 | 72 x 0.5, ng 8 |
| m34 (nmos) | 17.36 x 2, ng 4 | 5.8 x 2, ng 4 |
| m56 (nmos) | 11.24 x 0.5, ng 4 | 14.72 x 0.5, ng 4 |
| m78 (pmos) | 107.16 x 1, ng 12 | 140.48 x 1, ng 16 |
| mct (pmos) | 67.52 x 1, ng 8 | 67.52 x 1, ng 8 |
| m910 (pmos) | 14.2 x 1, ng 4 | 19.36 x 1, ng 4 |
| m1112 (nmos) | 12.44 x 2, ng 4 | 12.44 x 2, ng 4 |
| rz (rppd) | 2 x 48.4 | 2 x 63.9 |
| rs (rppd) | 1 x 120 | 1 x 120 |
| cc (cap_cmim) | 18.2 x 18.2 | 18.2 x 18.2 |
| cs (cap_cmim) | 6.85 x 6.85 | 7.9 x 7.9 |

The input pair is 36 um2 each in both cells (R9: at least 36). As designed, the input pairs run at
2 x 20.93 uA (OTA1) and 2 x 6.99 uA (OTA2), both second stages are held at the least current that class A
allows (the second stage's row below), and both CMFB tails run at 30 uA, with the error pair at gm/ID 7
(14.2 um) in OTA1 and gm/ID 8 (19.36 um) in OTA2. The block would draw 0.545 mA at ff (both OTAs with 30%
margin, IBIAS and a 10 uA divider), against the 1.5 mA row. With Cc halved, the predicted DM margin is
66.8 deg for OTA1 and 69.2 deg for OTA2, both at ss.

Predicted by `boxbiq ota` (the same run), OTA1 / OTA2:

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| GB = gm1/(2 pi Cc) (MHz) | 101.65 / 45.55 | 90.76 / 39.24 | 109.40 / 50.72 | 94.62 / 40.76 | 104.71 / 48.77 |
| open-loop unity gain (MHz) | 119.12 / 38.08 | 68.33 / 26.03 | 211.81 / 63.78 | 85.38 / 29.06 | 147.61 / 46.07 |
| DM loop crossing (MHz) | 84.63 / 34.05 | 51.97 / 23.48 | 162.98 / 55.21 | 61.31 / 25.92 | 104.98 / 41.19 |
| pm_dm (deg) | 98.82 / 97.59 | 88.42 / 88.88 | 90.49 / 103.98 | 94.37 / 93.28 | 101.28 / 100.90 |
| CM loop crossing (MHz) | 16.52 / 7.64 | 13.79 / 6.60 | 18.66 / 8.39 | 14.43 / 6.92 | 17.69 / 7.98 |
| pm_cm (deg) | 73.86 / 83.98 | 69.00 / 80.35 | 78.97 / 87.59 | 70.14 / 81.19 | 76.49 / 85.90 |
| idd, one OTA (mA) | 0.1959 / 0.1997 | 0.1927 / 0.1964 | 0.1999 / 0.2038 | 0.1936 / 0.1973 | 0.1988 / 0.2028 |
| second stage (uA) | 50.92 / 66.75 | 50.03 / 65.58 | 52.04 / 68.22 | 50.24 / 65.87 | 51.76 / 67.86 |
| input noise at 10 kHz, differential (nV/rtHz) | 48.96 / 52.75 | 59.67 / 65.87 | 40.86 / 42.94 | 56.12 / 62.50 | 43.56 / 45.47 |
| input noise, white (nV/rtHz) | 11.36 / 15.91 | 14.76 / 21.14 | 9.10 / 12.49 | 14.24 / 20.45 | 9.44 / 12.91 |
| least headroom (V), mct | 0.320 / 0.349 | 0.167 / 0.201 | 0.482 / 0.508 | 0.261 / 0.295 | 0.383 / 0.409 |

The margins are far above the 60 to 65 deg placement, because the class-A current, not the margin, sets
each second stage. The filter's predicted drift after the compensation at tt is −0.31% in f0 at ss and
+0.19% at ff, relative to tt. The block's ac bench reads −1.57 and +0.93 points at ss_hot and ff_cold
(`signoff run signoff/lp1m.toml`, 2026-12-26 02:26 to 02:32 UTC), a listed miss (`signoff/pending`, boxbiq:ota:drift_model, and lp1m: fully differential Tow-Thomas lowpass,
section Second method at one point). In the block the loop bench reads OTA1's DM margin 12.7 deg below the
prediction at ff_cold, another listed miss (boxbiq:ota:margin_model_ff).

Simulated with ota_char1 and ota_char2 (section 8) on each cell's extracted netlist in `signoff run
signoff/lp1m.toml` (2026-12-25 20:41 to 20:46 UTC), OTA1 / OTA2:

| figure | tt | ss_hot | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|
| idd_ma | 0.1949 / 0.1987 | 0.1920 / 0.1957 | 0.1988 / 0.2028 | 0.1926 / 0.1963 | 0.1979 / 0.2018 |
| gbw_mhz | 129.92 / 37.76 | 68.31 / 25.11 | 238.59 / 66.70 | 87.39 / 28.13 | 174.63 / 46.99 |
| pm_dm_deg | 98.33 / 97.67 | 89.00 / **89.37** | **81.30** / 101.52 | 94.92 / 93.88 | 98.61 / 100.51 |
| pm_cm_deg | 74.18 / 84.92 | **69.26** / **81.73** | 79.85 / 88.48 | 70.64 / 82.79 | 77.03 / 86.47 |
| dc_gain_db | 53.75 / 50.53 | 51.39 / 48.34 | 55.42 / 51.93 | 51.73 / 48.43 | 55.08 / 51.83 |
| vocm_mv | 1663.8 / 1670.2 | 1518.6 / 1518.2 | 1810.2 / 1822.3 | 1518.2 / 1517.5 | 1810.6 / 1823.3 |

The rows ota1_pm_dm, ota1_pm_cm, ota2_pm_dm and ota2_pm_cm hold at every corner. Each loop is least at
ss_hot except OTA1's DM loop, which is least at ff_cold (in bold). OTA2's output common mode sits 17.5 to
23.3 mV above VDD/2 with an ideal VCM, OTA1's 10.2 to 18.6 mV. The block's outputs follow OTA2 (lp1m: fully
differential Tow-Thomas lowpass, section Operating point). The sizing does not predict this offset.

**Second method** (the issue's 15%): the prediction against each bench on the cell's schematic at tt, by
`make check-ota` (`scripts/compare_ota.py`), 2026-12-25 20:26 UTC. The current is read from the same runs
and is not part of the check.

| figure | OTA1 predicted | ota_char1 | difference | OTA2 predicted | ota_char2 | difference |
|---|---|---|---|---|---|---|
| open-loop unity gain (MHz) | 119.12 | 136.50 | −12.73% | 38.08 | 38.69 | −1.58% |
| pm_dm (deg) | 98.82 | 102.59 | −3.67% | 97.59 | 98.81 | −1.23% |
| pm_cm (deg) | 73.86 | 75.88 | −2.66% | 83.98 | 84.75 | −0.90% |
| idd, one OTA (mA) | 0.1959 | 0.1949 | +0.5% | 0.1997 | 0.1987 | +0.5% |

The layout of each cell (`make gds`, then `signoff run signoff/lp1m.toml`, 2026-12-25 20:41 UTC) passes
DRC ("no violation"), LVS ("25 devices and 10 ports match") and extraction. lp1m_ota1 is 76.98 um x
130.04 um (10010 um2) with 499.8 fF of wiring, lp1m_ota2 83.62 um x 127.69 um (10677 um2) with 537.9 fF.

Before the per-position sizing, one sizing served both places (`make designs/lp1m.json`, 2026-12-25 11:38
UTC). It placed GB at tt (59.96 MHz with Cc = 1 pF) and the second-stage current for 62.5 deg at the
worst corner, drew a predicted 0.325 mA an OTA at tt and had a 40 uA CMFB tail with the error pair at
gm/ID 6 (13.36 um). Its layout was 92.08 um x 141.08 um (12991 um2). Three changes came from joining that
sizing to the real tables, the layout and the block, and the last two still hold.
- Checking the sizing rules at sf and fs (not only tt, ss, ff) raised that sizing's CMFB tail from 30 to
  40 uA, because with 30 uA the extracted netlist's pm_cm at sf_hot was 54.6 deg. With each place's own
  loads, 30 uA now reaches the 69 deg of the prediction in both cells, in OTA1 with its error pair narrowed
  to gm/ID 7.
- Matched pairs take a multiple of four fingers, so that each side has an even number of finger pairs
  and the two share a centroid in their row. With ng = 10 on the input pair, the layout's centroid test
  failed (0.1 unit apart).
- In the closed lp1m, OTA2's CMFB loop read 54.58 deg at sf_hot with the error pair at gm/ID 8 (25.8 um),
  6.8 to 6.9 deg below the one prediction for both places (lp1m: fully differential Tow-Thomas lowpass,
  section Loop gains). The predicted CM margin must reach 69 deg, and narrower pairs (gm/ID 7.5 down to 6)
  are tried after the wider ones.

Not run on the cells alone: noise, THD, start-up and mismatch. lp1m's op and startup benches run the OTAs in
the block, with mismatch at tt (`doc/lp1m.md`).

## 8. Each OTA in its own place

lp1m draws its two OTAs as two cells from the ota_fd template, each sized for its own place: lp1m_ota1
(XOTA1, the lossy integrator) and lp1m_ota2 (XOTA2, the lossless integrator). Each has its own bench, which
places the cell in the filter as lp1m does, with the compensated elements and the load of the design.

| bench | cell | into each input | feedback, crossed | on each output |
|---|---|---|---|---|
| ota_char1 (`benches/ota_char1.sp`) | lp1m_ota1 | Rin and R12 from VDD/2 | Rq and C1 | R21 to VDD/2 (OTA2's virtual ground), the wiring to VSS |
| ota_char2 (`benches/ota_char2.sp`) | lp1m_ota2 | R21 from VDD/2 | C2 | the block's load, R12 to VDD/2 (OTA1's virtual ground), the wiring to VSS |

The block's load is c_load_f from each output to VSS and r_diff_ohm across. The benches read every value
from the bench include that `boxbiq build` writes beside lp1m's netlist (`build/netlist/lp1m_bench.spice`),
so they follow the design without being edited.

| parameter | what it is | taken from the design |
|---|---|---|
| ota_rin, ota_r12, ota_rq, ota_c1, ota_r21, ota_c2 | the filter's elements | scaled.compensated |
| ota_cload, ota_rload | the block's load | loads.c_load_f, loads.r_diff_ohm |
| ota1_cwire, ota2_cwire | wiring from each output of the OTA to VSS | filter_loads.c_wire_f of ota.ota1, ota.ota2 |

Both benches keep the probes and figures of ota_char (section 4). xpo breaks the outputs from the filter
(DM loop), xps breaks them from the sense pins (CMFB loop), and a second instance of the same cell, Xol, gives
the open-loop gain with the same output loads. The two decks include one control block
(`benches/ota_char_control.inc`), so every figure has the same name in both.

Note that nothing closes OTA2's differential loop at DC in ota_char2, because OTA1 does that in lp1m. Its
operating point rests on the bench's symmetry, and lg_dm_dc_db reads far below 0 dB. The DM loop gain rises
through unity at low frequency and falls through it again near the open loop's unity-gain frequency, where
pm_dm_deg is read.

The rows ota1_pm_dm, ota1_pm_cm, ota2_pm_dm and ota2_pm_cm of `signoff/lp1m.toml` hold each loop of each cell
to at least 55 deg at every corner on its extracted netlist. They replace ota_fd_pm_cm, ota_fd_pm_dm_wired
and ota_fd_pm_cm_wired, because each cell now carries its own wiring allowance and the loop bench holds both
cells in the closed extracted block. `make check-ota` compares each position's predicted ugf_ol_hz, pm_deg
and pm_cm_deg at tt (ota.ota1 and ota.ota2 of the design) with its own bench on the schematic at tt, within
15%, and names the worse position of each figure.
