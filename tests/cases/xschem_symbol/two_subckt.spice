* lp1m defined twice
.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS
.ends lp1m
.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS
.ends lp1m
