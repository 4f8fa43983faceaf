* ota_fd alone, no lp1m
.subckt ota_fd VDD VSS INP INN OUTP OUTN SNSP SNSN VCM IBIAS
.ends ota_fd
