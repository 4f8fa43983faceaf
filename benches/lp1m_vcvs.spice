* lp1m_vcvs: lp1m's filter network around noiseless controlled-source OTAs
* A bench-only stand-in for make check-noise, never a block: ideal R and C, whose values
* scripts/noise_hand.py sets as .params from the design's compensated elements. The nets and the
* element ends are lp1m's, so that benches/post/noise_figures.py groups the resistors alike.
.param ota_gain = 1e6

.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS
* output common mode at VDD/2, and a sink for the bench's bias current
Evcm vcm VSS VDD VSS 0.5
Vib IBIAS VSS 0

* OTA1 and OTA2: OUTP follows INP, each output half the gain about VCM
E1p o1p vcm a1p a1n {ota_gain/2}
E1n o1n vcm a1n a1p {ota_gain/2}
E2p OUTP vcm a2p a2n {ota_gain/2}
E2n OUTN vcm a2n a2p {ota_gain/2}

* lossy integrator
RINP INP a1n {rin_ohm}
RINN INN a1p {rin_ohm}
RQP o1p a1n {rq_ohm}
RQN o1n a1p {rq_ohm}
C1P a1n o1p {c1_f}
C1N a1p o1n {c1_f}

* feedback, crossed
R12P OUTN a1n {r12_ohm}
R12N OUTP a1p {r12_ohm}

* lossless integrator
R21P o1p a2n {r21_ohm}
R21N o1n a2p {r21_ohm}
C2P a2n OUTP {c2_f}
C2N a2p OUTN {c2_f}
.ends lp1m
