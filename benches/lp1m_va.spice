* lp1m as its Verilog-A model, views/lp1m.va, which `make va` compiles into build/views/lp1m.osdi.
* ngspice must have loaded the .osdi before it reads this file (osdi in .spiceinit, or pre_osdi).
.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS
Nlp1m VDD VSS INP INN OUTP OUTN IBIAS lp1m_va
.model lp1m_va lp1m
.ends lp1m
