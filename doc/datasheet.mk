# datasheet from the last sign-off run; make test must have run first
.PHONY: datasheet

DATASHEET_RUN ?= build/signoff
DATASHEET_OUT ?= doc/datasheet.md

datasheet:
	$(PYTHON) scripts/datasheet.py --run $(DATASHEET_RUN) --out $(DATASHEET_OUT)
