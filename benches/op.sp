op: lp1m operating point with the inputs shorted at VDD/2, supply current, output offset and common mode
* The deck writes raw values to op_raw.txt in its run folder; benches/post/op_figures.py turns them into
* the figures. schematic_probes = 1 adds the current of every branch that closes at VDD and the
* divider's output vcm; it works on the schematic only, because an extracted netlist renumbers the
* devices and need not keep the inner net's name.
.param schematic_probes = 0

Vdd vdd 0 {vdd}
Vin in 0 {vdd/2}
Iib vdd ib 10u
Xdut vdd 0 in in outp outn ib lp1m
Clp outp 0 1p
Cln outn 0 1p
Rld outp outn 20k
Vsel sel 0 {schematic_probes}

.control
op
let vdd_v = v(vdd)
let idd_a = -i(vdd)
let voutp_v = v(outp)
let voutn_v = v(outn)
let schematic_probes = v(sel)
print vdd_v idd_a voutp_v voutn_v schematic_probes > op_raw.txt

if v(sel) > 0.5
  * PSP reports PMOS currents with the sign of the NMOS, so the current drawn into a terminal is -i
  * OTA1: PMOS sources with their bulk at VDD, then the pairs' bulks
  let ibr_ota1_a = -@n.xdut.xota1.xmb3.nsg13_hv_pmos[ise] - @n.xdut.xota1.xmb3.nsg13_hv_pmos[ibe]
  let ibr_ota1_a = ibr_ota1_a - @n.xdut.xota1.xmt.nsg13_hv_pmos[ise] - @n.xdut.xota1.xmt.nsg13_hv_pmos[ibe]
  let ibr_ota1_a = ibr_ota1_a - @n.xdut.xota1.xm7.nsg13_hv_pmos[ise] - @n.xdut.xota1.xm7.nsg13_hv_pmos[ibe]
  let ibr_ota1_a = ibr_ota1_a - @n.xdut.xota1.xm8.nsg13_hv_pmos[ise] - @n.xdut.xota1.xm8.nsg13_hv_pmos[ibe]
  let ibr_ota1_a = ibr_ota1_a - @n.xdut.xota1.xmct.nsg13_hv_pmos[ise] - @n.xdut.xota1.xmct.nsg13_hv_pmos[ibe]
  let ibr_ota1_a = ibr_ota1_a - @n.xdut.xota1.xm1.nsg13_hv_pmos[ibe]
  let ibr_ota1_a = ibr_ota1_a - @n.xdut.xota1.xm2.nsg13_hv_pmos[ibe]
  let ibr_ota1_a = ibr_ota1_a - @n.xdut.xota1.xm9.nsg13_hv_pmos[ibe]
  let ibr_ota1_a = ibr_ota1_a - @n.xdut.xota1.xm10.nsg13_hv_pmos[ibe]
  * OTA2: PMOS sources with their bulk at VDD, then the pairs' bulks
  let ibr_ota2_a = -@n.xdut.xota2.xmb3.nsg13_hv_pmos[ise] - @n.xdut.xota2.xmb3.nsg13_hv_pmos[ibe]
  let ibr_ota2_a = ibr_ota2_a - @n.xdut.xota2.xmt.nsg13_hv_pmos[ise] - @n.xdut.xota2.xmt.nsg13_hv_pmos[ibe]
  let ibr_ota2_a = ibr_ota2_a - @n.xdut.xota2.xm7.nsg13_hv_pmos[ise] - @n.xdut.xota2.xm7.nsg13_hv_pmos[ibe]
  let ibr_ota2_a = ibr_ota2_a - @n.xdut.xota2.xm8.nsg13_hv_pmos[ise] - @n.xdut.xota2.xm8.nsg13_hv_pmos[ibe]
  let ibr_ota2_a = ibr_ota2_a - @n.xdut.xota2.xmct.nsg13_hv_pmos[ise] - @n.xdut.xota2.xmct.nsg13_hv_pmos[ibe]
  let ibr_ota2_a = ibr_ota2_a - @n.xdut.xota2.xm1.nsg13_hv_pmos[ibe]
  let ibr_ota2_a = ibr_ota2_a - @n.xdut.xota2.xm2.nsg13_hv_pmos[ibe]
  let ibr_ota2_a = ibr_ota2_a - @n.xdut.xota2.xm9.nsg13_hv_pmos[ibe]
  let ibr_ota2_a = ibr_ota2_a - @n.xdut.xota2.xm10.nsg13_hv_pmos[ibe]
  * bias mirror
  let ibr_mirror_a = -@n.xdut.xmbp0.nsg13_hv_pmos[ise] - @n.xdut.xmbp0.nsg13_hv_pmos[ibe]
  let ibr_mirror_a = ibr_mirror_a - @n.xdut.xmbp1.nsg13_hv_pmos[ise] - @n.xdut.xmbp1.nsg13_hv_pmos[ibe]
  let ibr_mirror_a = ibr_mirror_a - @n.xdut.xmbp2.nsg13_hv_pmos[ise] - @n.xdut.xmbp2.nsg13_hv_pmos[ibe]
  let ibr_ibias_a = @iib[current]
  let ibr_divider_a = -@n.xdut.xrvh1.nr1[ibody]
  let vcm_v = v(xdut.vcm)
  print ibr_ota1_a ibr_ota2_a ibr_mirror_a ibr_ibias_a ibr_divider_a vcm_v >> op_raw.txt
end
.endc
.end
