# tick-steer build, benches and sign-off

SEED   ?= 3
RANGE  ?= hi
CONFIG := signoff/tick_steer.toml
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all typ trim test unit stimulus nodesets logic-check logic-power logic-power-check model-test agree-check clean

all: build/ts_logic_cosim.so build/ts_logic_cells.spice build/ts_dac_model_tb.vvp stimulus

include rtl/logic.mk
include rtl/model.mk
include doc/datasheet.mk
include flow/flow.mk

stimulus: build/stimulus/ramp.vec

build/stimulus/ramp.vec: scripts/stimulus.py
	$(PYTHON) scripts/stimulus.py build/stimulus

# whole DAC at the typical corner, 64-code ramp
typ: all
	signoff sim $(CONFIG) ramp --corner typ | tee build/typ.log
	$(PYTHON) scripts/plot.py ramp build/signoff/tick_steer.sim.ramp/spec/ramp/typ build/ramp_typ.png

# trim state machine on the transistors, one mismatch sample
trim: all
	$(PYTHON) scripts/trim.py --seed $(SEED) --range $(RANGE)

# operating-point guesses for the static benches, from their runs at the three corners
NODESET_BENCHES := fs psr settle
NODESET_DIR := build/nodesets

nodesets: all
	signoff sim $(CONFIG) $(NODESET_BENCHES) --corner typ,slow,fast --out $(NODESET_DIR)
	for bench in $(NODESET_BENCHES); do \
	  $(PYTHON) scripts/nodesets.py benches/nodesets/$$bench.ns $(NODESET_DIR)/spec/$$bench || exit 1; \
	done
	signoff sim $(CONFIG) nodvdd --corner typ,slow,fast --out $(NODESET_DIR)_nodvdd
	$(PYTHON) scripts/nodesets.py --raw nodvdd_start_1.raw --range1 nodvdd_start_0.raw \
		benches/nodesets/nodvdd.ns $(NODESET_DIR)_nodvdd/spec/nodvdd
	signoff sim $(CONFIG) sense --corner typ,slow,fast --samples 2 --out $(NODESET_DIR)_sense
	$(PYTHON) scripts/nodesets.py benches/nodesets/sense.ns $(NODESET_DIR)_sense/spec/sense
	rm -f benches/nodesets/model.ns benches/nodesets/model_sense.ns
	-TS_MODEL_OPERATING_POINT=1 signoff sim $(CONFIG) model --corner typ,slow,fast --samples 2 --out $(NODESET_DIR)_model
	$(PYTHON) scripts/nodesets.py --deck currents0.sp benches/nodesets/model.ns $(NODESET_DIR)_model/spec/model
	$(PYTHON) scripts/nodesets.py --deck sense0.sp --raw op_sense.raw --range1 op_sense_range1.raw \
		benches/nodesets/model_sense.ns $(NODESET_DIR)_model/spec/model

# logic's Liberty power over the power bench's window
LOGIC_POWER_DIR := build/logic_power
LOGIC_CHECK_DIR := build/logic_power_check
KIT_NGSPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

build/ts_logic_cells.v: build/ts_logic_cells.spice ;

logic-power: build/ts_logic_cells.v stimulus
	$(PYTHON) scripts/logic_power.py logic --folder $(LOGIC_POWER_DIR)

# The logic alone as kit-cell transistors over 200 ns of the sine, against its Liberty figure for
# the same 200 ns. It takes about an hour of CPU, so it stays out of make test.
logic-power-check: build/ts_logic_cells.spice build/ts_logic_cells.v stimulus
	rm -rf $(LOGIC_CHECK_DIR)
	mkdir -p $(LOGIC_CHECK_DIR)
	cp build/stimulus/power.vec $(LOGIC_CHECK_DIR)/
	printf 'set num_threads=1\nset ng_nomodcheck\nsetcs sourcepath = ( $$sourcepath %s %s )\n' \
		$(KIT_NGSPICE)/models $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice > $(LOGIC_CHECK_DIR)/.spiceinit
	for model in $(KIT_NGSPICE)/osdi/*.osdi; do echo "osdi $$model" >> $(LOGIC_CHECK_DIR)/.spiceinit; done
	cd $(LOGIC_CHECK_DIR) && ngspice -b $(CURDIR)/benches/logic_power_check.sp > run.log 2>&1
	grep -E '^(logic_cells_mw|clock_rise_ns|Total analysis time)' $(LOGIC_CHECK_DIR)/run.log
	$(PYTHON) scripts/logic_power.py logic --folder $(LOGIC_CHECK_DIR)/liberty --window 3.25e-7 5.25e-7

# the model bench over 16 mismatch samples at three corners, with DNL and INL against code
MODEL_TEST_DIR := build/model_test
JOBS ?= 4

model-test: all
	signoff sim $(CONFIG) model --corner typ,slow,fast --samples 16 -j $(JOBS) --out $(MODEL_TEST_DIR) \
		| tee build/model_test.log
	$(PYTHON) scripts/plot_model.py $(MODEL_TEST_DIR)/spec/model doc/model_dnl_inl.png

# the agreement against a true transistor sweep of the codes, on one run of make model-test; each
# code flips level shifters, so it takes about 20 CPU minutes and stays out of make test
AGREE_RUN ?= $(MODEL_TEST_DIR)/spec/model/typ_sample_1

agree-check:
	$(PYTHON) scripts/agree_check.py $(AGREE_RUN)

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, then the open items; build/signoff/run.txt names the run for the
# datasheet, with the tree's state taken before the runs
test: all unit model-check build/extracted/ts_array_merged.spice
	@rm -f build/signoff/run.txt; \
	commit=$$(git rev-parse HEAD 2>/dev/null); \
	if [ -z "$$(git status --porcelain 2>/dev/null)" ]; then tree=clean; else tree=modified; fi; \
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	if [ -n "$$commit" ]; then \
	  printf 'commit %s\ndate %s\ntree %s\n' "$$commit" "$$(date -u -Iseconds)" "$$tree" > build/signoff/run.txt; \
	fi; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# drawn current-source array: GDS and placement picture, then extraction and its sign-off
.PHONY: layout extract
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/layout/ts_array.gds

build/layout/ts_array.gds: layout/ts_array.py
	$(KLAYOUT_ENV) klayout -zz -r layout/ts_array.py

# the extraction with its parallel fingers merged and its drain coupling lumped to ground, which every whole-DAC bench simulates
build/extracted/ts_array_merged.spice: build/layout/ts_array.gds scripts/merge_extracted.py
	signoff extract signoff/ts_array.toml ts_array
	$(PYTHON) scripts/merge_extracted.py build/extracted/ts_array.spice $@

extract: build/extracted/ts_array_merged.spice
	signoff run signoff/ts_array.toml
