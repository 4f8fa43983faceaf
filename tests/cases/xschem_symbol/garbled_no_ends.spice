* lp1m cut off before its .ends
.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS
XOTA1 VDD VSS a1p a1n o1p o1n o1p o1n vcm ib1 ota_fd
