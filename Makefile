PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/spelter_trip.toml
export TMPDIR := /tmp

.PHONY: all deps build netlist main sim tests test ci clean vth-step plots blocks layout layout-png
.PHONY: stopped-clock tsel-step

all: build

# sequencer: yosys to the kit's cells, then SPICE instances of them
build/seq/seq.spice: rtl/seq.sv syn/seq.ys syn/seq.sh tools/v2spice.py
	sh syn/seq.sh

build: build/seq/seq.spice

# the sequencer's gate netlist with the kit's Verilog cell models, compiled for
# ngspice's d_cosim (Icarus): the whole-circuit runs about function co-simulate it
KIT_VERILOG := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
build/seq/seq_cosim.vvp: build/seq/seq.spice top/seq_cosim.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s seq_cosim -o $@ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v build/seq/seq.v top/seq_cosim.sv

build: build/seq/seq_cosim.vvp

# refresh the committed netlist after a change of rtl/seq.sv
netlist: build/seq/seq.spice
	cp build/seq/seq.spice cells/seq.spice

# the whole circuit at typical, sequencer co-simulated: trip of each tsel, ovt
# and valid from power-up with the sequencer's periods checked
main: build
	$(SIGNOFF) sim $(CONFIG) whole_trip --corner tt
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# real-number model alone, typical defaults: compiled in icarus, probed 3 C
# either side of each of its own trips (no spice)
.PHONY: model
model:
	$(PYTHON) benches/model.py --check --folder build/model

# python packages the tests import
deps:
	$(PYTHON) -c "import pytest, numpy" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

# the sequencer's bench at RTL and gate level side by side (their own files)
tests: deps build
	$(PYTHON) -m pytest -q tests
	sh benches/seq.sh rtl check & rtl=$$!; \
	  sh benches/seq.sh gate check; gate=$$?; \
	  wait $$rtl && test $$gate -eq 0

test: tests

# sequencer through the stock openroad flow, routed and timed in build/flow; then
# its routed netlist for the transistor simulations
.PHONY: flow
flow:
	sh benches/flow.sh
	$(MAKE) routed

# the routed sequencer as kit cells (clock-tree and hold buffers too), each net
# loaded with its total capacitance from the flow's SPEF, the ports in the order of
# cells/seq.spice. Not part of build: it needs make flow first
FLOW_RESULTS := $(or $(SIGNOFF_DIR),build/flow)/orfs/results/sky130hd/seq/base
.PHONY: routed
# the kit cells that signoff/spelter_trip.toml gives as [[cell]] entries (the
# kit's layout extracted): the routed netlist carries the kit's SPICE of the rest
ROUTED_SUPPLIED := sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__buf_1,sky130_fd_sc_hd__and2_1,sky130_fd_sc_hd__buf_2,sky130_fd_sc_hd__clkbuf_1
routed: build/seq/seq_routed.spice

build/seq/seq_routed.spice: $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef \
  syn/routed.sh tools/v2spice.py cells/seq.spice
	ROUTED_SUPPLIED=$(ROUTED_SUPPLIED) sh syn/routed.sh $(FLOW_RESULTS)/6_final.v \
	  $(FLOW_RESULTS)/6_final.spef $@ cells/seq.spice

$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef:
	@echo "routed: $@ not found, run make flow first" >&2; exit 1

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
	$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(SIGNOFF) sim $(CONFIG) whole --corner tt
	$(PYTHON) tools/plot_whole.py $(WHOLE_RUNS)/tt_temp_40_tsel_0 \
	  $(WHOLE_RUNS)/tt_temp_125_tsel_1 -o doc/whole_tt.png

# datasheet pictures, outside CI. Trips by corner from a signoff run's report
# (DATASHEET_REPORT); supply current against temperature at tt, -20 to 125 C and
# both TSEL, from the power rows' deck (every block and the routed sequencer as
# transistors, 20 transients of about 2.5 CPU-minutes); the whole-circuit traces
# from two of those runs
.PHONY: datasheet
DATASHEET_JOBS ?= 2
DATASHEET_OUT := build/datasheet
DATASHEET_REPORT ?= build/signoff/spelter_trip/report.json
DATASHEET_RUNS := $(DATASHEET_OUT)/current_tsel_0/spec/current $(DATASHEET_OUT)/current_tsel_1/spec/current
datasheet: layout-png routed
	$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plot_trips.py $(DATASHEET_REPORT) -o doc/trips.png
	$(SIGNOFF) sim -j $(DATASHEET_JOBS) benches/datasheet.toml current --corner tt \
	  --at temp=-20,0,27,50,65,72,75,78,90,125 --at tsel=0 --out $(DATASHEET_OUT)/current_tsel_0
	$(SIGNOFF) sim -j $(DATASHEET_JOBS) benches/datasheet.toml current --corner tt \
	  --at temp=-20,0,27,50,75,90,97,100,103,125 --at tsel=1 --out $(DATASHEET_OUT)/current_tsel_1
	$(PYTHON) tools/plot_current.py $(DATASHEET_RUNS) --report $(DATASHEET_REPORT) \
	  -o doc/current_tt.png
	$(PYTHON) tools/plot_whole.py $(word 1,$(DATASHEET_RUNS))/tt_temp_50.0_tsel_0.0 \
	  $(word 2,$(DATASHEET_RUNS))/tt_temp_125.0_tsel_1.0 -o doc/whole_tt.png

# outside CI: each bench's CPU at tt (the rows' runs there, at most CPU_JOBS at
# once), from the user and system time that /usr/bin/time gives signoff and its
# children; the table goes to build/cpu/cpu.txt
CPU_BENCHES := trip supply trip_mc headroom_trip whole_trip near cosim model whole power \
  loop startup headroom seq flow lod
CPU_JOBS ?= 4
.PHONY: cpu
cpu: build routed
	mkdir -p build/cpu
	printf '%-14s %10s\n' bench cpu_s > build/cpu/cpu.txt
	for bench in $(CPU_BENCHES); do \
	  rm -rf build/cpu/$$bench; \
	  /usr/bin/time -f '%U %S' -o build/cpu/$$bench.time \
	    $(SIGNOFF) sim -j $(CPU_JOBS) $(CONFIG) $$bench --corner tt --out build/cpu/$$bench \
	    > build/cpu/$$bench.log 2>&1 || { tail -3 build/cpu/$$bench.log; exit 1; }; \
	  awk -v b=$$bench '{ printf "%-14s %10.1f\n", b, $$1 + $$2 }' build/cpu/$$bench.time \
	    >> build/cpu/cpu.txt; \
	done
	cat build/cpu/cpu.txt

# outside CI: whole circuit with clk stopped two periods in cycle 0, 3 or 7, high or low
stopped-clock: lod routed
	$(SIGNOFF) sim -j 3 benches/review.toml stopped_clock --corner tt,ff_hot \
	  --at phase=0,3,7 --at level=0,1

# outside CI: whole circuit at 90 C, between the trips, tsel stepped each way
tsel-step: lod
	$(SIGNOFF) sim -j 3 benches/review.toml tsel_step --corner tt --at temp=90 \
	  --at tsel=0,1

# core layout from the kit's device generators; the gds is never committed
MAGIC_RC := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/ctscore.gds
build: build/layout/ctscore.gds

build/layout/ctscore.gds: layout/ctscore.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ctscore.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $@

# the core's flat extraction (capacitance only) with each finger's sa and sb as
# drawn: the netlist that every bench simulates for ctscore
.PHONY: lod
lod: build/lod/ctscore.spice
build: build/lod/ctscore.spice

build/lod/ctscore.spice: build/layout/ctscore.gds layout/extract.tcl tools/lodnet.py cells/ctscore.spice
	mkdir -p build/lod
	rm -f build/lod/ctscore_flat.* build/lod/ctscore.lod $@
	cd build/lod && LOD_GDS=$(abspath build/layout/ctscore.gds) LOD_CELL=ctscore \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/extract.tcl < /dev/null > magic.log 2>&1 || \
	  { tail -5 magic.log; exit 1; }
	$${PYTHON_EXE:-$(PYTHON)} tools/lodnet.py build/layout/ctscore.gds build/lod/ctscore_flat.ext \
	  build/lod/ctscore_flat.spice build/lod/ctscore_flat.unit --ports cells/ctscore.spice \
	  --table build/lod/ctscore.lod -o $@

# doc/ctscore_layout.png is generated by tools/plot_layout.py from the built gds
layout-png: layout
	$${PYTHON_EXE:-$(PYTHON)} tools/plot_layout.py build/layout/ctscore.gds -o doc/ctscore_layout.png

# outside CI: the design review's runs on the core and front end
.PHONY: r2-collapse r5-sensitivity r10-kick d3-fall-mc crossings
REVIEW := benches/review_core.toml
REVIEW_OUT := build/review
CROSSINGS := ff_hot_rc_high,ss_cold_rc_low

# R2: 8- and 16-cycle trips, vb sampled above the trip; fs_cold, tsel=0, core extracted
r2-collapse: lod
	$(SIGNOFF) sim $(REVIEW) r2_collapse --corner fs_cold --out $(REVIEW_OUT)/r2_collapse

# R5: trip per mV of gate offset, tt; the offsets need the schematic's device names
r5-sensitivity:
	$(SIGNOFF) sim $(REVIEW) r5_sensitivity --corner tt --schematic --out $(REVIEW_OUT)/r5_sensitivity

# R10: vh preset 0.6 V away at trip -+ 1 C
r10-kick: lod
	$(SIGNOFF) sim -j 1 $(REVIEW) r10_kick --corner tt,fs_cold --out $(REVIEW_OUT)/r10_kick

# D3: falling trip over 30 mismatch samples at fs_cold; comparator margin at every corner
d3-fall-mc: lod
	$(SIGNOFF) sim -j 3 $(REVIEW) fall_mc --corner fs_cold --samples 30 --out $(REVIEW_OUT)/d3_fall_mc
	$(PYTHON) tools/review_table.py $(REVIEW_OUT)/d3_fall_mc/spec/fall_mc \
	  --figures rise_t0_c fall_t0_c hyst_t0_c rise_t1_c fall_t1_c hyst_t1_c \
	  --within hyst_t0_c=1 hyst_t1_c=1
	$(SIGNOFF) sim -j 1 $(REVIEW) cmp_margin --corner tt,ss_cold,ff_hot,fs_cold,sf_hot \
	  --at vdd=1.62,1.98 --out $(REVIEW_OUT)/d3_margin

# block benches and the front-end trip with the passives against the transistors
crossings: lod
	for bench in schmitt_dc sh_droop seq_cells; do \
	  $(SIGNOFF) sim -j 1 benches/blocks.toml $$bench --corner $(CROSSINGS) \
	    --out $(REVIEW_OUT)/crossings_$$bench || exit 1; \
	done
	$(SIGNOFF) sim -j 1 $(REVIEW) trip --corner $(CROSSINGS) --at vdd=1.62 --out $(REVIEW_OUT)/crossings_trip
