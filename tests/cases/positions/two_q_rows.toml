# Written by tests/cases/positions/make_cases.py from signoff/lp1m.limits.toml: the q row twice.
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

[[spec]]
name = "noise"
figure = "noise.vn_uvrms"
max = 150
unit = "uV"
about = "integrated differential output noise, 10 kHz to 2 MHz, from .noise"

[[spec]]
name = "supply_current"
figure = "op.idd_ma"
max = 1.5
unit = "mA"
about = "all current drawn from VDD, bias reference included"

[[spec]]
name = "phase_margin_dm1"
figure = "loop.pm_dm1_deg"
min = 55
unit = "deg"
about = "differential-mode loop of the first integrator's OTA, loop-gain probe in the closed filter"

[[spec]]
name = "phase_margin_dm2"
figure = "loop.pm_dm2_deg"
min = 55
unit = "deg"
about = "differential-mode loop of the second integrator's OTA, loop-gain probe in the closed filter"

[[spec]]
name = "phase_margin_cm1"
figure = "loop.pm_cm1_deg"
min = 55
unit = "deg"
about = "common-mode feedback loop of the first integrator's OTA, loop-gain probe"

[[spec]]
name = "phase_margin_cm2"
figure = "loop.pm_cm2_deg"
min = 55
unit = "deg"
about = "common-mode feedback loop of the second integrator's OTA, loop-gain probe"

[[spec]]
name = "startup"
figure = "startup.vocm_err_mv"
max = 50
unit = "mV"
about = "|output common mode − VDD/2| 40 µs after a 10 µs supply ramp: the common-mode loop and bias start"

[[spec]]
name = "f0_error_mismatch"
figure = "ac.f0_err_pct"
min = -3
max = 3
unit = "%"
samples = 20
about = "f0 row under mismatch, fixed seeds"

[[spec]]
name = "q_mismatch"
figure = "ac.q"
min = 0.67165
max = 0.74235
samples = 20
about = "Q row under mismatch, fixed seeds"

# ---- stretch rows: measured and printed, gate nothing ----

[[spec]]
name = "passband_gain"
figure = "ac.gain_db"
min = -0.2
max = 0.2
unit = "dB"
stretch = true
about = "|H(0)| of the differential path"

[[spec]]
name = "output_offset"
figure = "op.vos_abs_mv"
max = 5
unit = "mV"
samples = 40
stretch = true
about = "|differential output offset| with inputs shorted at VDD/2, fixed-seed Monte Carlo, every sample"

[[spec]]
name = "area"
figure = "lp1m.area_um2"
max = 150000
unit = "um2"
stretch = true
about = "the whole block, 0.15 mm²"

[[spec]]
name = "q_again"
figure = "ac.q"
min = 0.6
max = 0.8
