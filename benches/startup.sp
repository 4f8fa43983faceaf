startup: lp1m from 0 V, supply ramped to VDD in 10 us, output common mode and a differential step
* Every source is at 0 V (IBIAS at 0 A) at t = 0, so the operating point that ngspice solves before the
* transient is the all-zero state; the deck prints that solution to startup_start.txt, and
* benches/post/startup_figures.py fails the run when any node of it is off zero. uic is not used.
* The transient is linearized onto a fixed 10 ns grid and written to startup_tran.txt.
* dc_gain (R12/Rin as drawn) is a .param of build/netlist/lp1m_bench.spice ([spice] include).
.param t_ramp = 10u
.param t_step = 40u
.param step_v = 20m

* supply and bias reference, both ramped
Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Iib vdd ib pwl(0 0 {t_ramp} 10u)

* inputs at half the ramped supply, then a differential step
Ecm cm 0 vdd 0 0.5
Vinp inp cm pwl(0 0 {t_step} 0 {t_step + 10n} {step_v/2})
Vinn inn cm pwl(0 0 {t_step} 0 {t_step + 10n} {-step_v/2})
Xdut vdd 0 inp inn outp outn ib lp1m
Clp outp 0 1p
Cln outn 0 1p
Rld outp outn 20k

* design values as node voltages, so that the control block can print them
Vgain ngain 0 {dc_gain}

.control
set numdgt=12

* the state at t = 0, every node
op
print all > startup_start.txt

* the run, at most one grid step (10 ns) between time points
tran 10n 50u 0 10n
let dc_gain = v(ngain)[0]
print dc_gain > startup_raw.txt
linearize v(vdd) v(inp) v(inn) v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata startup_tran.txt v(vdd) v(inp) v(inn) v(outp) v(outn)
.endc
.end
