# spelter_trip

spelter_trip is an over-temperature switch for a SKY130 microcontroller. Its digital
output OVT rises when the die passes 75 C (TSEL=0) or 100 C (TSEL=1), and the whole
block draws at most 1.35 uW at 1.8 V and 27 C. It is built from the kit's 1.8 V devices
and standard cells. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives its
pins, interface contract, electrical characteristics and curves.

The core is a beta-multiplier self-bias loop whose resistor is a long NMOS (M7) in its
linear region. Its on-state folds away at a critical temperature set by the ratio K of
M6 to M5, which TSEL selects from unit devices (K = 3 or 12). A reset pulls the core's
output VB high for one 32.768 kHz clock cycle in eight, so each 244 us period starts
from the on-state and the loop keeps no hysteresis. The hold node is emptied in cycles
1 to 6, and in the last cycle the sample-and-hold reads VB; a nanopower Schmitt
comparator turns the held voltage into CMP. A synthesised SystemVerilog sequencer makes
RESET, CLEAR and SAMPLE, registers TSEL and loads OVT.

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

SAMPLE reaches the hold switches through an AND gate with CLEAR's inverse, so the
sample switch opens only once the clear switch is off.

## Sign-off

The project's sign-off is the machine's `signoff` command (`signoff help`); the project
needs it and writes none of its checks. It runs on two configurations:

- `signoff/spelter_trip.toml`: the whole IP, every row of the specification.
- `signoff/ctscore.toml`: the core alone, drawn: DRC, LVS, capacitance-only extraction
  and the locked headroom row on the extracted core.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item
that failed or is not built stands in `signoff/pending`, with its reason, and CI prints
that list.

## Results

The figures below come from the CI run of commit aac9184 on 2026-12-25 (`.ci/run` on a
clean clone with an empty HOME, which runs `signoff run` on both configurations),
unless a row names another run. Limits are the specification's.

In every bench the core (ctscore) is the drawn layout, extracted with capacitance only,
and the kit's cells of the front end and the top level (inv_1, buf_1, and2_1, buf_2,
clkbuf_1) are the kit's layouts, extracted. The sample-and-hold (sh) and the comparator
(schmitt) are simulated from their SPICE netlists with estimated wire loads, and the
sequencer is a netlist of kit cells taken from the kit's SPICE; so signoff reports each
of these rows as "met on the schematic". The column "not extracted" names those cells
for each row.

`signoff run signoff/ctscore.toml` ended SIGNOFF PASS: DRC 0 errors, LVS match (23
devices, 6 ports), 445.4 fF of extracted wiring, area 4582.3 um2, headroom 74.3 mV at
ss_cold on the extracted core alone, and the planted layout fault caught by LVS.
`signoff run signoff/spelter_trip.toml` ended SIGNOFF PASS: every one of the 33 items of
the specification was met, and the three planted faults it holds were caught. The design
review's comparator margin (D3) is the one item in `signoff/pending`, a project aim
that no row of the specification states.

| row | limit | worst | where | range over corners | not extracted | bench |
|---|---|---|---|---|---|---|
| rising trip, TSEL=0 | 60 to 90 C | 86.02 C | fs_cold, 1.98 V | 67.27 to 86.02 C | sh, schmitt | trip |
| rising trip, TSEL=1 | 85 to 115 C | 88.52 C | sf_hot, 1.62 V | 88.52 to 110.55 C | sh, schmitt | trip |
| TSEL step | >= 15 C | 21.25 C | sf_hot | 21.25 to 24.53 C | sh, schmitt | trip |
| hysteresis (falling trip), TSEL=0 | <= 2 C (stretch 1 C) | 0.22 C | tt, 1.62 V | 0.09 to 0.22 C | sh, schmitt | trip |
| hysteresis (falling trip), TSEL=1 | <= 2 C (stretch 1 C) | 0.22 C | tt, 1.62 V | 0.09 to 0.22 C | sh, schmitt | trip |
| recovery from VB = 0, 5 C below the trip | <= 2 periods | 1.938 | every corner | 1.938 | sh, schmitt | trip |
| supply shift 1.62 to 1.98 V, tt | <= 3 C | 0.94 C (TSEL=1) | tt | 0.47 C (TSEL=0) | sh, schmitt | supply |
| trip sigma, 30 mismatch samples, tt | <= 4 C | 2.138 C (TSEL=0) | tt | 1.929 C (TSEL=1) | sh, schmitt | trip_mc |
| power, 1.8 V, 27 C | <= 2 uW | 1.347 uW (TSEL=1) | tt | 0.683 uW (TSEL=0) | sh, schmitt, seq | whole |
| power, ff, 125 C (stretch) | <= 2 uW | 0.591 uW (TSEL=1) | ff_hot | 0.540 uW (TSEL=0) | sh, schmitt, seq | whole |
| whole circuit at 40 C: highest OVT | <= 0.1 vdd | 1.60e-5 vdd | ff_hot | 1.25e-5 to 1.60e-5 vdd | sh, schmitt, seq | whole |
| whole circuit at 125 C: lowest OVT after VALID | >= 0.9 vdd | 0.99999 vdd | every corner | | sh, schmitt, seq | whole |
| whole-circuit trip, TSEL=0 | 60 to 90 C | 76.45 C | tt | | sh, schmitt, seq | whole_trip |
| whole-circuit trip, TSEL=1 | 85 to 115 C | 99.02 C | tt | | sh, schmitt, seq | whole_trip |
| loop return ratio peak, 40 C | <= 0.7 | 0.529 | fs_cold | 0.486 to 0.529 | sh, schmitt, seq | loop |
| start-up held ratio, -20 C, 1.62 V | >= 0.95 | 1.000 | every corner | 1.000 | sh, schmitt, seq | startup |
| start-up highest OVT | <= 0.1 vdd | 1.42e-5 vdd | fs_cold | 1.07e-5 to 1.42e-5 vdd | sh, schmitt, seq | startup |
| headroom, least Vds - 4kT/q, ss_cold | >= 0 mV | 74.3 mV | ss_cold | | sh, schmitt, seq | headroom |
| headroom, core alone, ss_cold | >= 0 mV | 74.3 mV | ss_cold | | none | headroom (ctscore) |
| headroom 1 C below the trip, TSEL=0 | >= 0 mV | 91.11 mV | sf_hot, 1.62 V | 91.11 to 122.94 mV | sh, schmitt | headroom_trip |
| headroom 1 C below the trip, TSEL=1 | >= 0 mV | 55.85 mV | sf_hot, 1.62 V | 55.85 to 71.89 mV | sh, schmitt | headroom_trip |
| model's trip against the transistors', TSEL=0 | <= 2 C | 0.00 C | every corner | 0.00 C | sh, schmitt | model |
| model's trip against the transistors', TSEL=1 | <= 2 C | 0.47 C | ff_hot | 0.00 to 0.47 C | sh, schmitt | model |
| sequencer bench failures | 0 | 0 | Icarus | 279 periods checked | (logic) | seq |
| sequencer unknown outputs after reset | 0 | 0 | Icarus | | (logic) | seq |
| routed sequencer, setup slack, slow / fast | >= 0 ns | 13731.5 / 13732.4 ns | | | (logic) | flow |
| routed sequencer, hold slack, slow / fast | >= 0 ns | 0.695 / 0.229 ns | | | (logic) | flow |
| routed sequencer, route and antenna violations | 0 | 0 and 0 | | | (logic) | flow |

Rising trips by corner (C, from the same run, core extracted):

| corner | TSEL=0, 1.62 V | TSEL=0, 1.98 V | TSEL=1, 1.62 V | TSEL=1, 1.98 V |
|---|---|---|---|---|
| tt | 76.17 | 76.64 | 98.36 | 99.30 |
| ss_cold | 78.05 | 78.52 | 100.23 | 101.17 |
| ff_hot | 74.30 | 74.77 | 96.48 | 97.42 |
| fs_cold | 85.55 | 86.02 | 109.61 | 110.55 |
| sf_hot | 67.27 | 67.73 | 88.52 | 88.98 |

The highest trip, 86.02 C at TSEL=0 and fs_cold, keeps 4.0 C to the window's top edge;
the lowest at TSEL=1, 88.52 C at sf_hot, keeps 3.5 C to its bottom. The process spread
follows the NMOS threshold. With the kit's nfet_01v8 vth0 alone shifted at tt and 1.8 V
(`make vth-step`, schematic, commit 1c94a60), the rising trip moves by 0.330 C/mV at
TSEL=0 (67.27 C at -27 mV, 85.08 C at +27 mV) and 0.373 C/mV at TSEL=1 (88.98 C to
109.14 C). These match the fs and sf corner figures, so the PMOS sections play little
part.

### Headroom at the trip

M6's drain sits lowest at the hot trip, where VB is least. The `headroom_trip` bench
finds each rising trip and reads the least Vds - 4kT/q over M1 to M6 at the SAMPLE
instant of a settled period 1 C below it. The design aims at 50 mV over 4kT/q there
(design review R7, D1). From the same CI run, core extracted (mV):

| corner | TSEL=0, 1.62 V | TSEL=0, 1.98 V | TSEL=1, 1.62 V | TSEL=1, 1.98 V |
|---|---|---|---|---|
| tt | 105.2 | 112.1 | 66.3 | 65.7 |
| ss_cold | 109.1 | 116.4 | 71.9 | 71.0 |
| ff_hot | 98.0 | 104.6 | 58.7 | 57.7 |
| fs_cold | 116.1 | 122.9 | 70.3 | 70.5 |
| sf_hot | 91.1 | 98.7 | 55.9 | 59.0 |

### Model

The `model` bench fits the real-number model (`model/spelter_trip.sv`) at each corner
from block simulations of the same corner and compares the model's rising trip, found
in Icarus by the same bisection, with the transistors' own. In the CI run the two agree
to within one step of the search (0.47 C) at TSEL=1 and ff_hot, and land on the same
step everywhere else. At tt and 27 C the model's supply current is 358.3 nA (TSEL=0) and
710.2 nA (TSEL=1) against 379.7 nA and 748.5 nA from the bench's own whole-circuit
transient, ratios of 0.944 and 0.949.

### Sequencer

The sequencer's bench (`tb/seq_tb.sv`) drives the front end's real-number model in
place of a free comparator: it releases RST_N at each of the eight phases and inside a
clock edge, changes TSEL in each cycle, and ramps the temperature across both trips
with TSEL changed between them both ways. It checks the width and order of RESET,
CLEAR and SAMPLE, OVT against CMP at each load and against the model's trip
(240 loads more than 1 C from it), VALID, and that no output is unknown after reset.
It runs at RTL in sign-off and at RTL and gate level in `make tests`.

The stock OpenROAD flow routes the synthesised netlist (`flow/run.sh`, sky130hd,
`CORNERS = slow fast`), and OpenSTA then times the routed design with one corner's
Liberty loaded at a time and a 5 % derate. The flow's own `make lvs` is left out,
because as installed its deck can't read a resistor of the cells' CDL. The routed
netlist adds a clock tree and three hold buffers to the 27 synthesised cells, which the
whole-circuit SPICE benches do not simulate.

## Layout

`layout/ctscore.tcl` draws the core with the kit's device generators in Magic
(`make layout` writes `build/layout/ctscore.gds`, which is never committed): M1/M2
interdigitated with dummies, M5 and the twelve M6 units in one common-centroid row
with dummies at both ends, M3, M4 and M7, the reset switch and limiter, the TSEL switch
and the 5 x 5 um MIM Cc, with substrate taps, an n-well ring, a tap strip between the
rows and straight wires drawn by the script. Every port is labelled on metal. Its
bounding box is 70.405 x 65.085 um (read from the gds of commit aac9184 with the
klayout module), 4582.3 um2 as signoff's ctscore run reports. The picture is made by
`make layout-png` (`tools/plot_layout.py`):

![ctscore layout](doc/ctscore_layout.png)

## Planted faults

Each fault is a patch in `tests/faults/` whose first lines say it is a deliberate test
bug; `signoff run` applies it to a copy and must see the named check fail.

| patch | what it does | caught by | CI run of aac9184 |
|---|---|---|---|
| `layout_m6_source.patch` | one M6 unit's source drawn on the VSS bus | LVS (ctscore) | caught |
| `limiter_gate_vdd.patch` | the reset limiter's gate on VDD, drawn and in the schematic: no reset current | startup_ovt (held_ratio still reads 1.0) | caught |
| `tsel_wrong_group.patch` | the TSEL switch in series with the three M6 units that should always conduct, drawn and in the schematic: K = 9 and 12 | trip_step | caught |
| `seq_sample_early.patch` | SAMPLE decoded from cycle 5, one cycle early | logic_bench (the sequencer's bench) | caught |

## Design review runs

Each run below was made once outside CI on 2026-12-25 on the circuits of commit
1c94a60 (the same circuits as the CI run), by its make target; `doc/design_review.rst`
gives the finding each answers.

- R2, critical slowing (`make r2-collapse`, fs_cold, TSEL=0, core extracted): the trip
  with a 16-cycle period is 85.107 C against 85.693 C with 8 cycles, 0.59 C lower,
  within the review's 1 C (1.35 C on the first cut).
- R5, sensitivity (`make r5-sensitivity`, tt, schematic, +-5 mV on each gate), rising
  trip per mV of gate offset, TSEL=0 / TSEL=1: M1 -1.479 / -1.209 C/mV, M2 +1.475 /
  +1.205, M3 -0.416 / -0.463, M4 +0.008 / +0.002, M5 -1.106 / -0.788, M6 +0.599 /
  +0.217, M7 +0.406 / +0.467, the comparator's input under 0.006. With the kit's
  mismatch figures these sum (root of squares) to 1.91 C and 1.71 C; `trip_mc` on the
  extracted core gives 2.14 C and 1.93 C.
- R10, hold history (`make r10-kick`, tt and fs_cold, both TSEL, core extracted): with
  VH preset 0.6 V away from VB at trip - 1 C and trip + 1 C the decision never changed,
  and VH at the first load moved by at most 0.19 mV, within the plan's 2 mV (28 mV on
  the first cut, before the hold node was cleared each period). VB drops by 17 to
  40 mV at tt and fs_cold as SAMPLE opens onto the emptied hold node, the same each
  period.
- R11 (D2), stopped clock (`make stopped-clock`): the currents are in the datasheet's
  interface contract.
- R12, TSEL step (`make tsel-step`): 13.25 cycles from the step to the new OVT, both
  ways.
- D3, falling trip under mismatch (`make d3-fall-mc`, 30 samples at fs_cold): the
  largest hysteresis is 0.055 C at both TSEL; no sample passes 1 C. The rising trips
  over the samples span 81.42 to 90.12 C at TSEL=0 (sigma 2.26 C; the sigma row is
  judged at tt) and 105.83 to 114.91 C at TSEL=1. The comparator's rising threshold
  under the on-state VB at trip - 0.5 C (mV):

  | corner | TSEL=0, 1.62 V | TSEL=0, 1.98 V | TSEL=1, 1.62 V | TSEL=1, 1.98 V |
  |---|---|---|---|---|
  | tt | 51.1 | 39.2 | 142.3 | 102.6 |
  | ss_cold | 44.9 | 32.3 | 139.9 | 99.5 |
  | ff_hot | 70.2 | 44.3 | 147.6 | 108.3 |
  | fs_cold | 44.4 | 30.8 | 118.3 | 81.4 |
  | sf_hot | 56.5 | 44.5 | 159.2 | 118.6 |

  The review's 50 mV is still missed at TSEL=0 after three attempts (0.4 mV at worst on
  the first cut); the hysteresis rows hold all the same. Open (d3_comparator_margin).
- Crossings (`make crossings`, the passives against the transistors: ff_hot with the
  MIM and resistors high, ss_cold with them low):

  | figure | ff_hot, passives high | ss_cold, passives low |
  |---|---|---|
  | schmitt rising / falling threshold | 0.445 / 0.400 V | 0.608 / 0.572 V |
  | schmitt hysteresis | 45.5 mV | 35.7 mV |
  | schmitt static current | 52.2 nA | 39.3 nA |
  | sh droop over 45 us after SAMPLE falls, VH at 0.5 V | 10.2 mV | -0.5 mV |
  | sh hold node capacitance | 17.5 fF | 12.9 fF |
  | sh kick on 1 pF, 0.4 V apart | 7.6 mV | 5.8 mV |
  | seq_cells RESET, SAMPLE width, period | 1, 1, 8 cycles | 1, 1, 8 cycles |
  | seq_cells supply current | 27.8 nA | 4.5 nA |
  | rising trip TSEL=0 / TSEL=1, 1.62 V | 74.30 / 96.48 C | 78.05 / 100.23 C |
  | TSEL step | 22.19 C | 22.19 C |
  | hysteresis TSEL=0 / TSEL=1 | 0.09 / 0.09 C | 0.22 / 0.22 C |
  | recovery | 1.938 periods | 1.938 periods |

  Every block works there, and the trips equal those of the corners with the usual
  passives.

## CPU time

The CI run of commit aac9184 (`.ci/run` on a clean clone, empty HOME) took
1321 s of wall time (22 min) and 115 CPU-minutes (user 6768 s, system 142 s), the
datasheet's current sweep included. The CI run of commit 4b30147, which moved the
model's probe bench to `tb/` and changed only documents besides, gave every figure of
the results table and the four pictures unchanged, in 1374 s of wall time and
121 CPU-minutes (user 7098 s, system 144 s). Bench by bench, measured on this 8-core
machine with `signoff sim` at every corner the rows name, one bench at a time:

| bench | runs | CPU time (user) | wall time | run |
|---|---|---|---|---|
| trip | 10 searches, 30 transients each | 568 s | about 300 s | commit 1c94a60 |
| model | 1 corner: sweeps, fits, model and transistor searches | 82 to 89 s (225 s at tt, with two whole-circuit transients) | 59 to 64 s (149 s at tt) | commit 1c94a60, -j 1 |
| flow | ORFS to the final gds, two STA sessions | 50 s | 51 s | commit 1c94a60 |
| seq | Icarus, model in the loop | 16 s | 16 s | commit 1c94a60 |
| supply | 4 searches | 89 s | 92 s | commit 12ef147 (earlier core) |
| trip_mc | 30 samples, 2 searches each | 997 s | 280 s | commit 12ef147 (earlier core) |
| headroom_trip | 10 searches and their headroom transients | 441 s | 138 s | commit 12ef147 (earlier core) |
| whole | 24 whole-circuit transients | 1156 s | 302 s | commit 12ef147 (earlier core) |
| whole_trip | 2 front-end and 2 whole-circuit searches | 310 s | 159 s | commit 12ef147 (earlier core) |
| startup | 5 whole-circuit transients | 397 s | 153 s | commit 12ef147 (earlier core) |
| loop | 5 operating points and .ac | 5.1 s | 3.7 s | commit 12ef147 (earlier core) |
| headroom | 1 operating point | 4.1 s | 4.3 s | commit 12ef147 (earlier core) |

The rows marked with the earlier core were not timed again on the present one, whose
devices are larger but whose netlist has the same number of elements. A whole-circuit
transient with the synthesised sequencer takes 45 to 120 s of CPU, because the kit's
flip-flops need reltol = 1e-5 in ngspice (see `doc/failures.rst`).

## Benches

| bench | kind | prints |
|---|---|---|
| trip | `benches/trip.py trip`: bracketed bisection to 0.5 C over four-period transients of the front end | rise_t0_c, rise_t1_c, step_c (TSEL=1 less TSEL=0), fall_tN_c, hyst_tN_c = abs(rise - fall), recover_tN_periods |
| supply | `benches/trip.py supply`, tt: rising trips at 1.62 and 1.98 V | shift_tN_c = abs(rise at 1.62 V - rise at 1.98 V) |
| trip_mc | `benches/trip.py mc`, one mismatch sample a run | rise_t0_c, rise_t1_c |
| headroom_trip | `benches/trip.py headroom`: rising trip search, then a transient 1 C below it | margin_t0_mv, margin_t1_mv |
| whole_trip | `benches/trip.py whole`: front-end search, then the whole circuit around its result | rise_t0_c, rise_t1_c |
| model | `benches/model.py`: block sweeps and transients, fit, the model's trip in Icarus, the transistors' trip; at tt the supply current against a whole-circuit transient | err_t0_c, err_t1_c, model_rise_tN_c, rise_tN_c, the fitted parameters, model_idd_tN_na, whole_idd_tN_na, idd_ratio_tN |
| whole | `benches/whole.sp`, whole circuit from power-up | power_uw, ovt_max_frac, ovt_min_frac, reset_cycle_na |
| loop | `benches/loop.sp`, .ac through the VB/VG break | gain_peak |
| startup | `benches/startup.sp`, all nodes at 0 V, supply ramp | held_ratio, ovt_max_frac |
| headroom | `benches/headroom.sp`, on-state operating point, both TSEL (`benches/headroom_core.sp` on the core alone) | margin_mv |
| seq | `benches/seq.sh rtl`, Icarus, the front end's model in the loop | failures, periods_checked, unknown_outputs |
| flow | `benches/flow.sh`: `flow/run.sh` in the bench's folder, then `tools/flowreport.py` | setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns, route_violations, antenna_violations |

Differences that a row bounds by a maximum alone (hysteresis, supply shift and the
model's error) are printed as magnitudes, so a negative difference cannot pass. A
rising trip is the lowest temperature at which a run started cold reads hot at its last
two OVT loads; a falling trip is the lowest at which a run started hot stays hot. Each
probe reads CMP at the OVT load instants (CLK's falling edge in cycle 0).

Outside CI, `benches/blocks.toml` holds each block's own bench (schmitt_dc, sh_droop,
seq_cells), `benches/review.toml` the whole-circuit review decks (stopped_clock,
tsel_step) and `benches/review_core.toml` the review runs on the core
(`benches/review_core.py`). `benches/datasheet.toml` runs the whole-circuit deck over
temperature for the datasheet's current curve.

## Use

Tools: ngspice 45, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts
(`FLOW_HOME`), Magic, Python 3 with NumPy, pytest and matplotlib, and the SKY130A kit
under `PDK_ROOT` (`/opt/pdk`). The project's sign-off is the machine's `signoff`
command; the project needs it and writes none of its checks. Only a last line of
`SIGNOFF PASS` is signed off.

On a fresh machine these two commands do all set-up:

```
make main     # whole circuit at tt: trip of each TSEL, power, OVT trace
make tests    # unit tests, sequencer bench at RTL and gate level
```

`.ci/run` installs what it uses (pytest, NumPy and matplotlib into a virtual
environment under `build/`, since a distribution's own python3 refuses pip installs),
builds the netlist and the core's layout, runs `make tests`, `make model` (the model
alone with its typical defaults) and `make flow` (the sequencer's routed flow), then
`signoff run` on every configuration in `signoff/`, and last `make datasheet`, which
redraws the datasheet's pictures from that run and a current sweep at tt. While
designing, one bench at one corner: `make sim BENCH=trip CORNER=tt`. The review runs
above are make targets: `r2-collapse`, `r5-sensitivity`, `r10-kick`, `stopped-clock`,
`tsel-step`, `d3-fall-mc`, `crossings`, `vth-step` and `blocks`.

## Files

| path | content |
|---|---|
| `cells/ctscore.spice` | core: M1 to M7, TSEL-switched M6 units, reset switch and limiter, Cc |
| `cells/sh.spice` | transmission-gate sample-and-hold with its clear switch |
| `cells/schmitt.spice` | nanopower Schmitt comparator |
| `cells/seq.spice` | sequencer as kit cells, generated by `tools/v2spice.py` (`make netlist`) |
| `top/spelter_trip.spice` | top level and the front end without the sequencer |
| `layout/ctscore.tcl` | the core's layout script (Magic, the kit's device generators) |
| `rtl/seq.sv`, `syn/seq.ys` | sequencer and its synthesis |
| `model/spelter_trip.sv` | real-number model of the front end and of the whole IP |
| `tb/seq_tb.sv`, `benches/seq.sh` | self-checking sequencer bench around the model |
| `flow/` | the sequencer's stock OpenROAD flow: configuration, constraints, run and STA scripts |
| `benches/` | ngspice decks, the trip-search and model benches, the review benches |
| `tools/tripsearch.py` | trip search: traces, decisions, bracketed bisection |
| `tools/modelfit.py` | the model's equations in NumPy and their fit |
| `tools/flowreport.py` | reads the flow's route, DRC and STA reports |
| `tools/plot_*.py` | the pictures in `doc/` |
| `signoff/` | sign-off configurations, locked rows, pending list |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/datasheet.md` | the datasheet |
| `doc/design_review.rst` | review findings and the tests that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
