# lp1m at the crossings of the specification's ranges

The five corners of the specification pair each process extreme with the supply, temperature and passives
that hurt it most. The ranges allow other crossings too: a slow process at −40 C, a fast process at 125 C and
the low supply, and the passives at one extreme against the transistors at the other. This note runs lp1m's
shortest benches once at those crossings, outside CI, on the extracted block. A crossing uses a locked
corner's models and changes only the temperature and, where named, the supply with `--at`.

| crossing | command | process | res, cap | VDD (V) | temp (C) |
|---|---|---|---|---|---|
| slow_cold: slow and cold, and passives bcs against a slow, cold OTA | `signoff sim signoff/lp1m.toml op ac loop --samples 0 --corner ss_hot --at temp=-40` | ss | bcs | 3.0 | −40 |
| fast_hot_low: fast and hot at the low supply | `signoff sim signoff/lp1m.toml op ac loop --samples 0 --corner ff_cold --at temp=125 --at vdd=3.0` | ff | wcs | 3.0 | 125 |
| fast_hot: passives wcs against a fast, hot OTA | `signoff sim signoff/lp1m.toml op ac loop --samples 0 --corner ff_cold --at temp=125` | ff | wcs | 3.6 | 125 |
| sf_cold: the CMFB's corner, cold | `signoff sim signoff/lp1m.toml op ac loop --samples 0 --corner sf_hot --at temp=-40` | sf | wcs, bcs | 3.0 | −40 |
| fs_hot_low: fs, hot at the low supply | `signoff sim signoff/lp1m.toml op ac loop --samples 0 --corner fs_cold --at temp=125 --at vdd=3.0` | fs | bcs, wcs | 3.0 | 125 |

The issue asked for the first three. sf_cold and fs_hot_low turn the two mixed corners round in the same way.
The loop bench was added to op and ac because its margins move most with temperature.

## Results of the re-sized block

On the extracted lp1m of the per-position sizing (OTA1 at GB 101.7 MHz, OTA2 at 45.5 MHz, `designs/lp1m.json`
as committed in 2eb6766, built by `make` on 2026-12-26), each crossing with `signoff sim
signoff/lp1m.toml op ac loop --samples 0 -j 1 --out build/cross/NAME` and its own `--corner` and `--at`
options of the table above, the five at once, 2026-12-26 02:32 to 02:33 UTC (output in `build/cross/NAME.txt`):

| crossing | idd_ma | vocm − VDD/2 (mV) | f0_err_pct | f0 (kHz) | q | gain_db | pm_dm1 (deg) | pm_cm1 (deg) | pm_dm2 (deg) | pm_cm2 (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.4371 | +24.1 | −0.78 | 1232.2 | 0.7140 | −0.028 | 92.19 | 67.77 | 93.69 | 78.31 |
| fast_hot_low | 0.4398 | +17.1 | −0.93 | 805.2 | 0.7139 | −0.043 | 96.82 | 70.71 | 98.30 | 81.47 |
| fast_hot | 0.4567 | +17.4 | −0.82 | 806.1 | 0.7126 | −0.044 | 96.92 | 70.94 | 98.80 | 81.52 |
| sf_cold | 0.4388 | +23.2 | −0.13 | 1018.8 | 0.7087 | −0.026 | 79.78 | 70.13 | 94.19 | 79.14 |
| fs_hot_low | 0.4385 | +17.8 | −1.88 | 971.4 | 0.7218 | −0.046 | 92.90 | 69.55 | 94.03 | 81.30 |

gain_db is |H| at 10 kHz here, as the ac post-script now prints it. Every row of the specification that
these benches measure holds at every crossing: f0_error (±3%), q (0.67165 to 0.74235), supply_current
(1.5 mA), the four phase margins (55 deg), and the project's rows passband_gain (±0.2 dB) and output_cm
(50 mV). Two figures are worse than at any locked corner of the sign-off run just before (`signoff run
signoff/lp1m.toml`, 2026-12-26 02:26 to 02:32 UTC, on the same build), each with room in its row: the
output common mode at slow_cold (+24.09 mV, against +24.07 mV at fs_cold), 25.9 mV inside the output_cm
row, and gain_db at fs_hot_low (−0.046 dB, against −0.045 dB at ss_hot). The f0 aim of 0.5% is met at
sf_cold (−0.13%) only, and missed at the other four crossings, most at fs_hot_low (−1.88%), as it is at tt,
ss_hot and sf_hot. The OTAs' GB falls with temperature while the passives move f0 the other way, and the
two hot crossings at the low supply read the lowest f0_err_pct of the five. OTA1's DM loop reads 79.78 deg
at sf_cold, with its crossing at 162 MHz, close to its least corner, ff_cold (77.77 deg).

OTA1's CM loop starts at −180 deg at slow_cold and sf_cold, the two crossings at −40 C on the ss and sf
models (ph_cm1_dc_deg −179.27 and −179.64 deg, with 90.3 and 84.7 dB at DC), and at 0 deg at the other
three (−0.03 to −0.05 deg, 59.4 to 61.8 dB). The loop has two DC paths of opposite sign, its own CMFB and
its input common mode through Rq, C1 and OTA2's output common mode, and either can win. Its crossing
(19.8 and 21.2 MHz) and margin (67.77 and 70.13 deg) at the two cold crossings lie in line with the
locked corners. The loop bench therefore allows that loop either start and refuses a reversed one by its
margin, which then falls outside 0 to 180 deg (lp1m: fully differential Tow-Thomas lowpass, section Loop
gains).

Compared with the one-sizing block below, the supply current fell by 37.4% to 37.5% at every crossing and
the DM margins and OTA2's CM margin rose, the DM margins to 79.8 deg and more. OTA1's CM margin rose at four
crossings and fell by 1.6 deg at fs_hot_low (lp1m: fully differential Tow-Thomas lowpass, section Before
and after the per-position sizing).

## Results of the one-sizing block

All runs on 2026-12-25 between 12:02 and 12:14 UTC, on the extracted lp1m of the sizing in `designs/lp1m.json`
at that time (commit 8b7e905), each with `-j 2`, except the columns f0_err_pct, f0, q and gain_db. Those come
from the ac bench on the same sizing built at commit f06fd6a, whose port trunks run on to the block's edges,
with the present `benches/post/fit_pair.py` (`signoff sim signoff/lp1m.toml ac --samples 0 -j 1` with each
crossing's options, 2026-12-26 02:31 UTC):

| crossing | idd_ma | vocm − VDD/2 (mV) | f0_err_pct | f0 (kHz) | q | gain_db | pm_dm1 (deg) | pm_cm1 (deg) | pm_dm2 (deg) | pm_cm2 (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.6977 | +14.4 | −0.47 | 1236.0 | 0.7138 | −0.021 | 71.93 | 67.17 | 60.51 | 61.74 |
| fast_hot_low | 0.7035 | +21.2 | −0.39 | 809.6 | 0.7137 | −0.029 | 73.42 | 69.89 | 63.97 | 65.32 |
| fast_hot | 0.7304 | +22.0 | −0.28 | 810.4 | 0.7124 | −0.030 | 73.31 | 69.86 | 63.74 | 65.28 |
| sf_cold | 0.7016 | +14.2 | +0.21 | 1022.3 | 0.7071 | −0.019 | 72.23 | 66.08 | 60.77 | 60.45 |
| fs_hot_low | 0.7002 | +21.5 | −1.32 | 977.0 | 0.7230 | −0.031 | 74.11 | 71.16 | 64.49 | 67.02 |

Every row of the specification that these benches measure holds at every crossing: f0_error (±3%), q (0.67165 to
0.74235), supply_current (1.5 mA), the four phase margins (55 deg), and the project's rows passband_gain
(±0.2 dB) and output_cm (50 mV). Three figures are worse than at any locked corner, each with room in its
row: pm_cm2 and pm_cm1 at sf_cold (60.45 and 66.08 deg, against 61.36 and 66.92 deg at sf_hot), and the output
common mode at fast_hot (+22.0 mV, against +21.8 mV at ss_hot). The f0 aim of 0.5% is missed
at fs_hot_low (−1.32%), as at ss_hot, sf_hot and ff_cold, and met at the other four crossings. The OTA's GB
falls with temperature while the passives move f0 the other way.

## A finding at fast_hot, on the one-sizing block

At fast_hot the loop bench printed lg_cm1_dc_db 115.8 and ph_cm1_dc_deg −137.7, where every other run prints
58 to 73 dB and −180 deg. The same loop deck, copied and run from 0.01 Hz (2026-12-25 12:10 UTC, not
committed), shows why: OTA1's CM loop gain starts at −180 deg with 118 dB and has its right-half-plane pole
at about 5 Hz, so at the bench's first point (10 Hz) the phase has already turned to −138 deg. Its shape
above the pole is that of the other corners, with the crossing at 7.87 MHz and 69.86 deg of margin, and the
Nyquist reading of `doc/lp1m.md` (section Loop gains) holds. The bench then refused a loop whose phase at its
first point lay more than 45 deg from both 0 and −180 deg, and this run came within 2.7 deg of that limit.
Each probe now has its own start phases, and OTA1's CM loop may start at 0 or −180 deg (lp1m: fully
differential Tow-Thomas lowpass, section Loop gains), so a reading of −137.7 deg would again lie inside the
limit, while a reversed loop is refused by its margin. The start-up bench was run at this crossing to see the
block settle (below).

## Start-up, noise and distortion at the crossings, on the one-sizing block

After the one-sizing block's runs above, the startup bench was run at both fast and hot crossings (`signoff sim
signoff/lp1m.toml startup --samples 0 --corner ff_cold --at temp=125`, and the same with `--at vdd=3.0`,
2026-12-25 12:14 UTC), the noise bench at all five (`signoff sim signoff/lp1m.toml noise --samples 0` with
each crossing's options, 12:14 to 12:16 UTC) and the thd bench at all five (`signoff sim signoff/lp1m.toml
thd --samples 0` with each crossing's options, 12:47 to 12:55 UTC):

| crossing | vocm_err_mv | vod_err_mv | settle_err_pct | vn_uvrms | 10 kHz (nV/rtHz) | thd_dbc |
|---|---|---|---|---|---|---|
| slow_cold | - | - | - | 68.70 | 141.6 | −89.77 |
| fast_hot_low | 21.153 | 6.6e-7 | 0.334 | 85.46 | 182.2 | −87.00 |
| fast_hot | 21.999 | 7.8e-7 | 0.347 | 84.75 | 181.9 | −87.71 |
| sf_cold | - | - | - | 66.76 | 137.0 | −92.58 |
| fs_hot_low | - | - | - | 89.24 | 188.4 | −84.34 |

Every startup row holds, and the block settles into the op bench's DC state at both fast and hot
crossings, where the loop bench saw OTA1's CM loop pole move to 5 Hz. The startup bench at slow_cold is in
`doc/lp1m.md` (section Start-up). The noise row (150 uV) holds at every crossing, and none is worse than
ss_hot (96.06 uV). The thd row (−60 dBc) holds at every crossing. fs_hot_low reads 0.75 dB more than
ss_hot (−85.09 dBc), the worst locked corner. It also has the least DC loop gain of OTA2 of any run
(lg_dm2_dc_db 48.86 dB, against 49.01 dB at ss_hot); the cause was not studied further. None of these
benches was run at the crossings on the re-sized block, whose thd and noise at ss_hot (−69.08 dBc,
105.43 uV) lie far closer to their rows.

## Not run

Mismatch at any crossing, the other supply at slow_cold (3.6 V), temperatures between the extremes, and on
the re-sized block the startup, noise and thd benches at any crossing. The crossings are not in CI and are
not rows of `signoff/lp1m.toml`. No row missed in either block, so none had to be kept as a project row.
