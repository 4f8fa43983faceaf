# gm/ID tables of sg13_hv_nmos and sg13_hv_pmos

`boxbiq/ota/gmid.py` sweeps the kit's 3.3 V MOSFETs in ngspice and keeps the result as tables for the
OTA sizing; `Tables` reads them back. The tables are a make target of their own:

    make gmid            # build/gmid/manifest.json and build/gmid/<device>_<corner>_<temp>.npz

It depends only on `boxbiq/ota/gmid.py` and the kit's files it reads (`.spiceinit`, `osdi/psp103.osdi`,
`cornerMOShv.lib`, `sg13g2_moshv_mod.lib`, `sg13g2_moshv_parm.lib` under
`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice`), so no other change sweeps again. A failed run, an ngspice error
or a missing vector stops the sweep with a non-zero exit and no manifest.

## 1. Device and sweep

| item | value |
|---|---|
| devices | sg13_hv_nmos, sg13_hv_pmos, the kit's pre-layout subcircuits |
| W | 10 um in ng = 2 fingers of 5 um |
| corners | tt, ss, ff (mos_tt, mos_ss, mos_ff of cornerMOShv.lib) |
| temperatures | -40, 27, 125 C |
| L | 0.45, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0 um (13) |
| VGS | 0 to 3.3 V in 25 mV steps (133) |
| VDS | 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3.0, 3.3 V (18) |
| VSB | 0, 0.3, 0.6, 0.9, 1.2, 1.6, 2.0 V (7) |

For the PMOS every voltage and current is a magnitude (vgs = VSG, vds = VSD, vsb = VBS, id = ISD).
217 854 points a table, 18 tables. One ngspice run a table: 91 instances (13 L x 7 VSB) on one gate source
and one drain source, a DC sweep of VGS at each VDS, the PSP operating-point outputs of every instance saved.
Each run has its own folder under `build/gmid/runs/`, one thread, seed 1; the runs share the cores through a
process pool (`--jobs`, default all cores) under a progress bar.

ID/W, gm/W, gds/W, cgg/W and the noise densities per W hold for another W at the same finger width (5 um)
and current density; gm/ID, gm*ro and fT do not depend on W.

## 2. Quantities

Stored (float32, SI): id, gm, gds, gmb, cgg, vth, vdsat, sid_white, sid_flicker_1khz, sid_flicker_10khz.
Looked up by name: `id_w` (A/m), `gm_w`, `gds_w`, `gmb_w` (S/m), `cgg_w` (F/m), `gm_id` (1/V), `gm_ro`,
`ft` (Hz, gm / (2 pi cgg)), `vth`, `vdsat` (V), `sid_white_w`, `sid_flicker_w` (1 kHz),
`sid_flicker_10khz_w` (A^2/Hz per m of W), and `vgs` for a gm_id query.

**cgg** is PSP's cgg + cgsol + cgdol plus the gate-bulk overlap, which the operating-point outputs do not
report. That part does not move with bias; each run measures it once per instance as the 1 MHz AC gate
current at |VGS| = |VDS| = 1 V minus the three outputs (NMOS tt: 0.27 fF at L 0.45 um, 2.6 fF at L 5 um;
for the PMOS below 1e-20 F; from the runs' logs of `make gmid`, 2026-12-25).

**Noise.** sid_white is PSP's `sid` (channel thermal noise). The flicker density at f is PSP's `sfl` (its
value at 1 Hz) over f^EF. PSP's `sqrtsff` takes EF as 1; the hv PMOS has EF 1.152 in .noise, so `sqrtsff`
would give its flicker at 1 kHz 2.9 times too high. Each run therefore runs .noise of its instances at 1 and
10 kHz, takes EF from it and checks that sum(sfl) / 1e3^EF + sum(sid) gives the 1 kHz figure within 1 %.
EF found: NMOS 0.99993 to 0.99994, PMOS 1.15183 to 1.15189 (`make gmid`, 2026-12-25, the manifest's
`flicker_ef`).

## 3. Lookup

    from boxbiq.ota.gmid import Tables
    tables = Tables.load("build/gmid")
    tables.lookup("pmos", "tt", 27, "gm_id", l=0.9e-6, vds=1.1, vsb=0.45, vgs=0.8625)
    tables.lookup("pmos", "tt", 27, "id_w", l=0.9e-6, vds=1.1, vsb=0.45, gm_id=15.0)

`tables.corners`, `tables.temps`, `tables.kinds`, `tables.l_values` (m) give what the tables hold. Load
fails with TableError on a missing manifest or table, a table whose digest is not the manifest's, or one
that does not parse; a query outside the grid, or of a corner, temperature or quantity not held, fails with
TableRangeError (no extrapolation, no interpolation in temperature).

Interpolation is linear in (log l, vgs, vds, vsb), in log of the quantity for id, gm, gds, gmb, gm*ro, fT
and the noise densities. Between neighbouring (l, vds, vsb) it reads each neighbour at the query's overdrive
(vgs - vth, vth taken at vgs = 1 V) instead of at the same vgs: at fixed vgs a 0.3 V step of vsb moves the
hv PMOS threshold by 0.11 V, four vgs steps. The plain multilinear lookup of commit 5b2f4ca read the PMOS
of section 4 with id -11.9 % and fT -10.6 % against the bench (a lookup at that commit, 2026-12-25). Where
a shifted vgs would leave 0 .. 3.3 V the point is read unshifted. Given gm_id, the lookup solves
gm/ID(vgs) = gm_id on the branch from the peak of gm/ID towards strong inversion; a gm_id above the peak or
below the branch's end fails.

## 4. Second method and interpolation error

`benches/gmid_op.sp`: one NMOS and one PMOS at l 0.9 um, |VGS| 0.8625, |VDS| 1.1, |VSB| 0.45 V, tt, 27 C
(between grid points on all four axes), gm and cgg from the terminals (1 MHz AC: drain current, gate current),
id from the .op, drain-current noise from .noise through a 1 Ohm CCVS. Against the table (the full grid's
points around that bias, `tests/cases/gmid/op_patch`, which reads as the full table does there):

| device | quantity | table | ngspice | error | tolerance |
|---|---|---|---|---|---|
| nmos | gm/ID (1/V) | 11.731 | 11.786 | -0.47 % | 2 % |
| nmos | fT (MHz) | 784.5 | 778.1 | +0.82 % | 2 % |
| nmos | Sid 1 kHz (A^2/Hz) | 9.773e-22 | 9.566e-22 | +2.16 % | 10 % |
| nmos | Sid 10 kHz | 9.939e-23 | 9.731e-23 | +2.14 % | 10 % |
| nmos | Sid 1 MHz | 2.801e-24 | 2.788e-24 | +0.48 % | 3 % |
| nmos | Sid 100 MHz | 1.835e-24 | 1.843e-24 | -0.45 % | 3 % |
| pmos | gm/ID (1/V) | 17.378 | 17.525 | -0.84 % | 2 % |
| pmos | fT (MHz) | 111.7 | 110.1 | +1.44 % | 2 % |
| pmos | Sid 1 kHz | 6.705e-24 | 6.399e-24 | +4.78 % | 10 % |
| pmos | Sid 10 kHz | 6.860e-25 | 6.601e-25 | +3.91 % | 10 % |
| pmos | Sid 1 MHz | 2.316e-25 | 2.272e-25 | +1.93 % | 3 % |
| pmos | Sid 100 MHz | 2.293e-25 | 2.268e-25 | +1.12 % | 3 % |

Run: `PYTHONPATH=. python -m pytest -q tests/test_gmid.py -s -k second_method`, 2026-12-25. The noise
tolerances were set after the first run; the flicker error follows the table's id error (flicker goes
as id^2), which is +2.9 % for the PMOS there.

Error of the full table (`build/gmid`) one axis at a time, at the midpoint of that axis with the other three
on grid points, against a sweep of those points (%):

| device | axis | id | gm/ID | fT |
|---|---|---|---|---|
| nmos | l (0.8 .. 1 um) | +0.38 | -0.01 | +0.23 |
| nmos | vgs (25 mV step) | -0.32 | +0.22 | -0.18 |
| nmos | vds (1 .. 1.2 V) | -0.06 | +0.03 | -0.05 |
| nmos | vsb (0.3 .. 0.6 V) | +0.79 | -0.22 | +0.37 |
| nmos | all four | +1.57 | -0.47 | +0.82 |
| pmos | l | +0.18 | -0.05 | -0.00 |
| pmos | vgs | -0.44 | +0.21 | -0.28 |
| pmos | vds | -0.01 | +0.00 | -0.01 |
| pmos | vsb | +2.13 | -0.64 | +1.03 |
| pmos | all four | +2.91 | -0.84 | +1.44 |

Run: `PYTHONPATH=. python scripts/gmid_interp_errors.py`, 2026-12-25. VSB has the largest step in the grid
and the largest error; a finer VSB grid costs run time in proportion.

## 5. Run time

| run | wall time |
|---|---|
| `make gmid` (8 cores, `--jobs 8`) | 15.2 s |
| `taskset -c 0,1 .venv/bin/python -m boxbiq.ota.gmid build/gmid_2cores --jobs 2` | 44.4 s |

Both ran on 2026-12-25 on an 8-core machine, and the two gave tables with the same digests. 132 MB on disk.
