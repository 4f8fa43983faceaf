* lp1m with a comma in the port list
.subckt lp1m VDD VSS INP, INN OUTP OUTN IBIAS
.ends lp1m
