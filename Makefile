PYTHON    ?= python3
JOBS      ?= 2
STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL      := build/ctrl
GMID      := build/gmid
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS   := typ slow_hot slow_cold fast_cold
GMID_DEPS := spice/lna_bias.sp lna/gmid.py lna/fingers.py lna/floorplan.py lna/units.py lna/ngspice.py lna/raw.py signoff/lna.limits.toml
BUFFER_DEPS := lna/buffer.py $(GMID_DEPS) spice/lna_buf.sp spice/lna_det.sp spice/lna_rf.sp
BENCHES   := rf testpath power startup top_rx top_test model ctrl
LAYOUTS   := $(patsubst %,build/layout/%.gds,lna_core lna_bias lna_buf lna_det lna_tmux)
EXTRACTED := $(LAYOUTS:build/layout/%.gds=build/extracted/%_merged.spice)
REGROUPED := build/extracted/lna_core_regrouped.spice build/extracted/lna_core_wiring_regrouped.sp

export TMPDIR ?= /tmp

.PHONY: all build tables sizing ctrl flow model records datasheet-records fingers layout extracted wiring plots rules typ test check crossings clean

all: build typ

build: tables ctrl model layout extracted

# GM/ID TABLES
tables: $(CORNERS:%=$(GMID)/%.npz) $(CORNERS:%=$(GMID)/%_buffer.npz)

$(GMID)/%.npz: $(GMID_DEPS)
	$(PYTHON) -m lna.gmid --out $(GMID) --corner $*

# BUFFER INPUT ADMITTANCE, in both states
$(GMID)/%_buffer.npz: $(BUFFER_DEPS)
	$(PYTHON) -m lna.buffer --out $(GMID) --corner $*

# FIREFLY SIZING, rewrites the committed result
sizing: tables
	$(PYTHON) -m lna.search --tables $(GMID) --out sizing/lna_sizes.json

# FINGER-SPLIT CORE, committed beside its generator
fingers: spice/lna_core_fingers.sp

spice/lna_core_fingers.sp: spice/lna_core.sp scripts/finger_split.py lna/fingers.py lna/floorplan.py lna/units.py
	$(PYTHON) scripts/finger_split.py spice/lna_core.sp --out $@

# LAYOUTS, never committed
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py layout/kit.py layout/mos.py layout/route.py lna/layers.py lna/units.py
	$(PYTHON) layout/$*.py $@

# EXTRACTED BLOCKS, with equal parallel fingers joined by m for the benches of lna.toml
extracted: $(EXTRACTED) $(REGROUPED)

build/extracted/%_merged.spice: build/layout/%.gds scripts/merge_fingers.py signoff/%.toml
	signoff extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice --out $@

# The core's M2 gates are split from Cvcas's plate to take their drawn gate resistance.
build/extracted/lna_core_merged.spice: build/layout/lna_core.gds scripts/merge_fingers.py scripts/split_gate.py signoff/lna_core.toml spice/lna_core_wiring.sp
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) scripts/split_gate.py build/extracted/lna_core.spice --wiring spice/lna_core_wiring.sp \
		--out build/extracted/lna_core_split.spice
	$(PYTHON) scripts/merge_fingers.py build/extracted/lna_core_split.spice --out $@

# EXTRACTED CORE IN ITS DRAWN UNITS, with the gate wiring that the RF card does not see
$(REGROUPED) &: build/extracted/lna_core_merged.spice spice/lna_core.sp spice/lna_core_wiring.sp scripts/regroup_fingers.py scripts/split_gate.py
	$(PYTHON) scripts/regroup_fingers.py build/extracted/lna_core.spice --schematic spice/lna_core.sp \
		--out build/extracted/lna_core_units.spice \
		--wiring spice/lna_core_wiring.sp --wiring-out build/extracted/lna_core_wiring_regrouped.sp
	$(PYTHON) scripts/split_gate.py build/extracted/lna_core_units.spice --wiring build/extracted/lna_core_wiring_regrouped.sp \
		--out build/extracted/lna_core_regrouped.spice

# DRAWN WIRING RESISTANCE OF THE CORE, committed beside its generator
wiring: spice/lna_core_wiring.sp

spice/lna_core_wiring.sp: layout/lna_core.py layout/kit.py layout/mos.py lna/floorplan.py
	$(PYTHON) layout/lna_core.py --wiring $@

# LAYOUT AND DATASHEET PLOTS, committed
# The datasheet's curves are drawn from the committed records alone; make datasheet-records reruns them.
DATASHEET_PLOTS := $(patsubst %,doc/datasheet_%.png,s21 s11 nf pad rise release)
DATASHEET_RECORDS := $(patsubst %,doc/records/%.csv,datasheet_sweep datasheet_rise datasheet_release model_pad)

plots: $(LAYOUTS:build/layout/%.gds=doc/%.png) $(DATASHEET_PLOTS)

$(DATASHEET_PLOTS) &: $(DATASHEET_RECORDS) scripts/plot_datasheet.py
	$(PYTHON) scripts/plot_datasheet.py --out doc

doc/%.png: build/layout/%.gds scripts/plot_layout.py
	$(PYTHON) scripts/plot_layout.py $< $@

# VERILOG-A MODEL
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	mkdir -p build/model
	openvaf $< -o $@

# CONTROL LOGIC
ctrl: $(CTRL)/lna_ctrl.sp $(CTRL)/lna_ctrl_cosim.vvp $(CTRL)/cells_icarus.v

$(CTRL)/lna_ctrl_syn.v $(CTRL)/lna_ctrl_syn.json: rtl/lna_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p $(CTRL)
	CTRL_OUT=$(CTRL) yosys -q -c scripts/synth_ctrl.tcl -l $(CTRL)/synth.log

$(CTRL)/lna_ctrl.sp: $(CTRL)/lna_ctrl_syn.json scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

$(CTRL)/cells_icarus.v: scripts/icarus_cells.py
	mkdir -p $(CTRL)
	$(PYTHON) scripts/icarus_cells.py $(STDCELL)/verilog/sg13g2_stdcell.v $@

$(CTRL)/lna_ctrl_cosim.vvp: benches/ctrl_cosim.v $(CTRL)/lna_ctrl_syn.v $(CTRL)/cells_icarus.v
	iverilog -g2012 -s lna_ctrl_cosim -o $@ $^ $(STDCELL)/verilog/sg13g2_udp.v

# STOCK OPENROAD FLOW OF THE LOGIC, work in build/flow
flow:
	bash scripts/flow_ctrl.sh

# TYPICAL RESULTS
typ: build
	@for bench in $(BENCHES); do signoff sim signoff/lna.toml $$bench --corner typ || exit 1; done

# TESTS AND SIGN-OFF
test: build
	$(PYTHON) -m pytest -q tests

check: test rules
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# CROSSINGS OF THE SPECIFICATION'S RANGES, outside CI, rewrites doc/crossings_table.rst
crossings: build fingers
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

# LONG RECORDS ON THE MODEL, outside CI, rewrite doc/records/model_*.csv
records: build
	$(PYTHON) scripts/model_records.py --jobs $(JOBS)

# CURVES OF THE DATASHEET, outside CI, rewrite doc/records/datasheet_*.csv
datasheet-records: build
	$(PYTHON) scripts/datasheet_records.py --jobs $(JOBS)

# LATCH-UP AND WIDE-METAL SPACING OF THE DRAWN BLOCKS
rules: layout
	$(PYTHON) -m lna.rules $(LAYOUTS)

clean:
	rm -rf build
