PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/spelter_trip.toml
export TMPDIR := /tmp

.PHONY: all deps build netlist main sim tests test ci clean vth-step plots blocks

all: build

# sequencer: yosys to the kit's cells, then SPICE instances of them
build/seq/seq.spice: rtl/seq.sv syn/seq.ys syn/seq.sh tools/v2spice.py
	sh syn/seq.sh

build: build/seq/seq.spice

# refresh the committed netlist after a change of rtl/seq.sv
netlist: build/seq/seq.spice
	cp build/seq/seq.spice cells/seq.spice

# the whole circuit at typical: trip of each tsel, power, ovt trace
main: build
	$(SIGNOFF) sim $(CONFIG) whole_trip --corner tt
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# python packages the tests import
deps:
	$(PYTHON) -c "import pytest, numpy" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

tests: deps build
	$(PYTHON) -m pytest -q tests
	sh benches/seq.sh rtl
	sh benches/seq.sh gate

test: tests

ci: build tests
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec

# outside CI: rising trip against a step of the nmos threshold (R3)
vth-step:
	$(PYTHON) tools/vth_step.py build/vth_step

# outside CI: block benches at the crossings of the ranges
blocks:
	for bench in schmitt_dc sh_droop seq_cells; do \
	  $(SIGNOFF) sim benches/blocks.toml $$bench --corner ss_cold && \
	  $(SIGNOFF) sim benches/blocks.toml $$bench --corner ff_hot --at vdd=1.62 || exit 1; \
	done

# datasheet plot: whole circuit at tt from power-up, 40 C and 125 C
WHOLE_RUNS := build/signoff/spelter_trip.sim.whole/spec/whole
plots: build
	$(SIGNOFF) sim $(CONFIG) whole --corner tt
	$(PYTHON) tools/plot_whole.py $(WHOLE_RUNS)/tt_temp_40_tsel_0 \
	  $(WHOLE_RUNS)/tt_temp_125_tsel_1 -o doc/whole_tt.png
