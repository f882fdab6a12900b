# Trim logic: d_cosim model, self-check and kit-cell netlist

LOGIC_RTL := rtl/ts_logic.sv
LOGIC_COSIM_DIR := build/ts_logic_cosim
LOGIC_CELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PYTHON ?= python3
LOGIC_OUTPUTS := dout_v0 dout_v1 dout_v2 dout_v3 dout_v4

.PHONY: logic-check logic-bench reset-test

# d_cosim model
# vlnggen names its library after the first .v source, so from .sv sources it writes ".so";
# it also exits 0 on a failed build, so we test for the library ourselves. The shim wires ports
# in the order of the Verilator header, which we check against the declaration order.
build/ts_logic_cosim.so: rtl/ts_logic_cosim.sv $(LOGIC_RTL)
	rm -rf $(LOGIC_COSIM_DIR)
	mkdir -p $(LOGIC_COSIM_DIR)
	cd $(LOGIC_COSIM_DIR) && ngspice vlnggen $(abspath $^)
	cd $(LOGIC_COSIM_DIR) && if [ -f .so ]; then mv .so ts_logic_cosim.so; fi
	test -f $(LOGIC_COSIM_DIR)/ts_logic_cosim.so
	test "$$(grep -o 'dout_v[0-9]' $(LOGIC_COSIM_DIR)/*_obj_dir/outputs.h | xargs)" = "$(LOGIC_OUTPUTS)"
	cp $(LOGIC_COSIM_DIR)/ts_logic_cosim.so $@.new
	mv $@.new $@

# Self-checking bench around the real-number model
# It is always rebuilt, so a patched copy of the RTL can never run on an older build. The sign-off
# reads its last line, failures = N.
LOGIC_BENCH_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/logic,build/logic_bench)
LOGIC_BENCH_SOURCES := tb/ts_logic_tb.sv $(LOGIC_RTL) rtl/ts_dac_model.sv

logic-bench:
	rm -rf $(LOGIC_BENCH_DIR)
	mkdir -p $(LOGIC_BENCH_DIR)
	iverilog -g2012 -Wall -Wno-timescale -I tb -o $(LOGIC_BENCH_DIR)/ts_logic_tb.vvp $(LOGIC_BENCH_SOURCES)
	vvp -n $(LOGIC_BENCH_DIR)/ts_logic_tb.vvp +folder=$(LOGIC_BENCH_DIR) | tee $(LOGIC_BENCH_DIR)/run.log
	grep -q '^failures = [0-9][0-9]*$$' $(LOGIC_BENCH_DIR)/run.log

logic-check: logic-bench
	grep -q '^failures = 0$$' $(LOGIC_BENCH_DIR)/run.log

# Reset test, also always rebuilt; the sign-off reads unknown_outputs = N
RESET_TEST_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/reset,build/reset_test)

reset-test:
	rm -rf $(RESET_TEST_DIR)
	mkdir -p $(RESET_TEST_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(RESET_TEST_DIR)/ts_logic_reset_tb.vvp tb/ts_logic_reset_tb.sv $(LOGIC_RTL)
	vvp -n $(RESET_TEST_DIR)/ts_logic_reset_tb.vvp | tee $(RESET_TEST_DIR)/run.log
	grep -q '^unknown_outputs = [0-9][0-9]*$$' $(RESET_TEST_DIR)/run.log

# Kit-cell netlist
build/ts_logic_cells.spice: synth/ts_logic.tcl synth/cells_to_spice.py $(LOGIC_RTL)
	mkdir -p build
	TMPDIR=/tmp XDG_STATE_HOME=$(abspath build)/state LIBERTY=$(LOGIC_CELL_LIB)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
		yosys -q -c synth/ts_logic.tcl
	$(PYTHON) synth/cells_to_spice.py build/ts_logic_cells.json \
		$(LOGIC_CELL_LIB)/spice/sg13g2_stdcell.spice $@
