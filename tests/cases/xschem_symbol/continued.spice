* lp1m with its port list continued on a + line
.subckt lp1m VDD VSS INP INN
+ OUTP OUTN IBIAS
.ends lp1m
