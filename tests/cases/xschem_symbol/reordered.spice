* lp1m with the ports in another order
.subckt lp1m IBIAS OUTN OUTP INN INP VSS VDD
.ends lp1m
