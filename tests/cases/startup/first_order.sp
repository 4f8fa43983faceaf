* lp1m stand-in: common mode at VDD/2 and a differential gain of 1 through a 100 ns pole
.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS
Rib IBIAS VSS 10k
Rin INP INN 10k
Bd d VSS V = V(INP, INN)
Rd d dl 1k
Cd dl VSS 100p
Bp OUTP VSS V = 0.5 * V(VDD, VSS) + 0.5 * V(dl, VSS)
Bn OUTN VSS V = 0.5 * V(VDD, VSS) - 0.5 * V(dl, VSS)
.ends lp1m
