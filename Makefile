# boxbiq: `make` builds every netlist and layout from source and runs the sign-off;
# `make test` runs the tests, then the same.
SHELL := /bin/bash
VENV := .venv
PY := $(VENV)/bin/python
STAGE := scripts/stage
KLAYOUT := klayout
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# The lock's source; only `make lock` reads it, never CI.
LOCK_DIR ?= ../shared/lock
# The MFB GB-compensation thesis as text; only `make design-b-fixture` reads it, never CI.
THESIS_TXT ?= ../shared/references/gain-bandwidth-compensation-of-mfb-lowpass-thesis.txt

.PHONY: all venv design check-design check-ota netlists gds signoff test pytest lock design-b-fixture gmid clean
.DELETE_ON_ERROR:

all: design signoff

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml constraints.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -c constraints.txt -e '.[test]'
	touch $@

# The design JSON of lp1m: synth, then ota (sizing from the gm/ID tables, compensation for its GB at tt).
# designs/lp1m.json is its committed copy: `make designs/lp1m.json` renews it; `make check-design` compares.
SYNTH_LP1M := --topo tow-thomas --shape lp --f0 1MHz --q 0.707 --diff --load-c 1p --load-r 20k
SYNTH_SRC := $(wildcard boxbiq/*.py boxbiq/theory/*.py)
design: build/lp1m.json
build/lp1m.synth.json: $(SYNTH_SRC) | venv
	@$(STAGE) synth $(VENV)/bin/boxbiq synth $(SYNTH_LP1M) -o $@
build/lp1m.json: build/lp1m.synth.json build/gmid/manifest.json boxbiq/ota/size.py | venv
	@$(STAGE) ota $(VENV)/bin/boxbiq ota $< --corners tt,ss,ff --tables build/gmid -o $@
designs/lp1m.json: build/lp1m.json
	cp $< $@
check-design: build/lp1m.json | venv
	@$(STAGE) check-design $(PY) scripts/compare_design.py designs/lp1m.json build/lp1m.json
# The sizing's predicted GB and phase margin against the ota_char bench on the schematic at tt, within 15%.
check-ota: build/lp1m.json build/netlist/ota_fd.spice | venv
	@mkdir -p build/check
	@$(STAGE) check-ota bash -c 'signoff sim signoff/lp1m.toml ota_char --schematic --corner tt > build/check/ota_char_tt.txt && $(PY) scripts/compare_ota.py build/lp1m.json build/check/ota_char_tt.txt'

NETLISTS := build/netlist/ota_fd.spice
netlists: $(NETLISTS)
build/netlist/ota_fd.spice: build/lp1m.json boxbiq/netlist/__init__.py boxbiq/netlist/templates/ota_fd.spice.j2 | venv
	@$(STAGE) netlists $(PY) -m boxbiq.netlist $< $@

# Layout in two steps: the KLayout binary draws the templates from the kit's PCells (only it loads them),
# then laygo2 in the venv places and routes them and writes the cell through klayout.db.
LAYOUT_SRC := $(wildcard boxbiq/layout/*.py) boxbiq/netlist/__init__.py boxbiq/netlist/templates/ota_fd.spice.j2
GDS := build/gds/ota_fd.gds build/gds/lp1m.gds
gds: $(GDS)
build/gds/ota_fd_templates.gds: build/lp1m.json $(LAYOUT_SRC)
	@mkdir -p $(@D)
	@$(STAGE) templates $(KLAYOUT) -zz -r boxbiq/layout/klayout_templates.py -rd sizing=$< -rd out=$@
build/gds/ota_fd.gds: build/lp1m.json build/gds/ota_fd_templates.gds $(LAYOUT_SRC) | venv
	@$(STAGE) layout $(PY) -m boxbiq.layout $< $@
# lp1m: its own templates (the block section's passives and bias rows), then the whole block round two ota_fd.
LP1M_SRC := $(LAYOUT_SRC) boxbiq/netlist/templates/lp1m.spice.j2
build/gds/lp1m_templates.gds: build/lp1m.json $(LP1M_SRC)
	@mkdir -p $(@D)
	@$(STAGE) templates-lp1m $(KLAYOUT) -zz -r boxbiq/layout/lp1m_templates.py -rd sizing=$< -rd out=$@
build/gds/lp1m.gds: build/lp1m.json build/gds/lp1m_templates.gds build/gds/ota_fd.gds $(LP1M_SRC) | venv
	@$(STAGE) layout-lp1m $(PY) -m boxbiq.layout.lp1m $< $@
# The floorplan figure of doc/lp1m.md, drawn with the klayout module of the venv.
doc/lp1m_layout.png: build/gds/lp1m.gds scripts/render_layout.py | venv
	$(PY) scripts/render_layout.py $< $@

# gm/ID tables of the hv MOSFETs for the OTA sizing: swept once, again only when gmid.py or the kit's models change.
KIT_NGSPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
KIT_MODELS := $(KIT_NGSPICE)/.spiceinit $(KIT_NGSPICE)/osdi/psp103.osdi \
	$(addprefix $(KIT_NGSPICE)/models/,cornerMOShv.lib sg13g2_moshv_mod.lib sg13g2_moshv_parm.lib)
GMID_JOBS ?= $(shell nproc)
gmid: build/gmid/manifest.json
build/gmid/manifest.json: boxbiq/ota/gmid.py $(KIT_MODELS) | venv
	@$(STAGE) gmid $(PY) -m boxbiq.ota.gmid $(@D) --jobs $(GMID_JOBS)

signoff: netlists gds
	@$(STAGE) signoff signoff run signoff/lp1m.toml

pytest: venv
	@$(STAGE) pytest $(PY) -m pytest -q

test: pytest
	@$(MAKE) --no-print-directory all check-design check-ota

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
