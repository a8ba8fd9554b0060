# spelter_trip

spelter_trip is an over-temperature switch for a SKY130 microcontroller. Its digital
output OVT rises when the die passes 75 C (TSEL=0) or 100 C (TSEL=1), and the whole
block draws 0.557 uW (TSEL=0) and 0.684 uW (TSEL=1) at 1.8 V and 27 C. It is built from
the kit's 1.8 V devices and standard cells. The [datasheet](doc/datasheet.md) gives its
pins, interface contract, electrical characteristics and curves.

The core is a beta-multiplier self-bias loop whose resistor is a long NMOS (M7) in its
linear region. Its on-state folds away at a critical temperature set by the ratio K of
M6 to M5, which TSEL selects from unit devices: twelve M6 units always conduct, and
TSEL=1 switches three of M5's four units off (K = 3 or 12). With TSEL=1 M7 also gets
a second segment of its own length, which halves the current at the fold that the
larger K would otherwise double. A reset pulls the core's output VB high for one
32.768 kHz clock cycle in eight, so each 244 us period starts from the on-state and the
loop keeps no hysteresis. The hold node is emptied in cycles 1 to 6, and in the last
cycle the sample-and-hold reads VB; a nanopower Schmitt comparator turns the held
voltage into CMP. A synthesised SystemVerilog sequencer makes RESET, CLEAR and SAMPLE,
registers TSEL and loads OVT.

```
 CLK 32.768 kHz  RST_N  TSEL
   |               |     |
 [clkbuf]          |     |
 +-v---------------v-----v-+  RESET [inv] RESETB    +------------+   VB (= VG)
 | seq (SystemVerilog)     |----------------------->|  ctscore   |--------+
 | rst_n sync, 3-bit count |  TSEL_Q [buf]--------->| M1..M7, MR |        |
 | RESET in cycle 0        |                        | Cc, K(TSEL)|        |
 | CLEAR in cycles 1 to 6  |  CLEAR [buf, inv]--+   +------------+        |
 | SAMPLE in cycle 7       |  SAMPLE [and]------+-->[ sh ]<---------------+
 | OVT load: CLK fall, c.0 |                          | VH
 | VALID with first load   |                     [ schmitt ]
 +----^-------+------+-----+                          |
      | CMP   | OVT  | VALID                          |
      +-------|------|--------------------------------+
            [buf]  [buf] --> pins OVT, VALID
```

## Sign-off

The project's sign-off is the machine's `signoff` command (`signoff help`); the project
needs it and writes none of its checks. It runs on `signoff/spelter_trip.toml` (the
whole IP: every row of the specification and the project's own rows) and
`signoff/ctscore.toml` (the core alone, drawn: DRC, LVS, capacitance-only extraction
and the locked headroom row), both on the project's own extraction of the core with
each finger's sa and sb (`make lod`).

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item
that failed or is not built stands in `signoff/pending`, with its reason, and CI prints
that list.

## Results

The figures below come from the CI run of commit 13cce20 on 2026-12-26 (`.ci/run` on a
clean clone with an empty HOME, which runs `signoff run` on both configurations, 1569 s
on 8 cores), unless a row names another run. Limits are the specification's, or the
project's own where the row says so. The core is extracted in every bench; the column "not extracted" names the cells simulated
from their SPICE netlists, whose rows signoff reports as "met on the schematic"
([Detailed results](doc/results.rst)). The sequencer is co-simulated (its gate
netlist in Icarus under ngspice's d_cosim) in the rows about function, and runs as the
kit's transistors, routed with the flow's wire capacitance, in the rows about the
supply current (bench `power`), where its own current counts; `cosim` holds the two
against each other.

`signoff run signoff/ctscore.toml` ended SIGNOFF PASS: DRC 0 errors, LVS match (38
devices, 6 ports), 404.6 fF of extracted wiring, area 4842.7 um2, headroom 81.9 mV at
ss_cold on the extracted core alone, and the planted layout fault caught by LVS.
`signoff run signoff/spelter_trip.toml` ended SIGNOFF PASS: every one of the 43 items
of its spec check met and its four planted faults caught.

| row | limit | worst | where | range over corners | not extracted | bench |
|---|---|---|---|---|---|---|
| rising trip, TSEL=0 | 60 to 90 C | 84.61 C | fs_cold, 1.98 V | 65.86 to 84.61 C | sh, schmitt | trip |
| rising trip, TSEL=1 | 85 to 115 C | 111.48 C | fs_cold, 1.98 V | 88.98 to 111.48 C | sh, schmitt | trip |
| TSEL step | >= 15 C | 23.12 C | sf_hot, 1.62 V | 23.12 to 26.88 C | sh, schmitt | trip |
| hysteresis (falling trip), TSEL=0 | <= 2 C (stretch 1 C) | 0.22 C | tt, 1.62 V | 0.09 to 0.22 C | sh, schmitt | trip |
| hysteresis (falling trip), TSEL=1 | <= 2 C (stretch 1 C) | 0.22 C | ff_hot, 1.62 V | 0.09 to 0.22 C | sh, schmitt | trip |
| recovery from VB = 0, 5 C below the trip | <= 2 periods | 1.938 | every corner | 1.938 | sh, schmitt | trip |
| supply shift 1.62 to 1.98 V, tt | <= 3 C | 0.47 C (both TSEL) | tt | 0.47 C | sh, schmitt | supply |
| trip sigma, 30 mismatch samples, tt | <= 4 C | 1.70 C (TSEL=0) | tt | 1.30 C (TSEL=1) | sh, schmitt | trip_mc |
| power, 1.8 V, 27 C | <= 2 uW | 0.684 uW (TSEL=1) | tt | 0.557 uW (TSEL=0) | sh, schmitt, seq (routed) | power |
| power_t0 / power_t1 (own rows), 1.8 V, 27 C | <= 0.6 / 0.9 uW | 0.557 / 0.684 uW | tt | | sh, schmitt, seq (routed) | power |
| power, ff, 125 C (stretch) | <= 2 uW | 0.403 uW (TSEL=1) | ff_hot | 0.322 uW (TSEL=0) | sh, schmitt, seq (routed) | power |
| whole circuit at 40 C: highest OVT | <= 0.1 vdd | 5.38e-9 vdd | ff_hot, TSEL=0 | 2.27e-9 to 5.38e-9 vdd | sh, schmitt (seq co-simulated) | whole |
| whole circuit at 125 C: lowest OVT after VALID | >= 0.9 vdd | 1.0 vdd | every corner | 1.0 vdd | sh, schmitt (seq co-simulated) | whole |
| periods_whole (own row): whole-circuit runs whose sequencer left its eight-cycle periods | 0 | 0 | every corner | 0 | sh, schmitt (seq co-simulated) | whole |
| whole-circuit trip, TSEL=0 | 60 to 90 C | 75.23 C | tt | | sh, schmitt (seq co-simulated) | whole_trip |
| whole-circuit trip, TSEL=1 | 85 to 115 C | 99.77 C | tt | | sh, schmitt (seq co-simulated) | whole_trip |
| near_cold (own row): whole circuit 2.5 C below the DC fold, highest OVT | <= 0.1 vdd | 1.60e-7 vdd | fs_cold, TSEL=1 | 2.58e-9 to 1.60e-7 vdd | sh, schmitt (seq co-simulated) | near |
| near_hot (own row): whole circuit 2.5 C above the DC fold, lowest OVT after VALID | >= 0.9 vdd | 0.99999 vdd | ss_cold, TSEL=0 | 0.99999 to 1.0 vdd | sh, schmitt (seq co-simulated) | near |
| cosim_match (own row): co-simulated against transistor sequencer, RESET, SAMPLE and CLEAR edges over two periods after VALID, tt, 27 and 125 C | <= 0.1 us | 0.0029 us | 125 C, TSEL=0 | 0.0028 to 0.0029 us | sh, schmitt, seq (routed) | cosim |
| cosim_match_ovt / cosim_match_valid (own rows): OVT after each load; VALID's first rise | <= 0.1 vdd / <= 1 cycle | 1.2e-9 vdd / 0.0001 cycle | tt | | sh, schmitt, seq (routed) | cosim |
| co-simulated run's CPU over the transistor run's (stretch, own row) | <= 0.2 | 0.058 | tt, 27 C, TSEL=0 | | sh, schmitt, seq (routed) | cosim |
| lod_shift_t0 / t1 (own rows): DC fold with sa/sb less without | <= 1 C | 0.464 / 0.594 C | ff_hot / fs_cold | 0.449 to 0.594 C | (core only) | lod |
| loop return ratio peak, 40 C | <= 0.7 | 0.396 | sf_hot | 0.305 to 0.396 | sh, schmitt, seq (routed) | loop |
| start-up held ratio, -20 C, 1.62 V | >= 0.95 | 1.000 | every corner | 1.000 | sh, schmitt (seq co-simulated) | startup |
| start-up highest OVT | <= 0.1 vdd | 1.88e-9 vdd | ss_cold | 1.53e-9 to 1.88e-9 vdd | sh, schmitt (seq co-simulated) | startup |
| headroom, least Vds - 4kT/q, ss_cold | >= 0 mV | 82.1 mV | ss_cold | | sh, schmitt, seq (routed) | headroom |
| headroom, core alone, ss_cold | >= 0 mV | 81.9 mV | ss_cold | | none | headroom (ctscore) |
| headroom 1 C below the trip (own rows), TSEL=0 / TSEL=1 | >= 0 mV | 86.6 / 69.8 mV | sf_hot 1.62 V / ss_cold 1.62 V | 86.6 to 122.0 / 69.8 to 88.8 mV | sh, schmitt | headroom_trip |
| model's trip against the transistors', TSEL=0 | <= 2 C | 0.47 C | ff_hot | 0.00 to 0.47 C | sh, schmitt | model |
| model's trip against the transistors', TSEL=1 | <= 2 C | 0.47 C | ff_hot | 0.00 to 0.47 C | sh, schmitt | model |
| model with RST_N first asserted 1 us after the start (own row; CI run of ed834ff), OVT loads read wrong of 16 | 0 | 0 | every corner | 0 | sh, schmitt | model |
| sequencer bench failures | 0 | 0 | Icarus | 279 periods checked | (logic) | seq |
| sequencer unknown outputs after reset | 0 | 0 | Icarus | | (logic) | seq |
| routed sequencer, setup slack, slow / fast | >= 0 ns | 13731.5 / 13732.4 ns | | | (logic) | flow |
| routed sequencer, hold slack, slow / fast | >= 0 ns | 0.695 / 0.229 ns | | | (logic) | flow |
| routed sequencer, route and antenna violations | 0 | 0 and 0 | | | (logic) | flow |

## Layout

`layout/ctscore.tcl` draws the core with the kit's device generators in Magic
(`make layout` writes `build/layout/ctscore.gds`, which is never committed). Every
active finger of M1 to M7 sits in continuous diffusion between dummies, each outer gate
edge 3.0 um from the diffusion's end, and every netlist that a bench simulates states
each device's sa and sb as drawn. The bounding box is 75.32 x 64.30 um, 4842.7 um2 as
signoff's ctscore run reports. The picture is made by `make layout-png`:

![ctscore layout](doc/ctscore_layout.png)

## Use

Tools: ngspice 45, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts
(`FLOW_HOME`), Magic, Python 3 with NumPy, pytest and matplotlib, the SKY130A kit
under `PDK_ROOT` (`/opt/pdk`) and the machine's `signoff` command.

On a fresh machine these two commands do all set-up:

```
make main     # whole circuit at tt, sequencer co-simulated: trip of each TSEL, OVT
make tests    # unit tests, sequencer bench at RTL and gate level
```

While designing, one bench at one corner: `make sim BENCH=trip CORNER=tt`.

`.ci/run` installs what it uses (pytest, NumPy and matplotlib into a virtual
environment under `build/`, and the distribution's Icarus when `/usr/bin/iverilog` is
missing; design review D4 and D6), builds the netlist, the co-simulated gate netlist,
the core's layout and its extraction with sa/sb (`make build`), runs `make tests` and
`make model` (the model alone with its typical defaults) beside `make flow` (the
sequencer's routed flow, then `make routed`: its routed netlist with the flow's wire
capacitance), then `signoff run` on every configuration in `signoff/`. On a clean
clone of commit 268e1dd beside the project (empty HOME, 8 cores, 2026-12-26) it ended
SIGNOFF PASS on both configurations, lock compared, in 1750 s of wall time with
160.8 CPU-minutes of user time (3.9 of system time), under the 240 CPU-minutes that a
machine of two cores has in 120 minutes. Each bench's CPU is in
[CPU time](doc/cpu.rst), and `make cpu` measures it at tt.

`make datasheet` redraws the datasheet's pictures from a sign-off report and a current
sweep at tt, -20 to 125 C, both TSEL (20 transients of the `power` deck, the sequencer
as transistors); it is left out of CI for its CPU time. The pictures in `doc/` other
than the layout come from it, on the report of the CI run of commit 13cce20. The
review runs ([Design review runs](doc/review_runs.rst)) are make targets:
`r2-collapse`, `r5-sensitivity`, `r10-kick`, `stopped-clock`, `tsel-step`,
`d3-fall-mc`, `crossings`, `vth-step` and `blocks`.

## Files

| path | content |
|---|---|
| `cells/`, `top/spelter_trip.spice` | core (`ctscore.spice`, sa/sb as drawn), sample-and-hold, Schmitt comparator, sequencer as kit cells; top level |
| `layout/`, `tools/lodnet.py` | the core's layout script, its flat extraction and its sa/sb from the GDS |
| `rtl/seq.sv`, `syn/`, `flow/`, `top/seq_cosim.sv` | sequencer, its synthesis, its routed netlist, its stock OpenROAD flow, and its wrapper for co-simulation |
| `model/spelter_trip.sv`, `tb/seq_tb.sv` | real-number model of the front end and of the whole IP; the sequencer's self-checking bench around it |
| `benches/` | ngspice decks, the trip-search and model benches, the review benches |
| `tools/` | trip search, DC fold, model fit, the sequencer's period check and netlists, the whole circuit's two ways of running the sequencer, flow report, pictures |
| `signoff/`, `tests/` | sign-off configurations, locked rows, pending list; unit tests and planted faults |
| `doc/datasheet.md`, `doc/design_review.rst`, `doc/failures.rst` | datasheet, review findings, design failures |
| `doc/results.rst`, `doc/benches.rst`, `doc/review_runs.rst`, `doc/cpu.rst` | detailed results, benches, design review runs, CPU time |

## Documentation

- [Datasheet](doc/datasheet.md): pins, interface contract, electrical characteristics and curves.
- [Design review](doc/design_review.rst): review findings and the tests that cover them.
- [Design failures](doc/failures.rst): design failures met, with cause and fix.
- [Detailed results](doc/results.rst): trips by corner, diffusion length, headroom at the trip, model, sequencer, whole-circuit simulation, layout, planted faults.
- [Benches](doc/benches.rst): what each bench runs and prints, and the project's own rows.
- [Design review runs](doc/review_runs.rst): the runs made for the design review's findings, with their commits.
- [CPU time](doc/cpu.rst): the CI run's wall and CPU time, each bench's runs and its CPU at tt.
