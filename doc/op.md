# lp1m operating point: the op bench

The op bench (`benches/op.sp`) holds lp1m at its DC operating point with both inputs on one source at
VDD/2. A single VDD source feeds the block and the 10 uA reference into IBIAS, so the supply source's
current is every current drawn from VDD, the reference included. Each output carries the bench load of the
other benches: 1 pF to VSS, and 20 kOhm between OUTP and OUTN. The deck runs one `.op` and writes its raw
values to `op_raw.txt` in its run folder. The post-script `benches/post/op_figures.py`, which signoff runs
after each run with the `python3` on the PATH, turns them into the figures.

| figure | unit | meaning |
|---|---|---|
| idd_ma | mA | current out of the VDD source (row supply_current) |
| vos_mv | mV | V(OUTP) − V(OUTN) |
| vos_abs_mv | mV | magnitude of vos_mv (row output_offset) |
| vocm_mv | mV | (V(OUTP) + V(OUTN))/2 |
| vocm_err_mv | mV | magnitude of vocm_mv − VDD/2 (rows output_cm, output_cm_mismatch) |

The post-script prints nothing and exits with status 2 when the raw file is missing or empty, when a line
is not `name = number`, when a value is NaN or infinite, or when a value is missing or appears twice. signoff
then counts the run as failed, so the rows that read it are not measured. The cases are in `tests/cases/op/`
and the tests in `tests/test_op_figures.py`.

The output common mode is held by two rows of the project's own in `signoff/lp1m.toml`. The specification
bounds the common mode only 40 us after start-up (row startup, 50 mV). output_cm and output_cm_mismatch hold
the settled operating point to the same 50 mV, at every corner and over 40 mismatch samples.

## Running it

    signoff sim signoff/lp1m.toml op --schematic                 # five corners, then 40 mismatch samples at tt
    signoff sim signoff/lp1m.toml op --schematic --corner tt --samples 0 --at schematic_probes=1
    make check-op

Until lp1m has a layout, the rows are met on the schematic only, and `signoff run` lists them as open.

## Second method: the branch currents at VDD

With `schematic_probes = 1` the deck also reads the current of every branch that closes at VDD, and the
post-script prints their sum as idd_branches_ma. By KCL at VDD these branches are:

| group | branches |
|---|---|
| each ota_fd | source and bulk of MB3, MT, M7, M8, MCT; bulk of M1, M2, M9, M10 |
| bias mirror | source and bulk of MBP0, MBP1, MBP2 |
| IBIAS | the bench's 10 uA source |
| VCM divider | the top segment XRVH1 |

MB2 and MB1 of each OTA are not counted again. MB2 draws its current through MB3, and MB1 through MBP1 or
MBP2. PSP reports the terminal currents of a PMOS with the sign of an NMOS, so the deck negates them. The
probes need the schematic, because an extracted netlist renumbers the devices and need not keep the name
of the inner net vcm.

`make check-op` runs the tt line and `scripts/compare_op.py`, which fails when idd_ma and idd_branches_ma
differ by more than 1 % (tests in `tests/test_compare_op.py`). Every branch but the bulk-only terms
carries more than 1 % of the total, so leaving any of them out, or counting one twice, fails the check.
With the divider's line of the deck set to zero, the check gave −1.37 %, and with its sign reversed
−2.73 % (trial edits of the deck, not committed).

Result at tt (`make check-op`, 2026-12-25 11:52 UTC): idd_ma 0.71546 from the supply source and
idd_branches_ma 0.71546 from the branches, a difference below the printed resolution. The sum is exact KCL
over the same solution, so agreement to about 1e-10 is expected. The check guards the bench's bookkeeping
rather than the solver.

| group (tt) | current (mA) |
|---|---|
| OTA1 | 0.33184 |
| OTA2 | 0.33183 |
| bias mirror | 0.031791 |
| IBIAS | 0.01 |
| VCM divider | 0.0099996 |
| sum | 0.71546 |

## Results

The figures on the extracted block, at five corners and over 40 mismatch samples, are in doc/lp1m.md
(section Operating point), from `signoff run`. The extraction is "c", so the DC figures at the corners
equal the schematic's. On the extracted block (`signoff run signoff/lp1m.toml`, 2026-12-25 11:48 UTC)
idd_ma is 0.7154 at tt and 0.6935 to 0.7444 mA over the corners, and vocm sits 14.4 to 21.8 mV above
VDD/2. The schematic's idd_ma at tt is the same 0.71546 mA (`make check-op` above).

Mismatch draws differ between the schematic and the extracted netlist, because the extraction renumbers
the devices. Over 40 samples at tt the schematic gave 23 samples above the 5 mV of the output_offset
stretch row (at most 17.1 mV, first sizing, 2026-12-25 08:19 UTC). The extracted block of the present
sizing gives 16 (mean −0.78 mV, standard deviation 5.21 mV, −11.5 to +14.9 mV, `signoff run
signoff/lp1m.toml`, 2026-12-25 11:48 UTC). Each OTA's input offset reaches the output through the filter's DC gain. A 1 mV source
in series with one input (in a scratch copy of the netlist of the first sizing), with everything else
nominal, moved vos_mv by −3.37 mV for OTA1 and by +1.38 mV for OTA2. If the two OTAs have equal offsets, an output spread of 5 mV
therefore corresponds to about 1.4 mV at each OTA's input, and every sample within 5 mV would need well
under half of that.

## Output common mode

The output sits 17.6 mV above VDD/2 at tt, 14 to 22 mV over the corners. The VCM divider plays no part in
this. At tt its output is 1649.9957 mV (vcm_ref_mv), 4.3 uV below VDD/2. The error comes from the OTA's
CMFB, and ota_char shows it too. With an ideal VCM and exactly 10 uA into IBIAS it reads vocm_mv 1667.2 at tt
(`signoff sim signoff/lp1m.toml ota_char --schematic`, 2026-12-25 11:55 UTC). The −0.7 mV in section 2 of
the ota_fd note belongs to the first sizing from the closed-form calculation.

The cause is a ratio error between the first-stage loads and the CMFB mirror. The branch currents below were
read on the sizing before the CMFB error pair was narrowed (2026-12-25 08:01 UTC). MT, MCT, M3/M4 and
M11/M12 are the same in both sizings, and only M9/M10 went from 25.8 um to 13.36 um. At tt, MT carries
52.86 uA and MCT 44.47 uA (ratio 1.189), while M3/M4 copy M11/M12 at 1.255 (20.84 um against 16.6 um, both
2 um long). With the CMFB pair balanced, each load would sink 27.9 uA against the 26.4 uA that its input
device supplies. The loop removes the difference by taking 1.16 uA out of M11. M9 then carried 21.08 uA and
M10 23.39 uA, and the 2.32 uA difference, at gm9 = 0.164 mS, needed 14 mV between the sensed output common
mode and VCM (13.7 mV at tt then). The narrower pair has less gm, so the same difference needs more: the
output now sits 17.6 mV high. A load-to-diode ratio equal to MT/MCT would remove most of it.

The remaining 0.4 mV against ota_char was not split further. It comes with what differs in the block: the
output common mode is OTA2's, in its own place, and the bias is the block's own. That bias runs 6 % high.
Its NMOS mirrors copy with a gain of about 1.06, because each copy has 2.35 to 2.50 V across it while its
diode has 0.82 V, both at 2 um. The bias mirror gives 10.56 uA in MBP0 and
10.62 uA in MBP1 and MBP2, and MB3 in each OTA then carries 11.25 uA instead of about 10.6 uA (first
sizing). Each OTA draws 0.3318 mA (`make check-op`, 2026-12-25 11:52 UTC), 2.7 % more than in ota_char
(0.3231 mA with its 10 uA reference).

## Open points

- output_offset is missed (see above). The mismatch runs do not separate the MOS and the resistor shares.
