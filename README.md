# spelter_trip

spelter_trip is an over-temperature switch for a SKY130 microcontroller. Its digital
output OVT rises when the die passes 75 C (TSEL=0) or 100 C (TSEL=1), and the whole
block draws under 1 uW at 1.8 V and 27 C. It is built from the kit's 1.8 V devices and
standard cells.

The core is a beta-multiplier self-bias loop whose resistor is a long NMOS (M7) in its
linear region. Its on-state folds away at a critical temperature set by the ratio K of
M6 to M5, which TSEL selects from unit devices (K = 3 or 12). A reset pulls the core's
output VB high for one 32.768 kHz clock cycle in eight, so each 244 us period starts
from the on-state and the loop keeps no hysteresis. In the last cycle a sample-and-hold
reads VB, and a nanopower Schmitt comparator turns the held voltage into CMP. A
synthesised SystemVerilog sequencer makes RESET and SAMPLE, registers TSEL and loads
OVT.

```
 CLK 32.768 kHz  RST_N  TSEL
   |               |     |
 [clkbuf]          |     |
 +-v---------------v-----v-+  RESET [inv] RESETB    +------------+   VB (= VG)
 | seq (SystemVerilog)     |----------------------->|  ctscore   |--------+
 | rst_n sync, 3-bit count |  TSEL_Q [buf]--------->| M1..M7, MR |        |
 | RESET in cycle 0        |                        | Cc, K(TSEL)|        |
 | SAMPLE in cycle 7       |  SAMPLE [buf, inv]-+   +------------+        |
 | OVT load: CLK fall, c.0 |                    +-->[ sh ]<---------------+
 | VALID with first load   |                          | VH
 +----^-------+------+-----+                     [ schmitt ]
      | CMP   | OVT  | VALID                          |
      +-------|------|--------------------------------+
            [buf]  [buf] --> pins OVT, VALID
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 32.768 kHz clock |
| RST_N | in | asynchronous reset, active low; released through two flip-flops |
| TSEL | in | 0 selects the 75 C trip, 1 the 100 C trip |
| OVT | out | 1 above the selected trip; 0 while VALID is 0 |
| VALID | out | 1 from the first OVT load of a period begun by a full RESET |

## Interface contract

- The first clock cycle after the synchronised release of RST_N is a full RESET cycle,
  and TSEL is registered on the edge that starts it. VALID and the first result come
  8.5 cycles later.
- While RST_N is low, RESET, SAMPLE, OVT and VALID are 0, so CLK may be stopped then
  with no reset current. CLK must not stop while RST_N is high.
- OVT may reflect the old TSEL for up to 16.5 clock cycles (504 us) after TSEL changes.
  Firmware must wait that long before it acts on OVT for the new selection. In the
  whole circuit at 90 C (tt, core extracted, TSEL stepped in cycle 3 each way,
  `make tsel-step`, 2026-12-25) the new OVT came 13.25 cycles after the step.
- From a collapsed core (VB at 0 V) OVT reads low within 15.5 cycles, below two periods.
- CLK stopped while RST_N is high is outside the contract. The circuit then draws the
  currents below (`make stopped-clock`, commit 12ef147, 2026-12-25: whole circuit, core
  extracted, TSEL=0, CLK held low or high for two periods, 16 cycles, then restarted):

  | CLK stopped in | level | tt, 27 C, 1.8 V (OVT 0) | ff_hot, 125 C, 1.98 V (OVT 1) |
  |---|---|---|---|
  | cycle 0 (RESET on) | low | 1090 nA | 1365 nA |
  | cycle 0 (RESET on) | high | 1090 nA | 1365 nA |
  | cycle 7 (SAMPLE on) | low | 182 nA | 66 nA |
  | cycle 7 (SAMPLE on) | high | 182 nA | 66 nA |

  OVT and VALID held their values while CLK was stopped in all eight runs (VALID at 1,
  OVT at 0 at tt and 1 at ff_hot), and no OVT load after the restart was wrong. A stop
  in cycle 0 leaves RESET on, so the core's pull-up and both branches run: 3.6 times the
  running mean at tt (0.30 uA, the power row at TSEL=0 over 1.8 V) and 5.8 times at
  ff_hot (0.24 uA, the stretch power row at TSEL=0 over 1.98 V).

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

The figures below come from the CI run of commit 12ef147 on 2026-12-25 (`.ci/run`
on a clean clone with an empty HOME, which runs `signoff run` on both configurations),
unless a row names another run. Limits are the specification's.

In every bench the core (ctscore) is the drawn layout, extracted with capacitance only,
and the kit's cells of the front end and the top level (inv_1, buf_1, buf_2,
clkbuf_1) are the kit's layouts, extracted. The sample-and-hold (sh) and the comparator
(schmitt) are simulated from their SPICE netlists with estimated wire loads, and the
sequencer is a netlist of kit cells taken from the kit's SPICE; so signoff reports each
of these rows as "met on the schematic". The column "not extracted" names those cells
for each row.

`signoff run signoff/ctscore.toml` ended SIGNOFF PASS: DRC 0 errors, LVS match (23
devices, 6 ports), 343.2 fF of extracted wiring, area 3737.4 um2, headroom 108.2 mV at
ss_cold on the extracted core alone, and the planted layout fault caught by LVS.
`signoff run signoff/spelter_trip.toml` ended SIGNOFF OPEN: 25 of 33 items of the
specification met; what is open is the model and the sequencer's routed flow, not built
yet (`signoff/pending`).

| row | limit | worst | where | range over corners | not extracted | bench |
|---|---|---|---|---|---|---|
| rising trip, TSEL=0 | 60 to 90 C | 87.89 C | fs_cold, 1.98 V | 68.67 to 87.89 C | sh, schmitt | trip |
| rising trip, TSEL=1 | 85 to 115 C | 111.48 C | fs_cold, 1.98 V | 88.52 to 111.48 C | sh, schmitt | trip |
| TSEL step | >= 15 C | 19.84 C | sf_hot, 1.62 V | 19.84 to 23.59 C | sh, schmitt | trip |
| hysteresis (falling trip), TSEL=0 | <= 2 C (stretch 1 C) | 0.41 C | ss_cold, 1.62 V | 0.09 to 0.41 C | sh, schmitt | trip |
| hysteresis (falling trip), TSEL=1 | <= 2 C (stretch 1 C) | 0.22 C | ss_cold, 1.98 V | 0.09 to 0.22 C | sh, schmitt | trip |
| recovery from VB = 0, 5 C below the trip | <= 2 periods | 1.938 | every corner | 1.938 | sh, schmitt | trip |
| supply shift 1.62 to 1.98 V, tt | <= 3 C | 0.47 C | tt | 0.47 C (TSEL=0), 0.47 C (TSEL=1) | sh, schmitt | supply |
| trip sigma, 30 mismatch samples, tt | <= 4 C | 1.948 C (TSEL=0) | tt | 1.707 C (TSEL=1) | sh, schmitt | trip_mc |
| power, 1.8 V, 27 C | <= 2 uW | 0.881 uW (TSEL=1) | tt | 0.545 uW (TSEL=0) | sh, schmitt, seq | whole |
| power, ff, 125 C (stretch) | <= 2 uW | 0.498 uW (TSEL=1) | ff_hot | 0.470 uW (TSEL=0) | sh, schmitt, seq | whole |
| whole circuit at 40 C: highest OVT | <= 0.1 vdd | 1.57e-5 vdd | ff_hot, TSEL=1 | 1.06e-5 to 1.57e-5 vdd | sh, schmitt, seq | whole |
| whole circuit at 125 C: lowest OVT after VALID | >= 0.9 vdd | 0.99999 vdd | sf_hot | | sh, schmitt, seq | whole |
| whole-circuit trip, TSEL=0 | 60 to 90 C | 77.86 C | tt | | sh, schmitt, seq | whole_trip |
| whole-circuit trip, TSEL=1 | 85 to 115 C | 99.48 C | tt | | sh, schmitt, seq | whole_trip |
| loop return ratio peak, 40 C | <= 0.7 | 0.421 | fs_cold | 0.378 to 0.421 | sh, schmitt, seq | loop |
| start-up held ratio, -20 C, 1.62 V | >= 0.95 | 1.000 | every corner | 1.000 | sh, schmitt, seq | startup |
| start-up highest OVT | <= 0.1 vdd | 1.31e-5 vdd | fs_cold | 0.93e-5 to 1.31e-5 vdd | sh, schmitt, seq | startup |
| headroom, least Vds - 4kT/q, ss_cold | >= 0 mV | 108.2 mV | ss_cold | | sh, schmitt, seq | headroom |
| headroom, core alone, ss_cold | >= 0 mV | 108.2 mV | ss_cold | | none | headroom (ctscore) |
| headroom 1 C below the trip, TSEL=0 | >= 0 mV | 67.27 mV | sf_hot, 1.62 V | 67.27 to 112.69 mV | sh, schmitt | headroom_trip |
| headroom 1 C below the trip, TSEL=1 | >= 0 mV | 54.95 mV | sf_hot, 1.98 V | 54.95 to 70.83 mV | sh, schmitt | headroom_trip |
| sequencer bench failures | 0 | 0 | Icarus | 57 periods checked | (logic) | seq |
| sequencer unknown outputs after reset | 0 | 0 | Icarus | | (logic) | seq |
| model agreement | <= 2 C | not built | | | | |
| routed sequencer slack and violations | | not built | | | | |

Rising trips by corner (C, from the same run, core extracted):

| corner | TSEL=0, 1.62 V | TSEL=0, 1.98 V | TSEL=1, 1.62 V | TSEL=1, 1.98 V |
|---|---|---|---|---|
| tt | 77.58 | 78.05 | 99.30 | 99.77 |
| ss_cold | 80.86 | 80.86 | 101.64 | 102.11 |
| ff_hot | 74.77 | 75.23 | 96.48 | 96.95 |
| fs_cold | 87.42 | 87.89 | 111.02 | 111.48 |
| sf_hot | 68.67 | 68.67 | 88.52 | 89.45 |

Extraction raised the trips by about one degree. At fs_cold, where they lie highest,
the same bench on the schematic (`signoff sim signoff/spelter_trip.toml trip --corner
fs_cold --schematic`, commit 12ef147, 2026-12-25; junction areas and estimated wire
loads) gives 86.48 / 86.95 C at TSEL=0 and 109.61 / 110.55 C at TSEL=1 (1.62 / 1.98 V),
against 87.42 / 87.89 C and 111.02 / 111.48 C with the core extracted. The highest trip,
87.89 C at fs_cold, keeps 2.1 C to the window's top edge; the lowest, 68.67 C at sf_hot,
keeps 8.7 C to its bottom.

The process spread follows the NMOS threshold. With the kit's nfet_01v8 vth0 alone
shifted at tt and 1.8 V (`make vth-step`, schematic, 2026-12-25), the rising trip moves
by 0.339 C/mV at TSEL=0 (68.20 C at -27 mV, 86.48 C at +27 mV) and 0.391 C/mV at
TSEL=1 (88.98 C to 110.08 C). These equal the fs and sf corner figures, so the PMOS
sections play little part.

### Headroom at the trip

M6's drain sits lowest at the hot trip, where VB is least. The `headroom_trip` bench
finds each rising trip and reads the least Vds - 4kT/q over M1 to M6 at the SAMPLE
instant of a settled period 1 C below it (a transient, as the trip search runs it).
The design aims at 50 mV over 4kT/q there (design review R7, D1). From the CI run of
commit 12ef147, core extracted (mV):

| corner | TSEL=0, 1.62 V | TSEL=0, 1.98 V | TSEL=1, 1.62 V | TSEL=1, 1.98 V |
|---|---|---|---|---|
| tt | 94.2 | 103.5 | 60.4 | 64.2 |
| ss_cold | 78.7 | 103.0 | 67.0 | 70.8 |
| ff_hot | 89.7 | 99.5 | 55.8 | 59.4 |
| fs_cold | 102.6 | 112.7 | 63.0 | 68.5 |
| sf_hot | 67.3 | 92.3 | 55.8 | 55.0 |

The least margin is 54.95 mV (TSEL=1, sf_hot, 1.98 V), above the 50 mV aim at every
corner and both supply ends. The first cut had -11 mV (TSEL=0) and -59 mV (TSEL=1) at
sf_hot, 1.62 V; `doc/failures.rst` gives the six sizings tried.

### Whole circuit

The whole circuit's power-up, OVT and VALID at tt, 40 C (TSEL=0) and 125 C (TSEL=1),
from the `whole` run timed below (`signoff sim signoff/spelter_trip.toml whole -j 4`,
commit 12ef147, 2026-12-25, core extracted; runs tt_temp_40_tsel_0 and
tt_temp_125_tsel_1), plotted by `tools/plot_whole.py`:

![whole circuit at tt](doc/whole_tt.png)

## Layout

`layout/ctscore.tcl` draws the core with the kit's device generators in Magic
(`make layout` writes `build/layout/ctscore.gds`, which is never committed): M1/M2
interdigitated with dummies, M5 and the twelve M6 units in one common-centroid row
with dummies at both ends, M3, M4 and M7, the reset switch and limiter, the TSEL switch
and the 5 x 5 um MIM Cc, with substrate taps, an n-well ring and straight wires drawn
by the script. Every port is labelled on metal. Its bounding box is 70.405 x
53.085 um (read from the gds of commit 12ef147 with the klayout module), 3737.4 um2 as
signoff's ctscore run reports. The picture is made by `make layout-png`
(`tools/plot_layout.py`, the klayout module of `$PYTHON_EXE`):

![ctscore layout](doc/ctscore_layout.png)

## Planted faults

Each fault is a patch in `tests/faults/` whose first lines say it is a deliberate test
bug; `signoff run` applies it to a copy and must see the named check fail.

| patch | what it does | caught by | CI run of 12ef147 |
|---|---|---|---|
| `layout_m6_source.patch` | one M6 unit's source drawn on the VSS bus | LVS (ctscore) | caught |
| `limiter_gate_vdd.patch` | the reset limiter's gate on VDD, drawn and in the schematic: no reset current | startup_ovt (held_ratio still reads 1.0) | caught |

## Design review runs

Each run below was made once outside CI on 2026-12-25, by its make target;
`doc/design_review.rst` gives the finding each answers.

- R2, critical slowing (`make r2-collapse`, fs_cold, TSEL=0, core extracted): VB at the
  SAMPLE instant lies 36.2, 66.6 and 105.6 mV under the comparator's falling threshold
  (0.511 V) at trip + 0.5, + 1 and + 2 C. The trip with a 16-cycle period is 86.221 C
  against 87.568 C with 8 cycles: 1.35 C lower (1.06 C on the schematic), against the
  review's 1 C. Open in `signoff/pending` (r2_period_term).
- R5, sensitivity (`make r5-sensitivity`, tt, schematic, +-5 mV on each gate), rising
  trip per mV of gate offset, TSEL=0 / TSEL=1: M1 -1.457 / -1.250 C/mV, M2 +1.455 /
  +1.248, M3 -0.414 / -0.463, M4 +0.010 / +0.002, M5 -1.055 / -0.780, M6 +0.556 /
  +0.213, M7 +0.402 / +0.463, the comparator's input under 0.004. With the kit's
  mismatch figures these sum (root of squares) to 1.87 C and 1.64 C; `trip_mc` on the
  extracted core gives 1.95 C and 1.71 C.
- R10, hold history (`make r10-kick`, tt and fs_cold, both TSEL, core extracted): with
  VH preset 0.6 V away from VB at trip - 1 C and trip + 1 C the decision never
  changed, but VH at the first load moved by up to 28 mV, against the plan's 2 mV.
  Open (r10_history).
- R11 (D2), stopped clock (`make stopped-clock`): the currents are in the interface
  contract above.
- R12, TSEL step (`make tsel-step`): 13.25 cycles from the step to the new OVT, both
  ways.
- D3, falling trip under mismatch (`make d3-fall-mc`, 30 samples at fs_cold): the
  largest hysteresis is 0.367 C (TSEL=0) and 0.055 C (TSEL=1); no sample passes 1 C.
  The rising trips over the samples span 83.99 to 91.68 C at TSEL=0 (sigma 2.06 C, 5 of
  30 above 90 C; the sigma row is judged at tt) and 107.06 to 114.44 C at TSEL=1. The
  comparator's rising threshold under the on-state VB at trip - 0.5 C (mV):

  | corner | TSEL=0, 1.62 V | TSEL=0, 1.98 V | TSEL=1, 1.62 V | TSEL=1, 1.98 V |
  |---|---|---|---|---|
  | tt | 18.4 | 14.5 | 140.8 | 101.7 |
  | ss_cold | 0.4 | 4.8 | 132.4 | 96.0 |
  | ff_hot | 35.6 | 27.2 | 143.4 | 107.2 |
  | fs_cold | 9.8 | 10.1 | 108.4 | 77.4 |
  | sf_hot | 17.5 | 17.7 | 156.4 | 115.9 |

  The review's 50 mV is missed at TSEL=0; the hysteresis rows hold all the same. Open
  (d3_comparator_margin).
- Crossings (`make crossings`, the passives against the transistors: ff_hot with the
  MIM and resistors high, ss_cold with them low):

  | figure | ff_hot, passives high | ss_cold, passives low |
  |---|---|---|
  | schmitt rising / falling threshold | 0.445 / 0.400 V | 0.608 / 0.572 V |
  | schmitt hysteresis | 45.5 mV | 35.7 mV |
  | schmitt static current | 52.2 nA | 39.3 nA |
  | sh droop to the OVT load | 7.2 mV | 6.8 mV |
  | sh hold node capacitance | 17.1 fF | 12.5 fF |
  | sh kick on 1 pF, 0.4 V apart | 7.6 mV | 5.7 mV |
  | seq_cells RESET, SAMPLE width, period | 1, 1, 8 cycles | 1, 1, 8 cycles |
  | seq_cells supply current | 27.5 nA | 4.4 nA |
  | rising trip TSEL=0 / TSEL=1, 1.62 V | 74.77 / 96.48 C | 80.39 / 101.64 C |
  | TSEL step | 21.72 C | 21.25 C |
  | hysteresis TSEL=0 / TSEL=1 | 0.22 / 0.09 C | 0.09 / 0.09 C |
  | recovery | 1.938 periods | 1.938 periods |

  Every block works there, and the trips lie within 0.5 C of the corners with the
  usual passives.

## CPU time

Measured on this 8-core machine on 2026-12-25 with `/usr/bin/time signoff sim
signoff/spelter_trip.toml BENCH -j 4` at every corner the rows name, one bench at a
time, core extracted. whole and whole_trip were timed on commit 12ef147, the others
earlier that day on the commits before it (6d36118 to bea4454), whose circuits, benches
and decks are the same; 12ef147 changed only which of the kit's cells the configuration
lists as extracted:

| bench | runs | CPU time (user) | wall time |
|---|---|---|---|
| trip | 10 searches, 30 transients each | 775 s | 246 s |
| supply | 4 searches | 89 s | 92 s |
| trip_mc | 30 samples, 2 searches each | 997 s | 280 s |
| headroom_trip | 10 searches and their headroom transients | 441 s | 138 s |
| whole | 24 whole-circuit transients | 1156 s | 302 s |
| whole_trip | 2 front-end and 2 whole-circuit searches | 310 s | 159 s |
| startup | 5 whole-circuit transients | 397 s | 153 s |
| loop | 5 operating points and .ac | 5.1 s | 3.7 s |
| headroom | 1 operating point | 4.1 s | 4.3 s |
| seq | Icarus | 1.5 s | 1.0 s |

A whole-circuit transient with the synthesised sequencer takes 45 to 120 s of CPU,
because the kit's flip-flops need reltol = 1e-5 in ngspice (see `doc/failures.rst`).
The CI run of commit 12ef147 (`.ci/run` on a clean clone, empty HOME) took 517 s of
wall time (8.6 min) and 56 CPU-minutes (user 3258 s, system 76 s). After a change to
the trip bench's code that keeps its figures, the CI run of commit 1fd0cdb gave every
figure of the results table unchanged in 539 s of wall time and 57 CPU-minutes (user
3367 s, system 77 s).

## Benches

| bench | kind | prints |
|---|---|---|
| trip | `benches/trip.py trip`: bracketed bisection to 0.5 C over four-period transients of the front end | rise_t0_c, rise_t1_c, step_c (TSEL=1 less TSEL=0), fall_tN_c, hyst_tN_c = abs(rise - fall), recover_tN_periods |
| supply | `benches/trip.py supply`, tt: rising trips at 1.62 and 1.98 V | shift_tN_c = abs(rise at 1.62 V - rise at 1.98 V) |
| trip_mc | `benches/trip.py mc`, one mismatch sample a run | rise_t0_c, rise_t1_c |
| headroom_trip | `benches/trip.py headroom`: rising trip search, then a transient 1 C below it | margin_t0_mv, margin_t1_mv |
| whole_trip | `benches/trip.py whole`: front-end search, then the whole circuit around its result | rise_t0_c, rise_t1_c |
| whole | `benches/whole.sp`, whole circuit from power-up | power_uw, ovt_max_frac, ovt_min_frac, reset_cycle_na |
| loop | `benches/loop.sp`, .ac through the VB/VG break | gain_peak |
| startup | `benches/startup.sp`, all nodes at 0 V, supply ramp | held_ratio, ovt_max_frac |
| headroom | `benches/headroom.sp`, on-state operating point, both TSEL (`benches/headroom_core.sp` on the core alone) | margin_mv |
| seq | `benches/seq.sh rtl`, Icarus | failures, periods_checked, unknown_outputs |

Differences that a row bounds by a maximum alone (hysteresis, supply shift, and the
model error to come) are printed as magnitudes, so a negative difference cannot pass.
A rising trip is the lowest temperature at which a run started cold reads hot at its
last two OVT loads; a falling trip is the lowest at which a run started hot stays hot.
Each probe reads CMP at the OVT load instants (CLK's falling edge in cycle 0).

Outside CI, `benches/blocks.toml` holds each block's own bench (schmitt_dc, sh_droop,
seq_cells), `benches/review.toml` the whole-circuit review decks (stopped_clock,
tsel_step) and `benches/review_core.toml` the review runs on the core
(`benches/review_core.py`).

## Use

Tools: ngspice 45, Icarus Verilog, Yosys, Magic, Python 3 with NumPy and pytest (and
matplotlib for the plots), and the SKY130A kit under `PDK_ROOT` (`/opt/pdk`). The
project's sign-off is the machine's `signoff` command; the project needs it and writes
none of its checks. Only a last line of `SIGNOFF PASS` is signed off.

On a fresh machine these two commands do all set-up:

```
make main     # whole circuit at tt: trip of each TSEL, power, OVT trace
make tests    # unit tests, sequencer bench at RTL and gate level
```

`.ci/run` installs what it uses (pytest and NumPy into a virtual environment under
`build/`, since a distribution's own python3 refuses pip installs), builds the netlist
and the core's layout, runs `make tests` and then `signoff run` on every configuration
in `signoff/`. While designing, one bench at one corner:
`make sim BENCH=trip CORNER=tt`. The review runs above are make targets: `r2-collapse`,
`r5-sensitivity`, `r10-kick`, `stopped-clock`, `tsel-step`, `d3-fall-mc`,
`crossings`, `vth-step` and `blocks`; `make plots` and `make layout-png` redraw the
pictures.

## Files

| path | content |
|---|---|
| `cells/ctscore.spice` | core: M1 to M7, TSEL-switched M6 units, reset switch and limiter, Cc |
| `cells/sh.spice` | transmission-gate sample-and-hold |
| `cells/schmitt.spice` | nanopower Schmitt comparator |
| `cells/seq.spice` | sequencer as kit cells, generated by `tools/v2spice.py` (`make netlist`) |
| `top/spelter_trip.spice` | top level and the front end without the sequencer |
| `layout/ctscore.tcl` | the core's layout script (Magic, the kit's device generators) |
| `rtl/seq.sv`, `syn/seq.ys` | sequencer and its synthesis |
| `tb/seq_tb.sv`, `benches/seq.sh` | self-checking sequencer bench |
| `benches/` | ngspice decks, the trip-search bench (`trip.py`) and the review benches |
| `tools/tripsearch.py` | trip search: traces, decisions, bracketed bisection |
| `tools/plot_whole.py`, `tools/plot_layout.py` | the two pictures in `doc/` |
| `signoff/` | sign-off configurations, locked rows, pending list |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/design_review.rst` | review findings and the tests that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
