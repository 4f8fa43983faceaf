noise: lp1m differential output noise over 10 kHz to 2 MHz
* A decade sweep from 10 kHz never lands on 2 MHz (its last point is 1.99526 MHz), so a second noise run
* of two points covers the rest, and vn_uvrms adds the two integrated totals of the noise2 plots.
* The deck writes the density to noise_density.txt, both totals to noise_raw.txt and the integrated
* contribution of every noise source of the main sweep to noise_parts.txt in its run folder;
* benches/post/noise_figures.py checks them and prints the shares of OTA1, OTA2 and the resistors.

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

.control
set sqrnoise
set numdgt=12

* main sweep, every source summed once per point
noise v(outp,outn) vinp dec 50 10k 2meg 1
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
print all > noise_parts.txt

* the rest of the band, from the main sweep's last point
noise v(outp,outn) vinp lin 2 1.99526231497meg 2meg

* figures, all in the last plot so that print writes plain names
setplot noise4
let f_low_hz = noise1.frequency[0]
let f_last_hz = noise1.frequency[length(noise1.frequency) - 1]
let f_tail_hz = noise3.frequency[0]
let f_high_hz = noise3.frequency[1]
let f_1mhz_hz = noise1.frequency[100]
let main_v2 = noise2.onoise_total
let tail_v2 = noise4.onoise_total
print f_low_hz f_last_hz f_tail_hz f_high_hz f_1mhz_hz main_v2 tail_v2 > noise_raw.txt
let vn_uvrms = sqrt(main_v2 + tail_v2)*1e6
let vn_10khz_nv_rthz = sqrt(noise1.onoise_spectrum[0])*1e9
let vn_1mhz_nv_rthz = sqrt(noise1.onoise_spectrum[100])*1e9
print vn_uvrms vn_10khz_nv_rthz vn_1mhz_nv_rthz
.endc
.end
