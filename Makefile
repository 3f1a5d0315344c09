IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG = signoff/tripwire.toml
CORE_CONFIG = signoff/tw_core.toml

LOGIC_SOURCES = rtl/tw_search_cosim.sv rtl/tw_search.sv

.PHONY: all logic layout sim test clean

all: logic

logic: build/logic/tw_search.vvp

build/logic/tw_search.vvp: $(LOGIC_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s tw_search_cosim -o $@ $(LOGIC_SOURCES)

# drawn core: magic batch run of the kit's device generators
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/tw_core.gds

build/layout/tw_core.gds: layout/tw_core.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tw_core.tcl </dev/null
	test -s $@

# whole circuit at typical, figures printed
sim: logic layout
	for bench in ring quiet rearm; do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# code map, every corner, written to doc/codemap.md; tens of minutes, not in CI
.PHONY: codemap
codemap: logic
	$(PYTHON) tools/codemap.py

# what CI runs
test: logic layout
	$(PYTHON) -m pytest -q tests
	$(PYTHON) tools/timed.py signoff run $(CORE_CONFIG)
	$(PYTHON) tools/timed.py signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
