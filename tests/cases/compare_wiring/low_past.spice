* test input of scripts/compare_wiring.py, written by tests/cases/compare_wiring/make_cases.py
.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS
Cw0 a1n o1p 100f
Cw1 o1p a1n 30.8045f
Cw2 a1p o1n 1.455e-13
Cw3 a2n OUTP 146.7f
Cw4 OUTN a2p 1.467e-13
Cw5 a1n VSS 140f
.ends lp1m
