# tick-steer build, benches and sign-off

SEED   ?= 3
RANGE  ?= hi
CONFIG := signoff/tick_steer.toml
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all typ trim test unit stimulus logic-check clean

all: build/ts_logic_cosim.so build/ts_logic_cells.spice stimulus

include rtl/logic.mk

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

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, then the open items
test: all unit logic-check
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
