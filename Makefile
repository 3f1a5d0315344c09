IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG = signoff/tripwire.toml

LOGIC_SOURCES = rtl/tw_search_cosim.sv rtl/tw_search.sv

.PHONY: all logic sim test clean

all: logic

logic: build/logic/tw_search.vvp

build/logic/tw_search.vvp: $(LOGIC_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s tw_search_cosim -o $@ $(LOGIC_SOURCES)

# whole circuit at typical, figures printed
sim: logic
	for bench in ring quiet rearm; do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# what CI runs
test: logic
	$(PYTHON) -m pytest -q tests
	$(PYTHON) tools/timed.py signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
