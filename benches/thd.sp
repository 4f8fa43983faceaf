thd: lp1m harmonic distortion, 1 Vppd differential sine at 100 kHz around VDD/2
* The run starts from the operating point and lasts four periods. benches/post/thd_figures.py takes the
* last two (20 to 40 us) from the record linearized onto a 10 ns grid, and fails the run unless the last
* three repeat. The grid, the periods and the drive are repeated there.
* tran_tmax and tran_reltol can be tightened with `signoff sim ... --at` to show that the figures hold.
.param tran_tmax = 10n
.param tran_reltol = 1e-3

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Iib vdd ib 10u

* differential sine, 0.25 V on each side
Vinp inp cm sin(0 0.25 100k)
Vinn inn cm sin(0 -0.25 100k)
Xdut vdd 0 inp inn outp outn ib lp1m
Clp outp 0 1p
Cln outn 0 1p
Rld outp outn 20k

* run settings as node voltages, so that the control block can read them
Vtmax ntmax 0 {tran_tmax}
Vreltol nreltol 0 {tran_reltol}

.control
set numdgt=12
op
let tmax = v(ntmax)
let reltol = v(nreltol)
print tmax reltol
option reltol=$&reltol

* the run, at most tran_tmax between time points
tran 10n 40u 0 $&tmax
linearize v(inp) v(inn) v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd_tran.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end
