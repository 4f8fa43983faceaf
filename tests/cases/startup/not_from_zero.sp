* lp1m stand-in: healthy outputs, but an inner source holds a node at 1 V from t = 0
.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS
Rib IBIAS VSS 10k
Rin INP INN 10k
Vkeep keep VSS 1
Rkeep keep VSS 100k
Bp OUTP VSS V = 0.5 * V(VDD, VSS) + 0.5 * V(INP, INN)
Bn OUTN VSS V = 0.5 * V(VDD, VSS) - 0.5 * V(INP, INN)
.ends lp1m
