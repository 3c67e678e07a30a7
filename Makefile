# lpf filter

PYTHON ?= python3
CONFIG := signoff/lpf.toml
CONFIGS := signoff/ota.toml signoff/lpf.toml
LIMITS := signoff/lpf.limits.toml signoff/lpf.toml
CORNER ?= tt
FILTER_BENCHES := filter_ac thd noise offset power startup startup_offset repower function
BLOCK_BENCHES := ota_dc ota_ac junction fbb buffer

.PHONY: all circuits test check signoff tt results blocks crossings budget kit-numbers clean

MODEL := build/ota.osdi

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
tt:
	@for bench in $(FILTER_BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
	$(PYTHON) -m analysis.results --limits $(LIMITS) --values $(foreach bench,$(FILTER_BENCHES),build/signoff/lpf.sim.$(bench)/spec/values.csv)

# table of the last whole sign-off run
results:
	$(PYTHON) -m analysis.results --limits $(LIMITS) --values build/signoff/lpf/spec/values.csv

blocks:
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

# start-up over supply ramps of 0.1, 1 and 10 ms at the extreme corners, outside CI, then its table
RAMPS := 1e-4,1e-3,1e-2
RAMP_CORNERS := ss_cold ff_hot

.PHONY: sweep-ramp
sweep-ramp: extraction
	@status=0; for corner in $(RAMP_CORNERS); do \
		echo "== startup_ramp at $$corner, ramps of $(RAMPS) s"; \
		signoff sim $(CONFIG) startup_ramp -j 1 --corner $$corner --at ramp=$(RAMPS) --out build/signoff/sweep_ramp.$$corner || status=1; \
	done; \
	$(PYTHON) -m analysis.settle $(foreach corner,$(RAMP_CORNERS),$(corner)=build/signoff/sweep_ramp.$(corner)) \
		--ramps $(RAMPS) --csv build/sweep_ramp.csv --rst build/sweep_ramp.rst || exit 1; exit $$status

budget:
	$(PYTHON) -m analysis.budget

kit-numbers:
	cd analysis && ngspice -b kit_devices.sp
	cd analysis && ngspice -b kit_leakage.sp

clean:
	rm -rf build
