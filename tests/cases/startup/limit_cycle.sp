* lp1m stand-in: common mode at VDD/2 with a 100 mV, 200 kHz limit cycle, gain 1, the cycle at zero at 40 us
.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS
Rib IBIAS VSS 10k
Rin INP INN 10k
Bp OUTP VSS V = 0.5 * V(VDD, VSS) + 0.1 * sin(6.283185307179586 * 200e3 * time) + 0.5 * V(INP, INN)
Bn OUTN VSS V = 0.5 * V(VDD, VSS) + 0.1 * sin(6.283185307179586 * 200e3 * time) - 0.5 * V(INP, INN)
.ends lp1m
