* test input of scripts/compare_wiring.py, written by tests/cases/compare_wiring/make_cases.py
Cw0 a1n o1p lots
