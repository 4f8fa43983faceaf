* lp1m with INP twice
.subckt lp1m VDD VSS INP INP OUTP OUTN IBIAS
.ends lp1m
