* lp1m stand-in for tests/test_loop_bench.py: each OTA is the two-pole amplifier of
* tests/cases/loop_probe_two_pole.sp (DM kA 1000, poles 1 kHz and 1 MHz; CM kA 200, poles 10 kHz and 5 MHz,
* Ro 1k, RL 3k), named as in signoff's flat extraction of lp1m. OTA2 also carries the bench's loads. OTA1's
* load is a negative admittance at low frequency in place of RL, so that its loops start at -180 deg as lp1m's.
.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS
Rinp INP VSS 1meg
Rinn INN VSS 1meg
Rib IBIAS VSS 1k
* the input into OTA2's DM path through a current source, which leaves every loop as it is
G1in 0 xota2_yd INP INN 1m
* OTA1 stand-in: DM from a1p - a1n, CM from the sense midpoint xota1_cms
E11d xota1_xd 0 a1p a1n -1000
R11d xota1_xd xota1_yd 1k
C11d xota1_yd 0 159.155n
E12d xota1_x2d 0 xota1_yd 0 1
R12d xota1_x2d xota1_zd 1k
C12d xota1_zd 0 159.155p
E11c xota1_xc 0 xota1_cms 0 -200
R11c xota1_xc xota1_yc 1k
C11c xota1_yc 0 15.9155n
E12c xota1_x2c 0 xota1_yc 0 1
R12c xota1_x2c xota1_zc 1k
C12c xota1_zc 0 31.831p
E1op1 xota1_op1 xota1_m2 xota1_zc 0 1
E1op2 xota1_m2 0 xota1_zd 0 0.5
E1on1 xota1_on1 xota1_m3 xota1_zc 0 1
E1on2 xota1_m3 0 xota1_zd 0 -0.5
R1op xota1_op1 o1p 1k
R1on xota1_on1 o1n 1k
R1s1 o1p xota1_cms 1g
R1s2 o1n xota1_cms 1g
* filter stand-in: between the outputs -1 kOhm in parallel with 600 ohm and 50n in series, each side's half of
* it a negative admittance below about 8 kHz in DM as OTA2 and R12 give lp1m's first integrator, so the DM loop
* starts at -180 deg with a pole in the right half plane; in CM it carries no current, so the CM loop starts at
* 0 deg; the outputs fed back to OTA1's inputs
G1ld o1p o1n o1p o1n -1m
R1ld o1p x1ld 600
C1ld x1ld o1n 50n
E1fp a1p 0 o1p 0 1
E1fn a1n 0 o1n 0 1
* OTA2 stand-in: DM from a2p - a2n, CM from the sense midpoint xota2_cms
E21d xota2_xd 0 a2p a2n -1000
R21d xota2_xd xota2_yd 1k
C21d xota2_yd 0 159.155n
E22d xota2_x2d 0 xota2_yd 0 1
R22d xota2_x2d xota2_zd 1k
C22d xota2_zd 0 159.155p
E21c xota2_xc 0 xota2_cms 0 -200
R21c xota2_xc xota2_yc 1k
C21c xota2_yc 0 15.9155n
E22c xota2_x2c 0 xota2_yc 0 1
R22c xota2_x2c xota2_zc 1k
C22c xota2_zc 0 31.831p
E2op1 xota2_op1 xota2_m2 xota2_zc 0 1
E2op2 xota2_m2 0 xota2_zd 0 0.5
E2on1 xota2_on1 xota2_m3 xota2_zc 0 1
E2on2 xota2_m3 0 xota2_zd 0 -0.5
R2op xota2_op1 OUTP 1k
R2on xota2_on1 OUTN 1k
R2s1 OUTP xota2_cms 1g
R2s2 OUTN xota2_cms 1g
* filter stand-in: 3k from each output to VSS, the outputs fed back to OTA2's inputs
R2lp OUTP VSS 3k
R2ln OUTN VSS 3k
E2fp a2p 0 OUTP 0 1
E2fn a2n 0 OUTN 0 1
* wiring: OTA1's output to its own zero node, to its sense midpoint and to VSS
Cw1 o1p xota1_zd 1f
Cw2 o1n xota1_cms 1f
Cw3 o1p VSS 1f
.ends lp1m
