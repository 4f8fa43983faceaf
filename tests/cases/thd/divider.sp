* lp1m stand-in: each output a resistor divider between its input and VDD/2
.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS
Rib IBIAS VSS 10k
Rvh VDD vcm 10k
Rvl vcm VSS 10k
Rp1 INP OUTP 1k
Rp2 OUTP vcm 1k
Rn1 INN OUTN 1k
Rn2 OUTN vcm 1k
.ends lp1m
