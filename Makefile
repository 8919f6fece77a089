export TMPDIR := /tmp

# the project's python environment; its bin leads PATH so that signoff's post steps use it too
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv rtl layout $(LEAVES:%=layout-%) test pytest signoff pending crossings mismatch wake-holds linearity rates modes datasheet clean

all: venv rtl layout

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/gs_sequencer.sp

build/rtl/gs_sequencer.v: rtl/gs_sequencer.sv flow/synth.tcl
	yosys -q -c flow/synth.tcl

build/rtl/gs_sequencer.sp: build/rtl/gs_sequencer.v flow/spice_netlist.py | venv
	$(PYTHON) flow/spice_netlist.py $< $@

# each leaf drawn by its own Magic script from the kit's device generators into build/layout
LEAVES := $(patsubst layout/%.tcl,%,$(wildcard layout/gs_*.tcl))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LEAVES:%=layout-%)

layout-%:
	@mkdir -p build/layout
	$(MAGIC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }

# the pending list is printed whatever the verdict, then make fails if a run failed
test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest: venv
	$(PYTHON) -m pytest -q tests

# the drawn cells' configurations run on two cores each beside the models configuration, which
# takes every core for most of the run; their output follows its own
MODELS := signoff/gainstage.toml
OTHERS := $(filter-out $(MODELS),$(CONFIGS))

signoff: venv rtl layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(OTHERS); do \
	  signoff run -j 2 $$config >build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(MODELS) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHERS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# sweeps outside CI; each writes its table into doc/, failures included

crossings: venv rtl layout
	$(PYTHON) tools/crossings.py

mismatch: venv rtl layout
	$(PYTHON) tools/mismatch.py

wake-holds: venv rtl layout
	$(PYTHON) tools/wake_holds.py

linearity: venv rtl layout
	$(PYTHON) tools/linearity.py

# gain 4 at 50 and 25 kS/s with the reference at 0.5 and 0.25 uA, two simulations at once
rates: venv rtl layout
	$(PYTHON) tools/rates.py -j 2

# offset, noise and thd of every gain setting and the ppg burst setting at tt, two simulations at once
modes: venv rtl layout
	$(PYTHON) tools/modes.py -j 2

# the datasheet's plots, from signoff sim runs into doc/datasheet_*.png
datasheet: venv rtl layout
	$(PYTHON) tools/datasheet.py

clean:
	rm -rf build spec
