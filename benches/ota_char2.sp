ota_char2: lp1m_ota2 in OTA2's place (lossless integrator), operating point, open-loop gain, DM and CM loop gain
* Xdut sits in lp1m's second integrator with the compensated elements of build/netlist/lp1m_bench.spice:
* R21 from VDD/2 into each input, C2 from each output back to the other side's input, the block's load
* on the outputs (ota_cload to VSS on each, ota_rload across), R12 from each output to VDD/2 in place of
* OTA1's virtual ground, and ota2_cwire from each output pin to VSS for lp1m's wiring. Inputs and VCM at
* VDD/2, 10 uA into IBIAS. Nothing closes the differential loop at DC here (OTA1 does it in lp1m), so the
* operating point relies on the bench's symmetry and the figures are read near the crossings.
* xpo breaks the outputs from the filter and load (differential loop), xps from the sense pins (CMFB loop).
* Xol is a second lp1m_ota2 on its own supply with the same output loads, as in ota_char1.
* review_cm_outputs = 1 also runs xpo in common mode, which is not the CMFB loop (0 in sign-off).
.include benches/loop_probe.inc

.param review_cm_outputs = 0

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vin vin 0 {vdd/2}
Vvg vg 0 {vdd/2}
Iib vdd ib 10u

Xdut vdd 0 inp inn op on snsp snsn vcm ib lp1m_ota2
R21p vin inn {ota_r21}
R21n vin inp {ota_r21}
* OUTP follows INP, so each output feeds back to the other side's input
C2p opl inn {ota_c2}
C2n onl inp {ota_c2}
Xpo op on opl onl loop_probe
Clp opl 0 {ota_cload}
Cln onl 0 {ota_cload}
Rld opl onl {ota_rload}
R12p opl vg {ota_r12}
R12n onl vg {ota_r12}
Xps op on snsp snsn loop_probe
Cwp op 0 {ota2_cwire}
Cwn on 0 {ota2_cwire}
Vsel sel 0 {review_cm_outputs}

* open-loop instance
Vdd2 vdd2 0 {vdd}
Iib2 vdd2 ib2 10u
Xol vdd2 0 olip olin olop olon olop olon vcm ib2 lp1m_ota2
Efp fbp vcm olon olop 0.5
Efn fbn vcm olop olon 0.5
Lfp fbp olip 1e9
Lfn fbn olin 1e9
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
Cip srcp olip 1
Cin srcn olin 1
Clolp olop 0 {ota_cload}
Clonn olon 0 {ota_cload}
Rlol olop olon {ota_rload}
R12olp olop vg {ota_r12}
R12oln olon vg {ota_r12}
Cwolp olop 0 {ota2_cwire}
Cwoln olon 0 {ota2_cwire}

.include benches/ota_char_control.inc
.end
