# lpf filter

PYTHON ?= python3
CONFIG := signoff/lpf.toml
SWEEPS := sweeps/sweeps.toml
CONFIGS := signoff/ota.toml signoff/lpf.toml
LIMITS := signoff/lpf.limits.toml signoff/lpf.toml
CORNER ?= tt
FILTER_BENCHES := filter_ac thd noise offset power startup startup_offset startup_vcm_late repower function model
BLOCK_BENCHES := ota_dc ota_ac junction fbb buffer
SWEEP_CORNERS := tt,ss_cold,ff_hot,fs_cold,sf_hot
SWEEP_TEMPERATURES := -20,0,27,50,70,85
JOBS ?= 3

# inputs of the datasheet; an empty one leaves its section reading not run
RUN := build/signoff/lpf
OTA_RUN := build/signoff/ota
DATASHEET ?= doc/datasheet.rst
RUN_REVISION ?=
CROSSINGS_REVISION ?=
TEMPERATURE_SWEEP ?= build/sweep_temperature/temperature.csv
RAMP_SWEEP ?=
MODEL_THD_TABLE ?=
AMPLITUDE_SWEEP ?=
FREQUENCY_SWEEP ?=
DYNAMIC_RANGE ?=
AC_CURVES ?=
MODEL_SOURCE ?=
MODEL_PARAMETERS ?=
GRID_TABLE ?=

MODEL := build/ota.osdi

.PHONY: all circuits test check signoff tt results blocks crossings sweep-temperature datasheet budget kit-numbers clean

all: extraction
	$(PYTHON) circuits/make_ota_spm.py --check

# regenerate the testbench reference OTAs
circuits:
	$(PYTHON) circuits/make_ota_spm.py

# unit tests of the measurement and budget code
test:
	$(PYTHON) -m pytest tests

# the project's whole check: tests, then sign-off
check: test signoff

# Run every configuration, even after one fails, and fail at the end.
signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# filter testbenches at one corner, on the drawn OTA, then their table
tt: extraction
	@for bench in $(FILTER_BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
	$(PYTHON) -m analysis.results --limits $(LIMITS) --values $(foreach bench,$(FILTER_BENCHES),build/signoff/lpf.sim.$(bench)/spec/values.csv)

# table of the last whole sign-off run
results:
	$(PYTHON) -m analysis.results --limits $(LIMITS) --values build/signoff/lpf/spec/values.csv

blocks: extraction
	@for bench in $(BLOCK_BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# OTA layout, GDS for sign-off
.PHONY: layout extraction
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl

# compile the OTA model for ngspice
$(MODEL): model/ota.va
	mkdir -p build
	openvaf model/ota.va -o $@

# Extract the drawn OTA and merge its fingers, for the filter's testbenches.
# The model is built here too, because every sign-off run loads it, planted faults included.
extraction: layout $(MODEL)
	signoff extract signoff/ota.toml ota
	$(PYTHON) layout/merge_fingers.py build/extracted/ota.spice build/ota_merged.spice

# block testbenches at the crossings of the corners, outside CI, then their table
crossings: extraction
	@status=0; signoff run crossings/crossings.toml || status=$$?; \
	$(PYTHON) -m analysis.crossings build/signoff/crossings/spec/values.csv crossings/crossings.toml > build/crossings.rst || exit 1; \
	echo "wrote build/crossings.rst"; exit $$status

# filter_ac and thd over every process, R and C, supply end and temperature end, outside CI, then their table
# A measured miss makes signoff sim exit 1, and the target still passes, because the table marks and
# prints every miss. A point with no value, or a failure that no miss explains, fails the target.
GRID := crossings/grid.toml
GRID_SUPPLIES := 0.855,0.945
GRID_TEMPERATURES := 0,70
GRID_JOBS ?= 2

.PHONY: grid
grid: extraction
	@revision="$$(git describe --always --dirty)"; status=0; \
	signoff sim $(GRID) filter_ac thd --at vdd=$(GRID_SUPPLIES) --at temp=$(GRID_TEMPERATURES) \
		-j $(GRID_JOBS) --out build/signoff/grid || status=$$?; \
	$(PYTHON) -m analysis.grid build/signoff/grid/spec/values.csv --config $(GRID) \
		--ac-runs build/signoff/grid/spec/filter_ac \
		--supplies $(GRID_SUPPLIES) --temperatures $(GRID_TEMPERATURES) --revision "$$revision" \
		--status $$status --csv build/grid.csv --rst build/grid.rst

# start-up over supply ramps of 0.1, 1 and 10 ms at the extreme corners, outside CI, then its table
RAMPS := 1e-4,1e-3,1e-2
RAMP_CORNERS := ss_cold ff_hot fs_cold

.PHONY: sweep-ramp
sweep-ramp: extraction
	@status=0; revision="$$(git describe --always --dirty)"; for corner in $(RAMP_CORNERS); do \
		echo "== startup_ramp at $$corner, ramps of $(RAMPS) s"; \
		signoff sim $(SWEEPS) startup_ramp -j 1 --corner $$corner --at ramp=$(RAMPS) --out build/signoff/sweep_ramp.$$corner || status=1; \
	done; \
	$(PYTHON) -m analysis.settle $(foreach corner,$(RAMP_CORNERS),$(corner)=build/signoff/sweep_ramp.$(corner)) \
		--ramps $(RAMPS) --csv build/sweep_ramp.csv --rst build/sweep_ramp.rst --revision $$revision || exit 1; exit $$status

# f3db, passband gain and power from -20 to 85 C at three corners, outside CI
# A row that misses its limit at a swept point makes signoff sim exit non-zero. The target
# still passes when every point was measured, because the sweep reaches past the specified range.
sweep-temperature: extraction
	@mkdir -p build/sweep_temperature
	@status=0; signoff sim $(CONFIG) filter_ac power --corner $(SWEEP_CORNERS) --at temp=$(SWEEP_TEMPERATURES) --samples 0 \
		-j $(JOBS) --out build/sweep_temperature/signoff || status=$$?; \
	$(PYTHON) -m analysis.sweep_temperature build/sweep_temperature/signoff/spec/values.csv --limits $(LIMITS) \
		--corners $(SWEEP_CORNERS) --temperatures=$(SWEEP_TEMPERATURES) \
		--revision "$$(git describe --always --dirty)" --out build/sweep_temperature || exit 1; \
	if [ $$status -ne 0 ]; then \
		echo "signoff sim exited with status $$status with every point measured: a row missed its limit at a swept point (lines marked missed above)"; \
	fi

# threshold mismatch sensitivity of the schematic filter, outside CI
# signoff runs the one command bench on one core, and the bench runs SENSITIVITY_JOBS ngspice at a time.
SENSITIVITY_JOBS ?= 2
SENSITIVITY_RUN = build/sensitivity/signoff/spec/sensitivity/$(CORNER)

.PHONY: sensitivity
sensitivity:
	@mkdir -p build/sensitivity
	signoff sim sweeps/sensitivity.toml sensitivity --schematic --corner $(CORNER) -j 1 -D jobs=$(SENSITIVITY_JOBS) \
		-D revision="$$(git describe --always --dirty)" --out build/sensitivity/signoff
	cp $(SENSITIVITY_RUN)/sensitivity.csv build/sensitivity/sensitivity_$(CORNER).csv
	cp $(SENSITIVITY_RUN)/sensitivity.rst build/sensitivity/sensitivity_$(CORNER).rst
	@echo "wrote build/sensitivity/sensitivity_$(CORNER).csv and build/sensitivity/sensitivity_$(CORNER).rst"

# THD and dynamic-range sweeps on the OTA model, outside CI
# Each bench fits the model at its corner, so the tables name the revision the run started at.
# A sweep is refused until the model THD table exists, because its points are judged against it.
MODEL_THD := build/model_thd/model_thd.csv
MODEL_RUN ?= build/signoff/lpf
MODEL_RUN_REVISION ?=

define model_sweep
	@mkdir -p build/$(1)
	@revision=$$(git describe --always --dirty); status=0; \
	signoff sim $(SWEEPS) $(1) --corner $(SWEEP_CORNERS) -j $(JOBS) --out build/$(1)/signoff || status=$$?; \
	$(PYTHON) -m analysis.sweep_tables $(2) build/$(1)/signoff --corners $(SWEEP_CORNERS) --revision "$$revision" \
		$(3) --out build/$(1) || exit 1; \
	if [ $$status -ne 0 ]; then echo "signoff sim exited with status $$status"; fi; exit $$status
endef

define needs_model_thd
	@test -f $(MODEL_THD) || { echo "$(MODEL_THD) is missing: run make model-thd first"; exit 1; }
endef

.PHONY: model-thd sweep-amplitude sweep-frequency dynamic-range model-curves
model-thd: extraction
	$(call model_sweep,model_thd,thd)

sweep-amplitude: extraction
	$(needs_model_thd)
	$(call model_sweep,sweep_amplitude,amplitude,--reference $(MODEL_THD))

sweep-frequency: extraction
	$(needs_model_thd)
	$(call model_sweep,sweep_frequency,frequency,--reference $(MODEL_THD))

dynamic-range: extraction
	$(needs_model_thd)
	$(call model_sweep,dynamic_range,dynamic-range,--reference $(MODEL_THD))

# AC curves and fitted cards of the model bench in a whole sign-off run
# Name the run with MODEL_RUN_REVISION=..., or in the revision file beside the run's folder.
model-curves:
	$(PYTHON) -m analysis.sweep_tables curves $(MODEL_RUN) --corners $(SWEEP_CORNERS) --out build/model_curves \
		$(if $(MODEL_RUN_REVISION),--revision $(MODEL_RUN_REVISION),--revision-file $(dir $(MODEL_RUN))revision)

# datasheet from a whole sign-off run of both configurations
# Name the run with RUN_REVISION=..., or in build/signoff/revision, and the crossings run with CROSSINGS_REVISION=...
datasheet:
	$(PYTHON) -m analysis.datasheet --out $(DATASHEET) \
		$(if $(RUN_REVISION),--revision $(RUN_REVISION),--revision-file build/signoff/revision) \
		--values $(RUN)/spec/values.csv --limits $(LIMITS) \
		--ota-values $(OTA_RUN)/spec/values.csv --ota-config signoff/ota.toml \
		--pending signoff/pending --circuit circuits/lpf.sp \
		--startup-wave $(RUN)/spec/startup/ss_cold/tran.txt --layout-picture doc/ota_layout.png \
		--repower $(RUN)/spec/repower --band-ac $(RUN)/spec/filter_ac \
		$(if $(CROSSINGS_REVISION),--crossings build/signoff/crossings/spec/values.csv --crossings-revision $(CROSSINGS_REVISION)) \
		$(if $(TEMPERATURE_SWEEP),--temperature $(TEMPERATURE_SWEEP)) \
		$(if $(RAMP_SWEEP),--ramp $(RAMP_SWEEP)) \
		$(if $(MODEL_THD_TABLE),--model-thd $(MODEL_THD_TABLE)) \
		$(if $(AMPLITUDE_SWEEP),--amplitude $(AMPLITUDE_SWEEP)) \
		$(if $(FREQUENCY_SWEEP),--frequency $(FREQUENCY_SWEEP)) \
		$(if $(DYNAMIC_RANGE),--dynamic-range $(DYNAMIC_RANGE)) \
		$(if $(AC_CURVES),--ac-curves $(AC_CURVES)) \
		$(if $(MODEL_SOURCE),--model $(MODEL_SOURCE)) \
		$(if $(MODEL_PARAMETERS),--model-parameters $(MODEL_PARAMETERS)) \
		$(if $(GRID_TABLE),--grid $(GRID_TABLE))

budget:
	$(PYTHON) -m analysis.budget

kit-numbers:
	cd analysis && ngspice -b kit_devices.sp
	cd analysis && ngspice -b kit_leakage.sp

clean:
	rm -rf build
