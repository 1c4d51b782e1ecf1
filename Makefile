# Rancap build

VENV := build/venv
PYTHON := $(VENV)/bin/python
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
BENCHES := ota stability frontend gain inl offset offset_unequal wake powerdown active noise ota_cm vref bias model

.PHONY: all rtl test typical signoff chain chain-corners crossing clean logic flow plots

all: rtl

$(VENV)/ready:
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check "numpy>=1.26" "pytest>=7"
	touch $@

rtl: build/rtl/sequencer.vvp build/rtl/sequencer_gates.spice

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/stdcell_typ.lib: $(STDCELL_LIB)
	mkdir -p build/rtl
	cp $< $@

build/rtl/sequencer_gates.json: rtl/sequencer.sv scripts/synth_sequencer.ys build/rtl/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log scripts/synth_sequencer.ys

build/rtl/sequencer_gates.spice: build/rtl/sequencer_gates.json scripts/netlist_spice.py $(VENV)/ready
	$(PYTHON) scripts/netlist_spice.py $< $(STDCELL_SPICE) $@

test: rtl $(VENV)/ready
	$(PYTHON) -m pytest -v

typical: rtl layout
	@for bench in $(BENCHES); do signoff sim signoff/rancap.toml $$bench --corner tt || exit 1; done

signoff: rtl layout
	signoff run signoff/rancap.toml

# The whole chain over one filter time constant takes 126 to 162 CPU minutes a run, so it runs here, not in CI.
chain: rtl layout
	signoff sim benches/long.toml chain --corner $(or $(CORNER),tt)

# The chain in its three variants at the four corners, side by side
chain-corners: rtl layout
	scripts/chain_corners.sh

# Each block's shortest bench at the crossing corners, outside CI
CROSSING_BENCHES := clock ota ota_cm stability vref bias frontend offset gain trim trim_caps
CROSSING_CORNERS := ss_cold_hv ff_hot_lv ff_hot_rc_high ss_cold_rc_low
crossing: rtl layout
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossing.toml $$bench --corner $$corner || exit 1; done; done

# matplotlib is imported by the model's plots only, so it gets a stamp of its own
$(VENV)/plots: $(VENV)/ready
	$(PYTHON) -m pip install --quiet --disable-pip-version-check "matplotlib>=3.8"
	touch $@

# Model records at one corner (CORNER=tt by default), outside CI
# The bench runs under the venv's python, so that it finds matplotlib, and
# writes its PNGs to build/plots/CORNER.
plots: $(VENV)/plots layout
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim benches/long.toml model_records --corner $(or $(CORNER),tt)

# Sequencer testbench and reset test, on the RTL and the gate netlist
logic: rtl
	tests/logic/run_logic.sh

# Sequencer through the stock OpenROAD flow, with DRC and slack
flow:
	scripts/flow_sequencer.sh

clean:
	rm -rf build

# The front-end core, drawn on the kit's PCells
# Its extracted netlist has one device for every finger and dummy, four times
# the schematic's count, so the simulations take Magic's netlist with the
# parallel fingers merged and the shorted dummies dropped.
.PHONY: layout gds
layout: gds gds-fe-caps
	signoff extract signoff/ota_fc.toml -D merged= ota_fc
	python3 scripts/merge_fingers.py build/extracted/ota_fc.spice build/layout/ota_fc_merged.spice
	signoff extract signoff/fe_caps.toml fe_caps

# Give each KLayout run a temp folder of its own and remove it afterwards. The
# kit's PCell library writes each module it preprocesses to the temp folder
# under a fixed name and deletes it after loading, so two builds on one machine
# that share /tmp can delete each other's modules.
DRAW_OTA_FC = scratch=$$(mktemp -d "$${TMPDIR:-/tmp}/rancap-klayout.XXXXXX") && \
	TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/layout_ota_fc.py

gds:
	$(DRAW_OTA_FC); status=$$?; rm -rf "$$scratch"; exit $$status

# The front-end capacitors, drawn the same way; the script stops if paired centroids differ
DRAW_FE_CAPS = scratch=$$(mktemp -d "$${TMPDIR:-/tmp}/rancap-klayout.XXXXXX") && \
	TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/layout_fe_caps.py

.PHONY: gds-fe-caps
gds-fe-caps:
	$(DRAW_FE_CAPS); status=$$?; rm -rf "$$scratch"; exit $$status

# The layout picture of the README and the datasheet, drawn by the same script
.PHONY: layout-picture
layout-picture:
	$(DRAW_OTA_FC) -rd image=doc/ota_fc_layout.png; status=$$?; rm -rf "$$scratch"; exit $$status
	$(DRAW_FE_CAPS) -rd image=doc/fe_caps_layout.png; status=$$?; rm -rf "$$scratch"; exit $$status
