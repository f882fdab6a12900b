# Trim logic: d_cosim model, self-check and kit-cell netlist

LOGIC_RTL := rtl/ts_logic.sv
LOGIC_COSIM_DIR := build/ts_logic_cosim
LOGIC_CELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PYTHON ?= python3
LOGIC_OUTPUTS := dout_v0 dout_v1 dout_v2 dout_v3 dout_v4

.PHONY: logic-check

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

# Self-check
build/ts_logic_tb.vvp: tb/ts_logic_tb.sv $(LOGIC_RTL)
	mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

logic-check: build/ts_logic_tb.vvp
	vvp -n $<

# Kit-cell netlist
build/ts_logic_cells.spice: synth/ts_logic.tcl synth/cells_to_spice.py $(LOGIC_RTL)
	mkdir -p build
	TMPDIR=/tmp LIBERTY=$(LOGIC_CELL_LIB)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
		yosys -q -c synth/ts_logic.tcl
	$(PYTHON) synth/cells_to_spice.py build/ts_logic_cells.json \
		$(LOGIC_CELL_LIB)/spice/sg13g2_stdcell.spice $@
