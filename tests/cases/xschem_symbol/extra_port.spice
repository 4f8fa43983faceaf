* lp1m with a port the table lacks (VCM)
.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS VCM
.ends lp1m
