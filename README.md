# boxbiq

boxbiq turns a biquad request into a signed-off block on IHP SG13G2: symbolic synthesis (Tow-Thomas,
multiple feedback, Sallen-Key) with the op-amp's finite gain-bandwidth, GB compensation, OTA sizing from its
own gm/ID tables, Jinja2 netlists, layout, views and a datasheet. It is for RF baseband designers who want a
biquad that stays where it was put once a real op-amp is in it.

The first release is **lp1m**, a fully differential Tow-Thomas lowpass (f0 1 MHz, Q 0.707) with two
two-stage OTAs (cells `lp1m_ota1` and `lp1m_ota2`, both of the template `ota_fd`), held to its specification, `signoff/lp1m.limits.toml`, at five corners and
under mismatch.

## Status

Built so far (lp1m's figures below from `signoff run signoff/lp1m.toml`, 2026-12-25 20:41 to 20:46 UTC):

- the OTA `ota_fd`: its schematic (a Jinja2 template), sized by `boxbiq ota` from the project's own gm/ID
  tables (`make gmid`, `doc/gmid.md`, `doc/ota_size.md`), its layout (KLayout PCell templates placed and
  routed with laygo2, written through klayout.db; `doc/ota_fd_layout.md`), which passes signoff's DRC, LVS
  and extraction, and its characterisation benches, one in each OTA's place in lp1m (`benches/ota_char1.sp`,
  `benches/ota_char2.sp`, `doc/ota_fd.md`). lp1m draws it as two cells, `lp1m_ota1` and `lp1m_ota2`, each
  from its own position's sizing;
- `boxbiq synth` (below): the transfer functions of the three topologies with A(s) = GBn/s, derived in
  sympy and checked against lcapy, the GB compensation, the thesis's Design B table reproduced
  (`doc/theory.md`), and an ngspice confirmation of each compensated design with controlled-source
  op-amps and the pole-pair fit `benches/post/fit_pair.py`, which the ac bench of lp1m also uses;
- `boxbiq complement` and `boxbiq sens` (below, and `doc/complement-sens.md`);
- the block lp1m (`doc/lp1m.md`): its schematic, rendered from the design's block section, and its layout
  (its two OTA cells, a common-centroid cap_cmim array with dummies, interdigitated rppd strings, the VCM divider,
  the bias mirror, an outer ptap ring), drawn by `boxbiq build` and passing signoff's DRC, LVS and
  extraction (497.7 um x 260.9 um, 0.130 mm2);
- the op bench of lp1m (`benches/op.sp`, `doc/op.md`): supply current, output offset and common mode, with
  the supply current checked against the sum of the branch currents at VDD (`make check-op`). The
  supply_current row holds at all five corners on the extracted lp1m (0.465 mA at ff_cold, the most);
- the loop bench of lp1m (`benches/loop.py`, `doc/lp1m.md`, section Loop gains): Tian probes in the closed
  filter on the extracted block, at each OTA's outputs (DM) and in its sense connections (CMFB). All four
  loops hold their 55 deg at every corner (64.6 deg at worst, OTA1's CM loop at ss_hot, and 77.8 deg or
  more in both DM loops);
- the startup bench of lp1m (`benches/startup.sp`, `doc/lp1m.md`, section Start-up): lp1m from 0 V with a
  10 us supply ramp, its output common mode, difference and swing over 30 to 40 us and a differential
  step, with the common mode checked against the op bench's (`make check-startup`). Every row holds at all
  five corners on the extracted lp1m;
- the noise bench of lp1m (`benches/noise.sp`, `doc/lp1m.md`, section Noise): the differential output
  noise over 10 kHz to 2 MHz and the shares of OTA1, OTA2 and the resistors, with the filter's resistors
  checked against a hand figure on a controlled-source build (`make check-noise`). The noise row holds at
  all five corners on the extracted lp1m (105.4 uV at ss_hot, the worst);
- the thd bench of lp1m (`benches/thd.sp`, `doc/lp1m.md`, section Distortion): a 1 Vppd differential sine
  at 100 kHz, with harmonics 2 to 9 of the differential output from a DFT over two whole periods, checked
  against a behavioural cubic of known HD3 (`tests/test_thd_deck.py`). The thd row holds at all five
  corners on the extracted lp1m (−69.1 dBc at ss_hot, the worst);
- the crossings study (`doc/crossings.md`): op, ac and loop of the extracted lp1m, run once outside CI at
  the crossings of the specification's ranges (slow and cold, fast and hot at the low supply, the passives
  against the transistors), with start-up, noise and THD beside them;
- the views of lp1m (`doc/lp1m.md`, section Views), which `make views` writes and `make` runs:
  - the xschem symbol (`views/lp1m.sym`), written from the netlist's port list;
  - the LEF abstract (`views/lp1m.lef`), written by Magic from the GDS, which signoff's lef and rebuilt
    checks hold;
  - the Verilog-A model (`views/lp1m.va`), a behavioural lowpass with
    the extracted block's f0, Q, gain, output common mode, supply current and noise at tt, written by
    `scripts/va_params.py` from the last `signoff run` and compiled by openvaf (`make va`). `make check-va`
    runs the ac, op and noise benches' decks on it and holds it to the same run's figures within 0.5% (noise
    1%, common mode 5 mV).

Each part of the plan that is not built, and every figure not yet met, is a row of `signoff/pending`,
which CI prints. `signoff run signoff/lp1m.toml` ends SIGNOFF OPEN: nothing is signed off yet.

## boxbiq synth

After `make` (or `make venv`), from the project's root:

    .venv/bin/boxbiq synth --topo tow-thomas --shape lp --f0 1MHz --q 0.707 --diff -o build/lp1m.json
    .venv/bin/boxbiq synth --topo mfb --design B --gbn 35 --q 0.6 --normalized
    .venv/bin/boxbiq synth --topo sallen-key --shape lp --f0 100kHz --q 0.9 --gbn 50

It prints a table of the ideal and, with `--gbn` (the op-amp's GB over f0), the compensated element
values, normalised (w0 = 1 rad/s) and scaled, and where the dominant pole pair lies with each. `-o` writes
the design JSON. `--diff` (Tow-Thomas and MFB) makes the design fully differential; for the Tow-Thomas it
gives lp1m's kind: Rin, R12, R21 and C1 of 8 units, C2 and Rq in whole units for the Q, the unit rppd set
by f0 and the 1.25 pF cap_cmim unit. Frequencies take Hz or no
unit (`1MHz`, `1meg`, `100kHz`); an input it can't take is an error on stderr, exit 1, and nothing is
written. Shapes: lp and bp for all three (the Sallen-Key bandpass with a gain-3 amplifier), hp for MFB
and Sallen-Key.

## boxbiq complement and boxbiq sens

    .venv/bin/boxbiq synth --topo sallen-key --shape bp --f0 10kHz --q 0.707 --gbn 60 -o build/bp.json
    .venv/bin/boxbiq complement build/bp.json --to notch       # writes build/bp-notch.json
    .venv/bin/boxbiq sens build/bp.json --composite            # writes build/bp-sens.png

`complement` swaps the input and ground of a bandpass's passive network (Hc = 1 − H), after setting the
bandpass's centre gain to +1 (notch) or +2 (allpass); an inverting bandpass needs `--diff` (INP and INN
are swapped first), and is refused single-ended. `sens` prints the slope of the w0 and Q errors against
1/A for a frequency-independent op-amp gain: about 1 with single op-amps, about 2 with composite ones.

## boxbiq ota

    make gmid                                                      # the gm/ID tables, into build/gmid
    .venv/bin/boxbiq synth --topo tow-thomas --shape lp --f0 1MHz --q 0.707 --diff --load-c 1p --load-r 20k -o build/lp1m.json
    .venv/bin/boxbiq ota build/lp1m.json --corners tt,ss,ff

`ota` sizes ota_fd from the tables for the design's loads (`--load-c`, `--load-r`) and its first
integrator's network, checks its rules at all five sign-off corners, prints the predicted GB, phase
margins, current, input noise and headroom per corner, and compensates the filter for the OTA's GB at tt.
The design JSON then holds the sizes that the netlist and the layout read. Last, it sizes the filter's
own elements at the compensated values into the section `block`: each resistor a string of equal rppd
segments, the cap_cmim unit, the VDD/2 divider and the bias mirror. Lengths are solved from the kit's
models in ngspice and snapped to the 10 nm grid (`doc/lp1m.md`, section Elements). `make` runs this chain for lp1m
(`build/lp1m.json`; its committed copy is `designs/lp1m.json`, which `make check-design` compares).

## boxbiq build

    .venv/bin/boxbiq build build/lp1m.json                     # --engine klayout for the klayout.db engine

The design holds one OTA sizing for each position (`ota.ota1`, `ota.ota2`), and `build` draws each as its
own cell from the template `ota_fd`: `lp1m_ota1` is the first integrator (XOTA1) and `lp1m_ota2` the second
(XOTA2). The two cells can differ in every size, so they need not be of one width or height.

| cell | sizing | netlist | layout |
|---|---|---|---|
| lp1m_ota1 | `ota.ota1` | `build/netlist/lp1m_ota1.spice` | `build/gds/lp1m_ota1.gds` |
| lp1m_ota2 | `ota.ota2` | `build/netlist/lp1m_ota2.spice` | `build/gds/lp1m_ota2.gds` |
| lp1m | `block` | `build/netlist/lp1m.spice`, `lp1m_bench.spice` | `build/gds/lp1m.gds` |

`lp1m_bench.spice` holds the replica sizes and R0·C0 of the block section as `.param` lines, which signoff
includes in the ac bench. Each layout is drawn in two steps: the KLayout binary draws the templates, then
the placement module places and routes them with the engine asked for (laygo2 by default). Both OTA cells
take the same two steps, each told its cell. lp1m places one instance of each OTA cell, so they are built
first. `build` prints which engine drew each cell. A design without a sizing for both positions or a block
section, a garbled design, or a layout step that is not in the tree is refused before anything is written.
`--cell` and `--stage` (netlist, templates, layout) narrow the build; `make netlists` and `make gds` call it
once per cell and stage.

## The two commands

    make          # the main job: builds every netlist, layout and view from source, then `signoff run signoff/lp1m.toml`
    make test     # the tests (pytest), the same chain and `signoff run`, then the layout rules, check-design, check-ota, check-op, check-noise, check-startup, check-wiring and check-va

`make` sets up everything it needs itself: a virtual environment in `.venv` with the pinned packages of
`pyproject.toml`. Each stage prints its wall time, kept in `build/stage-times.txt`.

Other targets: `make netlists`, `make gds`, `make views` (the xschem symbol and the LEF abstract of lp1m,
`doc/lp1m.md`, section Views; `make views/NAME` renews a committed copy), `make lef` (the LEF alone, written
by Magic into build/lef), `make va` (the Verilog-A model into `build/views/lp1m.osdi`), `make va-params`
(`views/lp1m.va` anew from the last `signoff run`), `make rules` (the project's own layout rules of doc/layout_rules.md on the three
cells), `make lock` (refreshes the locked copy of the specification
from the project's lock folder; CI never runs it), `make clean`.

## Tools the project needs

- **signoff**, the sign-off command on the machine's PATH (`signoff help`). It judges what the project has
  built: DRC, LVS and extraction of each layout, and every row of the specification at every corner on the
  extracted netlists. The project never edits or wraps it. Its last line is the verdict: only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`;
  it is not a sign-off.
- ngspice, KLayout (with the kit's PCells), Magic (for the LEF, and through `signoff`), Netgen (through
  `signoff`), and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`).
- xschem, which reads the symbol of lp1m back in `make views` and the tests.
- openvaf, which compiles the Verilog-A model for ngspice.
- Python 3.11 for the virtual environment.

## Layout of the repository

| path | what |
|---|---|
| `boxbiq/` | the tool (Python) |
| `boxbiq/netlist/templates/` | Jinja2 templates of the schematics |
| `designs/` | sizing and design files the build reads |
| `benches/` | ngspice benches run by `signoff` |
| `signoff/` | sign-off configuration, the locked specification, the pending list |
| `views/` | views of lp1m for the level above (xschem symbol, LEF, Verilog-A model), generated from the build |
| `doc/` | characterisation reports and the design review |
| `tests/` | pytest; `tests/cases/` inputs the project wrote, `tests/fixtures/` files taken from elsewhere |
| `scripts/` | the Makefile's helpers, its checks (check-design, check-ota, check-op, check-noise, check-startup, check-wiring, check-va) and the generators of committed files |
