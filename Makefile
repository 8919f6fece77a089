PYTHON ?= python3
export TMPDIR := /tmp

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl test pytest signoff pending clean

all: rtl
	signoff sim signoff/gainstage.toml stage --corner tt

rtl: build/rtl/gs_sequencer.sp

build/rtl/gs_sequencer.v: rtl/gs_sequencer.sv flow/synth.tcl
	yosys -q -c flow/synth.tcl

build/rtl/gs_sequencer.sp: build/rtl/gs_sequencer.v flow/spice_netlist.py
	$(PYTHON) flow/spice_netlist.py $< $@

# the pending list is printed whatever the verdict, then make fails if a run failed
test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build spec
