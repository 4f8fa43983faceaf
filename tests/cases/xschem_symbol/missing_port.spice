* lp1m without IBIAS
.subckt lp1m VDD VSS INP INN OUTP OUTN
.ends lp1m
