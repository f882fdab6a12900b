# Real-number model: its own check and the trim bench around ts_logic

MODEL_RTL := rtl/ts_dac_model.sv
MODEL_CHECK_PARAMS := tests/cases/model_params_check.txt
MODEL_CHECK_DIR := build/model_check

.PHONY: model-check

build/ts_dac_model_check.vvp: tb/ts_dac_model_check.sv tb/check.svh $(MODEL_RTL)
	mkdir -p build
	iverilog -g2012 -Wall -I tb -o $@ tb/ts_dac_model_check.sv $(MODEL_RTL)

# ts_logic.sv carries no timescale, as in logic.mk
build/ts_dac_model_tb.vvp: rtl/ts_logic.sv $(MODEL_RTL) tb/ts_dac_model_tb.sv
	mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# Broken parameter files, each with the message its load must stop on, a dot standing for a space.
# Their counts join the last line of the main run.
MODEL_BAD_FILES := missing:cannot.open keyword:unknown.keyword range:index.out.of.range \
	absent:has.no.entry.element.1.8.16.3 unit_twice:given.twice load_twice:given.twice trailing:cannot.parse short:cannot.parse

model-check: build/ts_dac_model_check.vvp $(MODEL_CHECK_PARAMS)
	rm -rf $(MODEL_CHECK_DIR)
	mkdir -p $(MODEL_CHECK_DIR)
	{ cat $(MODEL_CHECK_PARAMS); echo 'gain 0 1.0'; } > $(MODEL_CHECK_DIR)/keyword.txt
	{ cat $(MODEL_CHECK_PARAMS); echo 'unit 0 9 0 1.0e-06'; } > $(MODEL_CHECK_DIR)/range.txt
	grep -v '^element 1 8 16 3 ' $(MODEL_CHECK_PARAMS) > $(MODEL_CHECK_DIR)/absent.txt
	{ cat $(MODEL_CHECK_PARAMS); grep '^unit 1 8 22 ' $(MODEL_CHECK_PARAMS); } > $(MODEL_CHECK_DIR)/unit_twice.txt
	{ cat $(MODEL_CHECK_PARAMS); grep '^load 1 1 ' $(MODEL_CHECK_PARAMS); } > $(MODEL_CHECK_DIR)/load_twice.txt
	sed 's/^\(unit 0 4 7 .*\)$$/\1 A/' $(MODEL_CHECK_PARAMS) > $(MODEL_CHECK_DIR)/trailing.txt
	sed 's/^\(element 1 2 9 3\) .*$$/\1/' $(MODEL_CHECK_PARAMS) > $(MODEL_CHECK_DIR)/short.txt
	@passed=0; failed=0; \
	for entry in $(MODEL_BAD_FILES); do \
	  name=$${entry%%:*}; message=$${entry#*:}; \
	  if vvp -n $< +params=$(MODEL_CHECK_DIR)/$$name.txt +load_only > $(MODEL_CHECK_DIR)/$$name.log 2>&1; then \
	    echo "FAIL: parameter file $$name loaded"; failed=$$((failed + 1)); \
	  elif grep -q "$$message" $(MODEL_CHECK_DIR)/$$name.log; then \
	    passed=$$((passed + 1)); \
	  else \
	    echo "FAIL: parameter file $$name stopped without '$$message'"; failed=$$((failed + 1)); \
	  fi; \
	done; \
	vvp -n $< +params=$(MODEL_CHECK_PARAMS) +bad_files_passed=$$passed +bad_files_failed=$$failed
