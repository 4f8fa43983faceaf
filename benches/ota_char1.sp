ota_char1: lp1m_ota1 in OTA1's place (lossy integrator), operating point, open-loop gain, DM and CM loop gain
* Xdut sits in lp1m's first integrator with the compensated elements of build/netlist/lp1m_bench.spice:
* Rin and R12 from VDD/2 into each input, Rq and C1 from each output back to the other side's input,
* R21 from each output to VDD/2 in place of OTA2's virtual ground, and ota1_cwire from each output pin
* to VSS for lp1m's wiring. Inputs and VCM at VDD/2, 10 uA into IBIAS.
* xpo breaks the outputs from the filter (differential loop), xps from the sense pins (CMFB loop).
* Xol is a second lp1m_ota1 on its own supply with the same output loads, for the open-loop gain only:
* differential DC feedback through 1 GH, AC-coupled input through 1 F, sense pins on its outputs. The DC
* feedback returns only the differential output and holds the input CM at VCM, because with the outputs
* tied straight back the operating point can latch with all four pins at VDD and the PMOS pair off.
* review_cm_outputs = 1 also runs xpo in common mode, which is not the CMFB loop (0 in sign-off).
.include benches/loop_probe.inc

.param review_cm_outputs = 0

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vin vin 0 {vdd/2}
Vvg vg 0 {vdd/2}
Iib vdd ib 10u

Xdut vdd 0 inp inn op on snsp snsn vcm ib lp1m_ota1
Rinp vin inn {ota_rin}
Rinn vin inp {ota_rin}
R12p vin inn {ota_r12}
R12n vin inp {ota_r12}
* OUTP follows INP, so each output feeds back to the other side's input
Rqp opl inn {ota_rq}
C1p opl inn {ota_c1}
Rqn onl inp {ota_rq}
C1n onl inp {ota_c1}
Xpo op on opl onl loop_probe
R21p opl vg {ota_r21}
R21n onl vg {ota_r21}
Xps op on snsp snsn loop_probe
Cwp op 0 {ota1_cwire}
Cwn on 0 {ota1_cwire}
Vsel sel 0 {review_cm_outputs}

* open-loop instance
Vdd2 vdd2 0 {vdd}
Iib2 vdd2 ib2 10u
Xol vdd2 0 olip olin olop olon olop olon vcm ib2 lp1m_ota1
Efp fbp vcm olon olop 0.5
Efn fbn vcm olop olon 0.5
Lfp fbp olip 1e9
Lfn fbn olin 1e9
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
Cip srcp olip 1
Cin srcn olin 1
R21olp olop vg {ota_r21}
R21oln olon vg {ota_r21}
Cwolp olop 0 {ota1_cwire}
Cwoln olon 0 {ota1_cwire}

.include benches/ota_char_control.inc
.end
