* lp1m stand-in: a linear first-order lowpass of 5 us (10k into 1 nF, with the bench's 20k between the
* outputs), so that the start-up transient has not died out over the measured periods
.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS
Rib IBIAS VSS 10k
Rvh VDD vcm 1k
Rvl vcm VSS 1k
Rp INP OUTP 10k
Cp OUTP vcm 1n
Rn INN OUTN 10k
Cn OUTN vcm 1n
.ends lp1m
