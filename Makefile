# boxbiq: `make` builds every netlist, layout and view from source and runs the sign-off;
# `make test` runs the tests, then the same.
SHELL := /bin/bash
VENV := .venv
PY := $(VENV)/bin/python
# The venv's Python must be 3.11, whatever python3 is on the PATH.
PYTHON311 ?= $(shell command -v python3.11 || echo python3)
STAGE := scripts/stage
KLAYOUT := klayout
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# The lock's source; only `make lock` reads it, never CI.
LOCK_DIR ?= ../shared/lock
# The MFB GB-compensation thesis as text; only `make design-b-fixture` reads it, never CI.
THESIS_TXT ?= ../shared/references/gain-bandwidth-compensation-of-mfb-lowpass-thesis.txt

.PHONY: all venv design check-design check-ota check-op check-noise check-startup check-wiring check-va va va-params netlists gds views lef rules signoff test pytest lock design-b-fixture gmid clean
.DELETE_ON_ERROR:

all: design views signoff

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml constraints.txt
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -c constraints.txt -e '.[test]'
	touch $@

# The design JSON of lp1m: synth, then ota (sizing from the gm/ID tables, compensation for its GB at tt,
# then the filter's own elements in its block section).
# designs/lp1m.json is its committed copy: `make designs/lp1m.json` renews it; `make check-design` compares.
SYNTH_LP1M := --topo tow-thomas --shape lp --f0 1MHz --q 0.707 --diff --load-c 1p --load-r 20k
SYNTH_SRC := $(wildcard boxbiq/*.py boxbiq/theory/*.py)
design: build/lp1m.json
build/lp1m.synth.json: $(SYNTH_SRC) | venv
	@$(STAGE) synth $(VENV)/bin/boxbiq synth $(SYNTH_LP1M) -o $@
# The filter's own rppd and cap_cmim are sized in ngspice from the kit's passive models (boxbiq/passives.py).
KIT_PASSIVES := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/,models/cornerRES.lib models/resistors_mod.lib \
	models/cornerCAP.lib models/capacitors_mod.lib osdi/r3_cmc.osdi)
build/lp1m.json: build/lp1m.synth.json build/gmid/manifest.json signoff/lp1m.limits.toml $(wildcard boxbiq/ota/*.py) \
		$(KIT_PASSIVES) | venv
	@$(STAGE) ota $(VENV)/bin/boxbiq ota $< --limits signoff/lp1m.limits.toml --corners tt,ss,ff,sf,fs \
		--tables build/gmid -o $@
designs/lp1m.json: build/lp1m.json
	cp $< $@
check-design: build/lp1m.json | venv
	@$(STAGE) check-design $(PY) scripts/compare_design.py designs/lp1m.json build/lp1m.json
# Each position's predicted GB and DM and CM phase margins against its own ota_char bench on the schematic at
# tt, within 15%.
check-ota: build/lp1m.json build/netlist/lp1m_ota1.spice build/netlist/lp1m_ota2.spice build/netlist/lp1m_bench.spice | venv
	@mkdir -p build/check
	@$(STAGE) check-ota bash -c 'signoff sim signoff/lp1m.toml ota_char1 --schematic --corner tt > build/check/ota_char1_tt.txt \
		&& signoff sim signoff/lp1m.toml ota_char2 --schematic --corner tt > build/check/ota_char2_tt.txt \
		&& $(PY) scripts/compare_ota.py build/lp1m.json build/check/ota_char1_tt.txt build/check/ota_char2_tt.txt'

# The op bench's supply current against the sum of the branch currents at VDD that the same run reports, at tt
# on the schematic, within 1%.
check-op: build/netlist/lp1m.spice build/netlist/lp1m_ota1.spice build/netlist/lp1m_ota2.spice | venv
	@mkdir -p build/check
	@$(STAGE) check-op bash -c 'signoff sim signoff/lp1m.toml op --schematic --corner tt --samples 0 --at schematic_probes=1 > build/check/op_tt.txt && $(PY) scripts/compare_op.py build/check/op_tt.txt'

# The filter network's resistor noise in closed form (ideal OTAs, compensated values of the design) against the noise
# bench's deck and post-script on a build of the same network with controlled-source OTAs and ideal R and C
# (benches/lp1m_vcvs.spice), in total and for each resistor, within 1%.
check-noise: build/lp1m.json | venv
	@mkdir -p build/check
	@$(STAGE) check-noise $(PY) scripts/noise_hand.py build/lp1m.json --vcvs benches/lp1m_vcvs.spice --run build/check/noise_vcvs

# The startup bench's output common mode over 30 to 40 us and at 40 us against the op bench's at the same
# corner, all five corners on the extracted lp1m, within 1 mV. CHECK_JOBS bounds the cores signoff sim takes.
CHECK_JOBS ?= $(shell nproc)
check-startup: netlists gds | venv
	@mkdir -p build/check
	@$(STAGE) check-startup bash -c 'signoff sim signoff/lp1m.toml startup op --samples 0 -j $(CHECK_JOBS) --out build/check/startup_op > build/check/startup_op.txt && $(PY) scripts/compare_startup.py build/check/startup_op.txt'

# The cap array's wiring beside each bank in signoff's extraction against the figure the compensation counts
# (boxbiq/block.py), within 10%; run after `signoff run`, which writes the extracted netlist.
check-wiring: | venv
	@$(STAGE) check-wiring $(PY) scripts/compare_wiring.py build/signoff/lp1m/netlists/lp1m.spice

# Netlists and layouts of the three cells by boxbiq build, one cell and stage a rule (boxbiq/build.py names
# each cell's layout steps). Both OTA cells are rendered from the one ota_fd template, each with its own sizing.
BOXBIQ := $(VENV)/bin/boxbiq
OTA_CELLS := lp1m_ota1 lp1m_ota2
CELLS := $(OTA_CELLS) lp1m
ENGINE ?= laygo2
NETLIST_SRC := boxbiq/build.py boxbiq/design.py boxbiq/sizing.py boxbiq/netlist/__init__.py
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/lp1m_bench.spice
OTA_NETLISTS := $(OTA_CELLS:%=build/netlist/%.spice)
netlists: $(NETLISTS)
build/netlist/%.spice: build/lp1m.json $(NETLIST_SRC) boxbiq/netlist/templates/%.spice.j2 | venv
	@$(STAGE) netlists $(BOXBIQ) build $< --cell $* --stage netlist
$(OTA_NETLISTS): build/netlist/%.spice: build/lp1m.json $(NETLIST_SRC) boxbiq/netlist/templates/ota_fd.spice.j2 | venv
	@$(STAGE) netlists $(BOXBIQ) build $< --cell $* --stage netlist
# The ac bench's replica sizes and R0 C0 (signoff/lp1m.toml, [spice] include), written with lp1m's netlist.
build/netlist/lp1m_bench.spice: build/lp1m.json $(NETLIST_SRC) boxbiq/netlist/templates/lp1m_bench.spice.j2 | venv
	@$(STAGE) netlists $(BOXBIQ) build $< --cell lp1m --stage netlist

# Views of lp1m: each is written into build/views and must equal its committed copy in views/, which
# `make views/NAME` renews. A view is one entry of VIEWS and its rule. The LEF is built below and compared
# by signoff's rebuilt check.
VIEWS := lp1m.sym
views: $(VIEWS:%=build/views/%) build/lef/lp1m.lef build/views/lp1m.osdi
	@$(STAGE) views bash -c 'status=0; for view in $(VIEWS); do diff -u views/$$view build/views/$$view || status=1; done; exit $$status'
build/views/lp1m.sym: build/netlist/lp1m.spice boxbiq/views/xschem_symbol.py scripts/xschem_symbol.py | venv
	@$(STAGE) xschem-sym $(PY) scripts/xschem_symbol.py $< -o $@
views/%: build/views/%
	cp $< $@

# Layout in two steps: the KLayout binary draws the templates from the kit's PCells (only it loads them),
# then laygo2 in the venv places and routes them and writes the cell through klayout.db.
LAYOUT_SRC := $(wildcard boxbiq/layout/*.py) $(NETLIST_SRC) $(wildcard boxbiq/netlist/templates/*.spice.j2)
GDS := $(CELLS:%=build/gds/%.gds)
TEMPLATES := $(CELLS:%=build/gds/%_templates.gds)
.SECONDARY: $(TEMPLATES)
gds: $(GDS)
build/gds/%_templates.gds: build/lp1m.json $(LAYOUT_SRC) | venv
	@$(STAGE) templates env KLAYOUT=$(KLAYOUT) $(BOXBIQ) build $< --cell $* --stage templates
build/gds/%.gds: build/lp1m.json build/gds/%_templates.gds $(LAYOUT_SRC) | venv
	@$(STAGE) layout $(BOXBIQ) build $< --cell $* --stage layout --engine $(ENGINE)
build/gds/lp1m.gds: $(OTA_CELLS:%=build/gds/%.gds)
# The floorplan figure of doc/lp1m.md, drawn with the klayout module of the venv.
doc/lp1m_layout.png: build/gds/lp1m.gds scripts/render_layout.py | venv
	$(PY) scripts/render_layout.py $< $@

# The Bode figure of the ac bench, from the run folders of the last `signoff run signoff/lp1m.toml`.
doc/lp1m_ac.png: scripts/plot_ac.py | venv
	$(PY) scripts/plot_ac.py -o $@

# The start-up waveform at tt, from the startup bench's run folder of the last `signoff run signoff/lp1m.toml`.
doc/lp1m_startup.png: scripts/plot_startup.py benches/post/startup_figures.py | venv
	$(PY) scripts/plot_startup.py -o $@

# The noise density at tt and ss_hot, from the noise bench's run folders of the last `signoff run signoff/lp1m.toml`.
doc/lp1m_noise.png: scripts/plot_noise.py scripts/noise_hand.py benches/post/noise_figures.py | venv
	$(PY) scripts/plot_noise.py -o $@

# The LEF abstract of lp1m, written by Magic from the GDS in its own folder (scripts/lef.tcl). views/lp1m.lef is
# its committed copy, which signoff's rebuilt check compares with the built one: `make views/lp1m.lef` renews it.
MAGIC := magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
lef: build/lef/lp1m.lef
build/lef/lp1m.lef: build/gds/lp1m.gds scripts/lef.tcl
	@mkdir -p build/lef/magic
	@$(STAGE) lef bash -c 'cd build/lef/magic && LEF_GDS=../../gds/lp1m.gds LEF_OUT=../lp1m.lef \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../scripts/lef.tcl < /dev/null > magic.log 2>&1; \
		status=$$?; grep "^lef.tcl" magic.log; [ $$status = 0 ] || tail -n 3 magic.log; exit $$status'
views/lp1m.lef: build/lef/lp1m.lef
	cp $< $@
signoff: lef

# gm/ID tables of the hv MOSFETs for the OTA sizing: swept once, again only when gmid.py or the kit's models change.
KIT_NGSPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
KIT_MODELS := $(KIT_NGSPICE)/.spiceinit $(KIT_NGSPICE)/osdi/psp103.osdi \
	$(addprefix $(KIT_NGSPICE)/models/,cornerMOShv.lib sg13g2_moshv_mod.lib sg13g2_moshv_parm.lib)
GMID_JOBS ?= $(shell nproc)
gmid: build/gmid/manifest.json
build/gmid/manifest.json: boxbiq/ota/gmid.py $(KIT_MODELS) | venv
	@$(STAGE) gmid $(PY) -m boxbiq.ota.gmid $(@D) --jobs $(GMID_JOBS)

# The Verilog-A model of lp1m for system simulation. views/lp1m.va is committed: `make va-params` writes it anew
# from the last `signoff run signoff/lp1m.toml`, and check-va compares it with that run.
# openvaf compiles for the host's CPU by default, so the target CPU is set to generic.
OPENVAF ?= openvaf
va: build/views/lp1m.osdi
build/views/lp1m.osdi: views/lp1m.va
	@mkdir -p $(@D)
	@$(STAGE) va $(OPENVAF) --target_cpu generic -o $@ $<
va-params: | venv
	$(PY) scripts/va_params.py

# The model in the ac, op and noise benches' own decks at tt against the extracted lp1m's figures of the last
# `signoff run signoff/lp1m.toml`: f0, Q, gain and supply current within 0.5%, noise within 1%, output common
# mode within 5 mV.
check-va: build/views/lp1m.osdi build/netlist/lp1m_bench.spice | venv
	@$(STAGE) check-va $(PY) scripts/compare_va.py --run build/check/va

# The project's own layout rules (rules/*.py) on the three cells; each exits non-zero on a violation or on an
# input it can't read. They add to the kit's deck, which signoff runs. The whole target has 2 minutes.
RULES := guard_ring latchup wide_space
RULES_GDS := $(CELLS:%=build/gds/%.gds)
RULES_BUDGET_S := 120
rules: $(RULES_GDS) | venv
	@$(STAGE) rules timeout $(RULES_BUDGET_S) bash -c 'status=0; for rule in $(RULES); do \
		$(STAGE) $$rule $(PY) rules/$$rule.py $(RULES_GDS) || status=1; done; exit $$status'

signoff: netlists gds
	@$(STAGE) signoff signoff run signoff/lp1m.toml

pytest: venv
	@$(STAGE) pytest $(PY) -m pytest -q

test: pytest
	@$(MAKE) --no-print-directory all rules check-design check-ota check-op check-noise check-startup check-wiring check-va

lock:
	rsync -rl --exclude pending $(LOCK_DIR)/ .

# Table 5.1.3 (Design B) of the thesis into the test fixture; the fixture is committed.
design-b-fixture: | venv
	$(PY) scripts/extract_design_b.py $(THESIS_TXT) -o tests/fixtures/design_b.csv

# The sens figure of the docs; it names the command, commit and date that made it.
doc/sens.png: boxbiq/sens.py scripts/plot_sens.py | venv
	$(PY) scripts/plot_sens.py

clean:
	rm -rf build
