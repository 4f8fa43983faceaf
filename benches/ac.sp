ac: lp1m differential response, f0 and Q of the dominant pole pair against the replicas' prediction
* The replica sizes, R0 C0 and the design's f0 are .params of build/netlist/lp1m_bench.spice, which boxbiq
* build writes from the design's block section and signoff includes ([spice] include). Without it every
* {replica_...} below is undefined and ngspice stops.
* The deck writes the response to ac_h.txt and the replica values to ac_raw.txt in its run folder;
* benches/post/ac_figures.py fits the pair and prints the figures.
* gain_db is |H| at the sweep's lowest point (10 kHz, 0.01 f0), where it equals |H(0)| within 0.0001 dB.
* ac_figures.py refuses a sweep that starts above 0.02 f0_pred.

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Iib vdd ib 10u

* differential drive around VDD/2
Vinp inp cm dc 0 ac 0.5
Vinn inn cm dc 0 ac 0.5 180
Xdut vdd 0 inp inn outp outn ib lp1m
Clp outp 0 1p
Cln outn 0 1p
Rld outp outn 20k

* replicas at the ideal unit size, at the block's common mode, bulk on VSS as in lp1m
Vrep rrep cm dc 10m
Xrrep rrep cm 0 rppd w={replica_w} l={replica_l} b=0
Vcrep crep cm dc 0 ac 1
Xcrep crep cm cap_cmim w={cap_unit_w} l={cap_unit_l}

* design values as node voltages, so that the control block can print them
Vr0c0 nr0c0 0 {r0c0_s}
Vf0 nf0 0 {f0_design_hz}

.control
set numdgt=12
op
let r_replica_ohm = 10m/(-i(vrep))
let r0c0_s = v(nr0c0)
let f0_design_hz = v(nf0)
let vdd_v = v(vdd)
print vdd_v r_replica_ohm r0c0_s f0_design_hz > ac_raw.txt

ac dec 100 10k 100meg
let h = (v(outp) - v(outn))/(v(inp) - v(inn))
let c_all = real(-imag(i(vcrep))/(2*pi*real(frequency)))
let c_replica_f = c_all[0]
let c_replica_top_f = c_all[length(c_all) - 1]
print c_replica_f c_replica_top_f >> ac_raw.txt
wrdata ac_h.txt h
.endc
.end
