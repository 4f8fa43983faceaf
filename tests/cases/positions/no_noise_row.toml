# Written by tests/cases/positions/make_cases.py from signoff/lp1m.limits.toml: the noise row removed.
# lp1m: fully differential Tow-Thomas lowpass, f0 1 MHz, Q 0.707, on IHP SG13G2 (3.3 V devices).
# The specification's corners and limits. Locked: the project includes this file and never edits its copy.
# Benches print each figure as "name = number" in the unit named here.

kind = "analog"
kit = "ihp-sg13g2"

# Typical, and each cornerMOShv, cornerRES and cornerCAP extreme at least once,
# paired so that each extreme meets the supply and temperature that hurt it most.
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"          # slowest OTA, highest f0 (low R, low C), most kT/C noise
process = "ss"
vdd = 3.0
temp = 125
res = "bcs"
cap = "bcs"

[[corner]]
name = "ff_cold"         # fastest OTA, lowest f0 (high R, high C): phase margin and peaking
process = "ff"
vdd = 3.6
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "sf_hot"          # slow NMOS, fast PMOS: common-mode loop and headroom
process = "sf"
vdd = 3.0
temp = 125
res = "wcs"
cap = "bcs"

[[corner]]
name = "fs_cold"         # fast NMOS, slow PMOS
process = "fs"
vdd = 3.6
temp = -40
res = "bcs"
cap = "wcs"

# ---- binding rows: every corner, extracted netlists ----

[[spec]]
name = "f0_error"
figure = "ac.f0_err_pct"
min = -3
max = 3
unit = "%"
about = "f0 of the dominant pole pair, fitted to the differential AC response, against 1 MHz × R0·C0/(R·C): R and C this corner's unit rppd and cap_cmim, R0·C0 their product at tt, 27 °C"

[[spec]]
name = "q"
figure = "ac.q"
min = 0.67165
max = 0.74235
about = "Q of the dominant pole pair, fitted to the differential AC response; 0.707 ±5%"

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -60
unit = "dBc"
about = "THD of the differential output, 1 Vppd differential input at 100 kHz, harmonics 2 to 9"

