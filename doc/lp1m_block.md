# lp1m: schematic and element sizes

lp1m is a fully differential Tow-Thomas lowpass (f0 1 MHz, Q 0.707) built from two ota_fd cells. OTA1 is
the lossy integrator (Rin, Rq, C1) and OTA2 the lossless one (R21, C2). The Tow-Thomas inverter is left
out: R12 feeds each output back to the opposite side's input of OTA1. Every resistor is a series string of
equal rppd segments and every capacitor a bank of equal square cap_cmim units, so that the ratios hold
across the die. A divider of rppd segments sets VCM at VDD/2 for both OTAs, and a mirror turns the 10 uA
into IBIAS into one copy for each OTA.

| port | what |
|---|---|
| VDD, VSS | 3.3 V supply |
| INP, INN | differential input, at VDD/2 in common mode |
| OUTP, OUTN | differential output; OUTP follows INP at DC |
| IBIAS | 10 uA in from VDD |

The schematic is the template `boxbiq/netlist/templates/lp1m.spice.j2`, rendered from the design JSON's
`block` section into `build/netlist/lp1m.spice` by `boxbiq build` (or `make netlists`). The netlist
instantiates ota_fd and does not carry its subcircuit. signoff takes ota_fd from that cell's own
schematic (`build/netlist/ota_fd.spice`), as a throwaway bench run with `signoff sim ... --schematic`
showed on 2026-12-25.

## Element sizes

`boxbiq ota` sizes these after the compensation, at tt and 27 C (`make build/lp1m.json`, 2026-12-25).
Each segment is the compensated value over its count. The replica is one segment at the ideal unit value,
which the ac bench will use to predict f0 at each corner.

| element | device | count | w (um) | l (um) | each | wanted |
|---|---|---|---|---|---|---|
| rin, r12, r21 | rppd | 8 | 2 | 13.86 | 1826.05 ohm | 1826.24 ohm |
| rq | rppd | 6 | 2 | 13.40 | 1766.61 ohm | 1766.02 ohm |
| replica | rppd | 1 | 2 | 14.24 | 1875.16 ohm | 1875.66 ohm |
| vcm (RVH, RVL) | rppd | 6 each | 1 | 106.77 | 27.501 kOhm | 27.5 kOhm |
| c1, c2 | cap_cmim | 8, 9 | 28.81 | 28.81 | 1.24963 pF | 1.25 pF |
| mn (MBN1, MBN2) | sg13_hv_nmos | ng 2 | 8 | 2 | - | - |
| mp (MBP0 to MBP2) | sg13_hv_pmos | ng 4 | 16 | 2 | - | - |

The 10 nm grid leaves the strings within 0.04% of the wanted values (rq +0.033%, the others −0.010%),
and the cap unit −0.029%. r0c0 (replica times cap unit) is 2.34326 ns. The divider is 165.0 kOhm a side
and draws 10.0 uA at 3.3 V, with no segment longer than 120 um.

## How the lengths are found

The lengths come from the kit's own models, run in ngspice (`boxbiq/passives.py`), and not from a hand
formula. One run measures rppd at l = 10 and 100 um for each width (10 mV across, bulk at 0) and cap_cmim
squares of 20 and 40 um (AC at 1 MHz). rppd is linear in l at a fixed w, so the two lengths give its
resistance per length and its head. cap_cmim is an area term plus a perimeter term, so the two squares
give both. Each length or side is solved from the fit and snapped to the grid. A second run simulates the
snapped devices, and the design records that run's values. A snapped device that misses the fit by more
than 1e-5, or its wanted value by more than half a grid step, is an error.

| figure (tt, 27 C) | w 2 um | w 1 um |
|---|---|---|
| rppd, ohm per um of l | 129.225 | 256.917 |
| rppd sheet, ohm/sq of the drawn w | 258.45 | 256.92 |
| rppd head, both ends (ohm) | 35.0 | 70.0 |

cap_cmim gives 1.5 fF/um2 of area and 0.04 fF/um of perimeter. As a second method,
`tests/test_passives.py` compares the simulated values with the kit's typical sheet resistance of rppd
(260 ohm/sq over the width plus 6 nm), its head of 35 ohm um a contact, and its cap_cmim area and
perimeter terms, all read from the kit's model files. They agree within 1%: 1826.05 ohm simulated against
1831.41 ohm for 2 um x 13.86 um, and 1.24963 pF for the 28.81 um unit both ways. The sheet figure of the
fit is 0.6% under 260 ohm/sq because the model widens w by 12 nm in all.

Commands: `make build/lp1m.json` prints the fit and the table; `.venv/bin/python -m pytest -s
tests/test_passives.py` prints the second method (2026-12-25).

## Operating point

One `.op` at tt, 27 C and 3.3 V, with the inputs at VDD/2, 10 uA into IBIAS from VDD, 1 pF from each
output to VSS and 20 kOhm across the outputs (`.venv/bin/python -m pytest -s tests/test_netlist.py -k
operating_point`, 2026-12-25):

| figure | value |
|---|---|
| VDD current, IBIAS included (mA) | 0.737 |
| OUTP, OUTN (V) | 1.6637 |
| OTA1 outputs o1p, o1n (V) | 1.6637 |
| vcm, divider (V) | 1.6500 |
| bias copy into each OTA (uA) | 10.62 |

The outputs sit 13.7 mV above VDD/2. That is ota_fd's own output common mode at tt (1663.4 mV in its
characterisation). Each OTA receives 10.62 uA, not 10 uA, because MBN2 and MBP1 work at a larger VDS than
their diodes. The OTA currents scale with it, which accounts for most of the 0.737 mA against the 0.70 mA
of two OTAs, the mirror and the divider at exactly 10 uA.
