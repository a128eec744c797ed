IVERILOG  ?= iverilog
VERILATOR ?= verilator
YOSYS     ?= yosys

BUILD_DIR := build
RTL_BUILD := $(BUILD_DIR)/rtl

CAL_TOP       := puktrim_cal
CAL_SOURCES   := rtl/puktrim_cal.sv
COSIM_TOP     := puktrim_cal_cosim
COSIM_SOURCES := $(CAL_SOURCES) rtl/puktrim_cal_cosim.sv
COSIM_VVP     := $(RTL_BUILD)/$(COSIM_TOP).vvp
CAL_BENCHES   := puktrim_cal_tb puktrim_cal_reset_tb

.PHONY: build lint rtl-bench

build: $(COSIM_VVP) layout

$(COSIM_VVP): $(COSIM_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s $(COSIM_TOP) -o $@ $(COSIM_SOURCES)

$(RTL_BUILD):
	mkdir -p $@

lint:
	$(IVERILOG) -g2012 -Wall -s $(COSIM_TOP) -o /dev/null $(COSIM_SOURCES)
	set -e; for bench in $(CAL_BENCHES); do $(IVERILOG) -g2012 -Wall -s $$bench -o /dev/null $(CAL_SOURCES) benches/rtl/$$bench.sv; done
	$(VERILATOR) --lint-only -Wall --top-module $(COSIM_TOP) $(COSIM_SOURCES)
	$(YOSYS) -q -p "read_slang $(CAL_SOURCES); synth -top $(CAL_TOP); check -assert"

rtl-bench:
	bash benches/rtl/run.sh

# LAYOUT
# The kit's PCells load only inside KLayout, with KLAYOUT_PATH on the kit.
KLAYOUT   ?= klayout
PDK_ROOT  ?= /opt/pdk
GDS_DIR   := $(BUILD_DIR)/gds
CORE_CELLS := puktrim_ota puktrim_cmfb_amp puktrim_trim_dac puktrim_trim_ref
CORE_GDS   := $(CORE_CELLS:%=$(GDS_DIR)/%.gds)
CORE_PNG   := $(CORE_CELLS:%=doc/%_layout.png)

.PHONY: layout rules snapshots

layout: $(CORE_GDS)

# The kit's PCell library writes fixed-name files into the temporary folder and deletes them,
# so each drawing gets a folder of its own to avoid a clash with another drawing at the same time.
$(CORE_GDS) &: layout/puktrim_core.py $(CORE_CELLS:%=cells/%.spice)
	scratch=$$(mktemp -d) && \
	  TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/puktrim_core.py; \
	  status=$$?; rm -rf $$scratch; exit $$status

rules: layout
	$(PYTHON) layout/rules.py --check $(CORE_GDS)

snapshots: layout
	set -e; for cell in $(CORE_CELLS); do \
	  $(KLAYOUT) -zz -rd gds=$(GDS_DIR)/$$cell.gds -rd png=doc/$${cell}_layout.png -r layout/snapshot.py; \
	done

# SIMULATION AND TESTS
SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)

.PHONY: sim test

# Signoff refuses a single sample, so sim runs two draws of a seed with a real raw offset. The bench
# offset is calibrated on the nominal draw.
SIM_SEED   ?= 2
SIM_OFFSET ?= 0.008
SIM_DIR    := $(BUILD_DIR)/signoff/sim

sim: build
	@mkdir -p $(BUILD_DIR)/signoff
	@echo "signoff runs at tt, output in $(SIM_DIR).log"
	@$(SIGNOFF) sim signoff/puktrim.toml system --corner tt --samples 2 --seed $(SIM_SEED) --out $(SIM_DIR) -j 2 > $(SIM_DIR).log 2>&1 || true
	@$(SIGNOFF) sim signoff/puktrim.toml calibrate_offset --corner tt --at vos=$(SIM_OFFSET) --out $(SIM_DIR)-offset >> $(SIM_DIR).log 2>&1 || true
	@$(PYTHON) scripts/sim_summary.py $(SIM_DIR) --offset-folder $(SIM_DIR)-offset --corner tt --seed $(SIM_SEED) --samples 2 --offset $(SIM_OFFSET)

test: build
	$(PYTHON) -m pytest -q
	$(MAKE) rules
	set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do $(SIGNOFF) run $$config; done

# CROSSINGS AND DRIFT
.PHONY: crossings recalibration

crossings: $(COSIM_VVP) layout
	$(PYTHON) scripts/crossings.py -j 2

# A stored code replayed from -20 to 85 C: mismatch draws and bench offsets of -12, -6, +6 and +12 mV,
# calibrated at each corner's own temperature.
RECAL_CORNERS ?= tt ss_cold ff_hot
RECAL_SAMPLES ?= 5
RECAL_SEED    ?= 0
RECAL_JOBS    ?= 2

recalibration: $(COSIM_VVP) layout
	$(PYTHON) scripts/recalibration.py document --corners $(RECAL_CORNERS) --samples $(RECAL_SAMPLES) --seed $(RECAL_SEED) -j $(RECAL_JOBS)

# RUN TIME OF THE DRAWN TRIM
# Outside CI: system at tt with the trim cells extracted and from their schematics, started together.
.PHONY: runtime

runtime: $(COSIM_VVP) layout
	$(PYTHON) scripts/runtime.py

# MISMATCH SWEEP
# Outside CI: the system bench over 30 draws at each corner and the recorded draw, about an hour at -j 2.
MISMATCH_CORNERS ?= tt ss_cold ff_hot
MISMATCH_SAMPLES ?= 30
MISMATCH_SEED    ?= 7
MISMATCH_JOBS    ?= 2

.PHONY: mismatch

mismatch: $(COSIM_VVP) layout
	$(PYTHON) scripts/mismatch.py $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) --seed $(MISMATCH_SEED) -j $(MISMATCH_JOBS)

# MODEL RECORDS
# Outside CI: the model bench once at each corner, then long charge-amplifier records from the model.
.PHONY: records

records: $(COSIM_VVP) layout matplotlib
	$(PYTHON) scripts/records.py --seed 1 -j 1

# CONTROLLER FLOW
.PHONY: flow

flow:
	bash flow/run.sh

# DATASHEET PLOTS
# The offset plot reads the mismatch run folders, so make mismatch must have run in this checkout.
.PHONY: plots

plots: $(COSIM_VVP) layout matplotlib
	$(PYTHON) scripts/plots.py --seed $(SIM_SEED)

# The plots need matplotlib, which CI does not use.
.PHONY: matplotlib

matplotlib:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
