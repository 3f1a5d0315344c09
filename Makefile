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
	for bench in ring quiet rearm overdrive; do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# code map, every corner, written to doc/codemap.md; tens of minutes, not in CI
.PHONY: codemap
codemap: logic
	$(PYTHON) tools/codemap.py

# search logic alone: the self-checking bench and the stock flow
.PHONY: logic-bench flow
logic-bench:
	$(PYTHON) tools/logic_bench.py

flow:
	$(PYTHON) flow/flow.py

# arming-age sweep at typical: thresholds 100 ns, 10 us and 1 ms after the search
.PHONY: age-sweep
age-sweep: logic layout
	rm -rf build/signoff/age_sweep
	# the sweep prints no row's figure, so signoff sim reports the rows unmeasured; its record decides
	-MODEL_BENCH_AGES_US="0.1 10 1000" signoff sim $(CONFIG) model --corner tt --out build/signoff/age_sweep
	cat build/signoff/age_sweep/spec/model/tt/age_sweep.json

# catch from the settled armed state against the 1 ms aged one, 60 MHz, cold corners and tt
SETTLED_CORNERS ?= ss_cold fs_cold tt
.PHONY: settled-catch
settled-catch: logic layout
	for corner in $(SETTLED_CORNERS); do \
	  rm -rf build/signoff/settled_$$corner; \
	  MODEL_BENCH_SETTLED=1 signoff sim $(CONFIG) model --corner $$corner --out build/signoff/settled_$$corner \
	    > build/signoff/settled_$$corner.log 2>&1 & \
	done; wait
	# the runs print no row's figure; their records decide
	for corner in $(SETTLED_CORNERS); do \
	  echo $$corner; cat build/signoff/settled_$$corner/spec/model/$$corner/settled_catch.json || exit 1; \
	done

# recovery after 2 V and 2.5 V bursts of both polarities at every corner; tens of minutes, not in CI
.PHONY: overdrive
overdrive: logic layout
	rm -rf build/signoff/overdrive_sweep
	-signoff sim $(CONFIG) overdrive --at amp=2,2.5 --out build/signoff/overdrive_sweep
	cat build/signoff/overdrive_sweep/spec/table.md

# the 1.5 V catch at fs_cold in ten fixed-seed mismatch samples, both polarities; twenty ring
# runs, not in CI. A sample that misses is listed in the table and in the design notes.
.PHONY: mismatch-catch
mismatch-catch: logic layout
	rm -rf build/signoff/mismatch_catch
	-signoff sim signoff/catch_mc.toml ring --corner fs_cold --at amp=1.5 --samples 10 --out build/signoff/mismatch_catch
	cat build/signoff/mismatch_catch/spec/table.md

# the same after rearms of a tripped cell: ten recatch runs, not in CI
.PHONY: mismatch-recatch
mismatch-recatch: logic layout
	rm -rf build/signoff/mismatch_recatch
	-signoff sim signoff/catch_mc.toml recatch --corner fs_cold --at amp=1.5 --samples 10 --out build/signoff/mismatch_recatch
	cat build/signoff/mismatch_recatch/spec/table.md

# datasheet record: the model bench at typical with more frequencies for the curve
DATASHEET_MHZ = 15 30 50 80 150 250
.PHONY: datasheet-record plots
datasheet-record: logic layout
	rm -rf build/signoff/datasheet_model
	MODEL_BENCH_EXTRA_MHZ="$(DATASHEET_MHZ)" signoff sim $(CONFIG) model --corner tt --out build/signoff/datasheet_model
	mkdir -p doc/data
	cp build/signoff/datasheet_model/spec/model/tt/model.json doc/data/model_tt.json

PYTHON_EXE ?= python3
plots: layout
	mkdir -p doc/plots
	$(PYTHON) tools/datasheet_plots.py doc/data/model_tt.json doc/plots/threshold.png
	$(PYTHON_EXE) tools/layout_png.py build/layout/tw_core.gds doc/layout/tw_core.png

# what CI runs
test: logic layout
	$(PYTHON) -m pytest -q tests
	$(PYTHON) tools/timed.py signoff run $(CORE_CONFIG)
	$(PYTHON) tools/timed.py signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
