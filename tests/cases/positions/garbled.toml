# Written by tests/cases/positions/make_cases.py from signoff/lp1m.limits.toml: cut short inside a table header.
# lp1m: fully differential Tow-Thomas lowpass, f0 1 MHz, Q 0.707, on IHP SG13G2 (3.3 V devices).
# The specification's corners and limits. Locked: the project includes this file and never edits its co
[[spec]
name = 