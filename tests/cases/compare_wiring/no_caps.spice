* test input of scripts/compare_wiring.py, written by tests/cases/compare_wiring/make_cases.py
.subckt lp1m VDD VSS
.ends lp1m
