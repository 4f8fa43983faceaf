* lp1m stand-in: a railed pair, OUTP on VDD and OUTN on VSS
.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS
Rib IBIAS VSS 10k
Rin INP INN 10k
Bp OUTP VSS V = V(VDD, VSS)
Bn OUTN VSS V = 0
.ends lp1m
