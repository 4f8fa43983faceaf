* A small lp1m in the form of signoff's flat extraction: one or two devices of every group
.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS
X0 xota1_tail a1p xota1_xp VDD sg13_hv_pmos ad=1.2958p pd=7.2u as=1.2958p ps=7.2u w=6.82u l=0.5u pre_layout=0
X1 OUTP xota2_xp VSS VSS sg13_hv_nmos ad=0.9899p pd=5.59u as=0.9899p ps=5.59u w=5.85u l=0.5u pre_layout=0
X2 xota1_zp xota1_xp VSS rppd l=4.8u w=2u b=0
X3 INP net_101_1 VSS rppd l=13.67u w=2u b=0
X4 net_101_1 a1n VSS rppd l=13.67u w=2u b=0
X5 o1p net_102_1 VSS rppd l=13.2u w=2u b=0
X6 net_102_1 a1n VSS rppd l=13.2u w=2u b=0
X7 OUTN net_103_1 VSS rppd l=13.67u w=2u b=0
X8 net_103_1 a1n VSS rppd l=13.67u w=2u b=0
X9 o1p net_104_1 VSS rppd l=13.67u w=2u b=0
X10 net_104_1 a2n VSS rppd l=13.67u w=2u b=0
X11 VDD net_105_1 VSS rppd l=0.10677m w=1u b=0
X12 net_105_1 vcm VSS rppd l=0.10677m w=1u b=0
X13 ib1 pbias VDD VDD sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X14 ib1 ib1 VSS VSS sg13_hv_nmos ad=0.7885p pd=4.53u as=0.7885p ps=4.53u w=4.15u l=2u pre_layout=0
X15 VSS VSS VSS VSS sg13_hv_nmos ad=0.7885p pd=4.53u as=0 ps=0 w=4.15u l=2u pre_layout=0
X16 a1n o1p cap_cmim l=28.81u w=28.81u
X17 VSS VSS VSS rppd l=13.67u w=2u b=0
Cw0 a1n VSS 1.4e-13
Cw1 net_109_1 o1p 2e-16
Rfloat0 net_109_1 0 1e15
.ends lp1m
