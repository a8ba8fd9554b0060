# spelter_trip

spelter_trip is an over-temperature switch for a SKY130 microcontroller. Its digital
output OVT rises when the die passes 75 C (TSEL=0) or 100 C (TSEL=1), and the whole
block draws 0.552 uW (TSEL=0) and 0.679 uW (TSEL=1) at 1.8 V and 27 C. It is built from
the kit's 1.8 V devices and standard cells. The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives its pins, interface contract, electrical
characteristics and curves.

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

SAMPLE reaches the hold switches through an AND gate with CLEAR's inverse, so the
sample switch opens only once the clear switch is off.

The kit's models carry the BSIM4 diffusion-length stress terms (reference 3 um). Every
active finger of M1 to M7 sits in continuous diffusion between dummies, with each outer
gate edge 3.0 um from the diffusion's end, and every netlist that a bench simulates
states each device's sa and sb as drawn: the schematic by hand, the extracted core by
`tools/lodnet.py`, which measures them on the GDS.

## Sign-off

The project's sign-off is the machine's `signoff` command (`signoff help`); the project
needs it and writes none of its checks. It runs on two configurations:

- `signoff/spelter_trip.toml`: the whole IP, every row of the specification and the
  project's own rows.
- `signoff/ctscore.toml`: the core alone, drawn: DRC, LVS, capacitance-only extraction
  and the locked headroom row on the extracted core.

In both, the core signs off on the project's own extraction (`extracted =
"build/lod/ctscore.spice"`): `make lod` extracts the flattened layout with Magic
(capacitance only, as signoff's own extraction) and `tools/lodnet.py` adds each
finger's sa and sb, measured on the GDS, to every MOS device. signoff checks that this
netlist matches the schematic and holds at least half of Magic's capacitance (it holds
all of it).

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item
that failed or is not built stands in `signoff/pending`, with its reason, and CI prints
that list.

## Results

The figures below come from the CI run of commit ecbcd90 on 2026-12-25 (`.ci/run` on a
clean clone with an empty HOME, which runs `signoff run` on both configurations),
unless a row names another run. Limits are the specification's, or the project's own
where the row says so.

In every bench the core (ctscore) is the drawn layout, extracted with capacitance only
and with each finger's sa and sb, and the kit's cells of the front end and the top level
(inv_1, buf_1, and2_1, buf_2, clkbuf_1) are the kit's layouts, extracted. The
sample-and-hold (sh) and the comparator (schmitt) are simulated from their SPICE
netlists with estimated wire loads and without sa/sb (they are not drawn yet), and the
sequencer is a netlist of kit cells taken from the kit's SPICE with an estimated wire
load of 1 fF a pin on each of its nets (`tools/v2spice.py`); so signoff reports each
of these rows as "met on the schematic". The column "not extracted" names those cells
for each row.

`signoff run signoff/ctscore.toml` ended SIGNOFF PASS: DRC 0 errors, LVS match (38
devices, 6 ports), 404.6 fF of extracted wiring, area 4842.7 um2, headroom 81.9 mV at
ss_cold on the extracted core alone, and the planted layout fault caught by LVS.
`signoff run signoff/spelter_trip.toml` passed every one of the 39 items of its spec check (the specification's rows and the project's own); its planted faults were still running when this README was written, so its verdict is not quoted here.

| row | limit | worst | where | range over corners | not extracted | bench |
|---|---|---|---|---|---|---|
| rising trip, TSEL=0 | 60 to 90 C | 84.61 C | fs_cold, 1.98 V | 65.86 to 84.61 C | sh, schmitt | trip |
| rising trip, TSEL=1 | 85 to 115 C | 111.48 C | fs_cold, 1.98 V | 88.98 to 111.48 C | sh, schmitt | trip |
| TSEL step | >= 15 C | 23.12 C | sf_hot | 23.12 to 26.88 C | sh, schmitt | trip |
| hysteresis (falling trip), TSEL=0 | <= 2 C (stretch 1 C) | 0.22 C | tt, ff_hot 1.62 V | 0.09 to 0.22 C | sh, schmitt | trip |
| hysteresis (falling trip), TSEL=1 | <= 2 C (stretch 1 C) | 0.22 C | sf_hot, ff_hot 1.62 V, fs_cold 1.98 V | 0.09 to 0.22 C | sh, schmitt | trip |
| recovery from VB = 0, 5 C below the trip | <= 2 periods | 1.938 | every corner | 1.938 | sh, schmitt | trip |
| supply shift 1.62 to 1.98 V, tt | <= 3 C | 0.47 C (both TSEL) | tt | 0.47 C | sh, schmitt | supply |
| trip sigma, 30 mismatch samples, tt | <= 4 C | 1.70 C (TSEL=0) | tt | 1.30 C (TSEL=1) | sh, schmitt | trip_mc |
| power, 1.8 V, 27 C | <= 2 uW | 0.679 uW (TSEL=1) | tt | 0.552 uW (TSEL=0) | sh, schmitt, seq | whole |
| power_t0 / power_t1 (own rows), 1.8 V, 27 C | <= 0.6 / 0.9 uW | 0.552 / 0.679 uW | tt | | sh, schmitt, seq | whole |
| power, ff, 125 C (stretch) | <= 2 uW | 0.381 uW (TSEL=1) | ff_hot | 0.298 uW (TSEL=0) | sh, schmitt, seq | whole |
| whole circuit at 40 C: highest OVT | <= 0.1 vdd | 7.39e-6 vdd | ff_hot | 5.44e-6 to 7.39e-6 vdd | sh, schmitt, seq | whole |
| whole circuit at 125 C: lowest OVT after VALID | >= 0.9 vdd | 0.999994 vdd | tt, ss_cold, sf_hot | 0.999994 to 0.999995 vdd | sh, schmitt, seq | whole |
| whole-circuit trip, TSEL=0 | 60 to 90 C | 75.23 C | tt | | sh, schmitt, seq | whole_trip |
| whole-circuit trip, TSEL=1 | 85 to 115 C | 99.77 C | tt | | sh, schmitt, seq | whole_trip |
| near_cold (own row): whole circuit 2.5 C below the DC fold, highest OVT | <= 0.1 vdd | 7.97e-6 vdd | ff_hot, TSEL=1 | 5.78e-6 to 7.97e-6 vdd | sh, schmitt, seq | near |
| near_hot (own row): whole circuit 2.5 C above the DC fold, lowest OVT after VALID | >= 0.9 vdd | 0.99999 vdd | tt, TSEL=0 | 0.99999 to 1.0 vdd | sh, schmitt, seq | near |
| lod_shift_t0 / t1 (own rows): DC fold with sa/sb less without | <= 1 C | 0.464 / 0.594 C | ff_hot / fs_cold | 0.449 to 0.594 C | (core only) | lod |
| loop return ratio peak, 40 C | <= 0.7 | 0.396 | sf_hot | 0.305 to 0.396 | sh, schmitt, seq | loop |
| start-up held ratio, -20 C, 1.62 V | >= 0.95 | 1.000 | every corner | 1.000 | sh, schmitt, seq | startup |
| start-up highest OVT | <= 0.1 vdd | 5.88e-6 vdd | fs_cold | 4.59e-6 to 5.88e-6 vdd | sh, schmitt, seq | startup |
| headroom, least Vds - 4kT/q, ss_cold | >= 0 mV | 82.1 mV | ss_cold | | sh, schmitt, seq | headroom |
| headroom, core alone, ss_cold | >= 0 mV | 81.9 mV | ss_cold | | none | headroom (ctscore) |
| headroom 1 C below the trip (own rows), TSEL=0 / TSEL=1 | >= 0 mV | 86.6 / 69.8 mV | sf_hot 1.62 V / ss_cold 1.62 V | 86.6 to 122.0 / 69.8 to 88.8 mV | sh, schmitt | headroom_trip |
| model's trip against the transistors', TSEL=0 | <= 2 C | 0.47 C | ff_hot | 0.00 to 0.47 C | sh, schmitt | model |
| model's trip against the transistors', TSEL=1 | <= 2 C | 0.47 C | ff_hot | 0.00 to 0.47 C | sh, schmitt | model |
| sequencer bench failures | 0 | 0 | Icarus | 279 periods checked | (logic) | seq |
| sequencer unknown outputs after reset | 0 | 0 | Icarus | | (logic) | seq |
| routed sequencer, setup slack, slow / fast | >= 0 ns | 13731.5 / 13732.4 ns | | | (logic) | flow |
| routed sequencer, hold slack, slow / fast | >= 0 ns | 0.695 / 0.229 ns | | | (logic) | flow |
| routed sequencer, route and antenna violations | 0 | 0 and 0 | | | (logic) | flow |

Rising trips by corner (C, from the same run, core extracted):

| corner | TSEL=0, 1.62 V | TSEL=0, 1.98 V | TSEL=1, 1.62 V | TSEL=1, 1.98 V |
|---|---|---|---|---|
| tt | 74.77 | 75.23 | 99.77 | 100.23 |
| ss_cold | 77.11 | 77.58 | 102.11 | 102.58 |
| ff_hot | 72.42 | 73.36 | 96.95 | 97.89 |
| fs_cold | 84.14 | 84.61 | 111.02 | 111.48 |
| sf_hot | 65.86 | 66.33 | 88.98 | 89.45 |

At tt both trips lie within 0.25 C of 75 C and 100 C at both supply ends. The highest
trip at TSEL=0, 84.61 C (fs_cold, 1.98 V), keeps 5.39 C to the window's top edge and the lowest,
65.86 C (sf_hot, 1.62 V), 5.86 C to its bottom; at TSEL=1 the highest, 111.48 C (fs_cold, 1.98 V), keeps 3.52 C and
the lowest, 88.98 C (sf_hot, 1.62 V), 3.98 C. The process spread follows the NMOS threshold, as on
the earlier core (`make vth-step`, R3 in `doc/design_review.rst`).

### Diffusion length

The `lod` bench finds the DC fold of the open-loop core (VG forced, RESETB high,
`tools/fold.py`) on the extracted netlist as it is and with every sa, sb and sd
removed, which the models take as their reference geometry. From the same CI run:

| corner | DC fold TSEL=0, as drawn / reference | shift | DC fold TSEL=1, as drawn / reference | shift |
|---|---|---|---|---|
| tt | 74.245 / 74.699 | 0.454 | 98.976 / 99.501 | 0.526 |
| ss_cold | 75.730 / 76.184 | 0.454 | 100.622 / 101.150 | 0.529 |
| ff_hot | 72.517 / 72.981 | 0.464 | 97.082 / 97.608 | 0.526 |
| fs_cold | 83.073 / 83.533 | 0.461 | 109.987 / 110.581 | 0.594 |
| sf_hot | 65.416 / 65.865 | 0.449 | 89.122 / 89.617 | 0.495 |

The drawn lengths lower the fold by 0.45 to 0.59 C, within the project's 1 C
(lod_shift rows): the outer edges sit at the reference, and only the inner edge of a
finger in a pair (4.29 um) lies farther out. The sampled rising trip lies 0.5 to
1.5 C above the DC fold (the time the collapse takes within seven cycles).

Each active device as drawn, measured on the GDS by `tools/lodnet.py` (um; a pair is
two fingers with a shared middle column, each finger 3.0 um from the diffusion's end on
its outer side and 4.29 um on its inner side):

| devices | fingers | SA | SB | sd |
|---|---|---|---|---|
| M1A, M1B, M2A, M2B (PMOS pairs, 15 um fingers) | 2 each | 3 | 3 | 0.29 |
| M3 (pair, 22.75 um fingers, VB in the middle) | 2 | 3 | 3 | 0.29 |
| M4 (pair, 20 um fingers, VC in the middle) | 2 | 3 | 3 | 0.29 |
| M5A1 to M5D2 (6.25 um fingers, one of a pair each) | 1 each | 3 | 4.29 | |
| M6A to M6L (pairs, 6.25 um fingers, VC in the middle) | 2 each | 3 | 3 | 0.29 |
| M7A (0.5 x 10 um) | 1 | 3 | 13.69 | |
| M7B (0.5 x 10.4 um) | 1 | 13.29 | 3 | |
| MS5, MS7, MIN, MIP, MR1A to MR1C, MR2, MR3 (switches, inverter, reset chain) | 1 each | 0.29 | 0.29 | |

The same figures stand in `cells/ctscore.spice`. The switches, the inverter and the
reset chain sit on their own islands and do not set the trip.

### Headroom at the trip

M6's drain sits lowest at the hot trip, where VB is least. The `headroom_trip` bench
finds each rising trip and reads the least Vds - 4kT/q over M1 to M6 at the SAMPLE
instant of a settled period 1 C below it. The design aims at 50 mV over 4kT/q there
(design review R7, D1). From the same CI run, core extracted (mV):

| corner | TSEL=0, 1.62 V | TSEL=0, 1.98 V | TSEL=1, 1.62 V | TSEL=1, 1.98 V |
|---|---|---|---|---|
| tt | 104.9 | 112.0 | 73.2 | 81.2 |
| ss_cold | 103.4 | 112.4 | 69.8 | 80.9 |
| ff_hot | 100.9 | 99.9 | 79.3 | 75.8 |
| fs_cold | 114.2 | 122.0 | 78.9 | 88.8 |
| sf_hot | 86.6 | 95.5 | 74.8 | 78.9 |

The least is 69.8 mV (TSEL=1, ss_cold, 1.62 V), above the 50 mV aim at every corner
(55.9 mV on the earlier core).

### Model

The `model` bench fits the real-number model (`model/spelter_trip.sv`) at each corner
from block simulations of the same corner and compares the model's rising trip, found
in Icarus by the same bisection, with the transistors' own. The stack's offset and M7's
beta are fitted for each K, since K = 12 runs M5 at four times the density and M7 at
twice the length (at tt the fit gives beta7_k12 / beta7_k3 = 0.50). In the CI run the model's rising trip landed
on the same step of the search as the transistors' at every corner and both TSEL but
ff_hot, where it lay one step (0.47 C) lower at both TSEL; the rows allow 2 C. At tt and
27 C the model's supply current is 284.0 nA (TSEL=0) and 394.0 nA (TSEL=1), 0.927 and
1.045 of the whole circuit's (306.6 and 377.1 nA in the bench's own whole-circuit
transients).

### Sequencer

The sequencer's bench (`tb/seq_tb.sv`) drives the front end's real-number model in
place of a free comparator: it releases RST_N at each of the eight phases and inside a
clock edge, changes TSEL in each cycle, and ramps the temperature across both trips
with TSEL changed between them both ways. It checks the width and order of RESET,
CLEAR and SAMPLE, OVT against CMP at each load and against the model's trip, VALID, and
that no output is unknown after reset. It runs at RTL in sign-off and at RTL and gate
level in `make tests`.

The stock OpenROAD flow routes the synthesised netlist (`flow/run.sh`, sky130hd,
`CORNERS = slow fast`), and OpenSTA then times the routed design with one corner's
Liberty loaded at a time and a 5 % derate. The flow's own `make lvs` is left out,
because as installed its deck can't read a resistor of the cells' CDL. The routed
netlist adds a clock tree and hold buffers to the synthesised cells, which the
whole-circuit SPICE benches do not simulate.

### Whole-circuit simulation

The kit's flip-flops lose their state in ngspice unless the step is held small. Every
deck that runs the synthesised sequencer uses reltol = 1e-5, `method=gear` and a
100 ns maximum step. Gear alone, as the design review proposed, still let the state
flip-flop change on a falling clock edge at ff_hot, TSEL=0, 75.02 C, so every period
was seven cycles; a 100 ns maximum step held it (so did 50 ns, reltol = 1e-6 or
trtol = 1, at more CPU; 200 ns did not). The `near` bench voids any run whose
sequencer period is not eight cycles.

## Layout

`layout/ctscore.tcl` draws the core with the kit's device generators in Magic
(`make layout` writes `build/layout/ctscore.gds`, which is never committed). It reads
the generator's geometry from a probe device (0.29 um from a gate edge to the end of
the diffusion, a 0.23 um column), so a dummy of 3.0 - 2 x 0.29 = 2.42 um makes each
outer gate edge of a group 3.0 um from the diffusion's end. Every active group is one
or two fingers between two such dummies, each a generated device abutted on the
group's end column and shorted to that column's net, so LVS drops it:

- M5/M6: two rows of eight islands of two 6.25 um fingers, M6 units sharing VC in the
  middle, M5's eight fingers in four pairs sharing VA, point-symmetric about the array's
  centre. The script checks that M5A (the TSEL=1 device), M5 and M6 have their
  centroids at the centre and that M5 is spread over both rows (design review L3).
- The row between: the TSEL inverter, MS5, MS7, the M7 island (dummy, M7A, V7, M7B,
  dummy), the 5 x 5 um MIM Cc, M4 (pair, VC in the middle) and M3 (pair, VB in the
  middle, so the dummies sit on VA and add no gate to VB).
- The n-well row: the reset chain (three stacked limiters, two switches) and the mirror
  as four PMOS pairs M1A, M2A, M2B, M1B (ABBA, both centroids at one point).

Substrate taps ring the NMOS rows with a strip between them, an n-well ring surrounds
the PMOS row, and every port and inner net is labelled on drawn metal. The bounding
box is 75.32 x 64.30 um, 4842.7 um2 as signoff's ctscore run reports. The shorted
dummies put about 0.26 pF on VA, 0.18 pF on PG and 0.99 pF on VD at tt (a 1 kHz
small-signal reading of the extracted netlist outside the project) and none on VB.
The picture is made by `make layout-png` (`tools/plot_layout.py`):

![ctscore layout](doc/ctscore_layout.png)

## Planted faults

Each fault is a patch in `tests/faults/` whose first lines say it is a deliberate test
bug; `signoff run` applies it to a copy and must see the named check fail.

| patch | what it does | caught by | CI run of ecbcd90 |
|---|---|---|---|
| `layout_m6_source.patch` | one M6 unit's sources drawn on VSS | LVS (ctscore) | caught |
| `limiter_gate_vdd.patch` | the reset limiters' gates on VDD, drawn and in the schematic: no reset current | startup_ovt | caught: startup_ovt 1.0001 of VDD at all five corners (limit 0.1) |
| `tsel_wrong_group.patch` | the TSEL switch in series with M5A instead of M5B to M5D, drawn and in the schematic: K = 3 and 4, the TSEL=1 trip falls below the other | trip_step | caught: step -14.34 to -12.79 C in all ten runs (limit 15); the TSEL=1 trip fell to 53.07 C at sf_hot, which the trip search now reaches by widening to the temperature range |
| `seq_sample_early.patch` | SAMPLE decoded from cycle 5, one cycle early | logic_bench (the sequencer's bench) | caught: 3581 failed checks |

## Design review runs

`doc/design_review.rst` gives the finding that each run answers.

Made on the present core (commits 8e4b3d1 to dccaf9b, whose core, sample-and-hold and
comparator are the same; dccaf9b adds the sequencer's wire loads):

- D3, comparator margin (`signoff sim benches/review_core.toml cmp_margin`, every
  corner and both supply ends, core extracted with sa/sb, commit 82051ab's core with
  M7B at 9.75 um, the TSEL=1 trips 1.4 C higher than now): the comparator's rising
  threshold under the on-state VB at trip - 0.5 C (mV):

  | corner | TSEL=0, 1.62 V | TSEL=0, 1.98 V | TSEL=1, 1.62 V | TSEL=1, 1.98 V |
  |---|---|---|---|---|
  | tt | 46.0 | 37.5 | 82.6 | 63.3 |
  | ss_cold | 33.6 | 31.3 | 50.7 | 48.8 |
  | ff_hot | 64.6 | 42.3 | 112.9 | 82.2 |
  | fs_cold | 41.1 | 29.9 | 36.0 | 33.1 |
  | sf_hot | 51.0 | 44.3 | 119.0 | 87.9 |

  The review's 50 mV is still missed. Open (d3_comparator_margin). The falling trip
  stays within 0.22 C of the rising one at every corner in the CI run.
- D5, the whole circuit near the trip at ff_hot (on the redrawn core during its
  centring, before M7B's last length): without gear the `whole` deck at 73.5 C, TSEL=0
  read OVT = 1.00001 of VDD (below the trip) and 0.815 uW; with gear
  1.6e-5 and 0.627 uW. At 75.02 C gear alone let the sequencer slip to seven-cycle
  periods, which gear with a 100 ns maximum step held (above). The `near` rows now run
  2.5 C either side of every corner's DC fold.
- Collapsed VB at 125 C (L2): VB during SAMPLE at 125 C, read from the traces of the CI run's
  `whole` bench (35 us before the third OVT load): 195 to 319 mV at TSEL=0 and 296 to
  444 mV at TSEL=1 over the corners, 257 mV at tt and TSEL=0 against 0.39 V on the
  earlier core. The core alone on a schematic of the redraw (before M3 became a pair
  and M7B reached its last length), reset every period by a source, reached 24 to
  81 mV by the end of cycle 7 at tt and ff, 1.98 V; what holds the extracted core's VB
  higher in the whole circuit has not been traced.

- R2, critical slowing (`make r2-collapse` at commit dccaf9b, fs_cold, TSEL=0, core
  extracted with sa/sb): the trip with a 16-cycle period was 83.35 C against 84.11 C
  with 8 cycles, 0.76 C lower, within the review's 1 C. Sampled 0.5, 1 and 2 C above
  the 8-cycle trip, VH at the load sat 64, 111 and 163 mV under the comparator's
  falling threshold.
- R10, hold history (`make r10-kick` at commit dccaf9b, tt and fs_cold, both TSEL,
  core extracted with sa/sb): with VH preset 0.6 V away from VB at trip - 1 C and
  trip + 1 C the decision never changed, and VH at the first load moved by at most
  1.79 mV (tt, TSEL=0, trip - 1 C; 0.13 mV at most at fs_cold), within the plan's 2 mV.
- R11 (D2), stopped clock (`make stopped-clock` at commit dccaf9b, tt and ff_hot, CLK
  held low or high for 16 cycles in cycle 0, 3 or 7): OVT and VALID held in all twelve
  runs and no load after the restart was wrong; the currents are in the datasheet's
  interface contract. R12, TSEL step (`make tsel-step` at commit dccaf9b, tt, 90 C):
  the new OVT 13.25 cycles after the step, each way.
- D3, falling trip under mismatch (the fall_mc half of `make d3-fall-mc` at commit
  dccaf9b, 30 fixed-seed samples at fs_cold, 1.8 V, core extracted with sa/sb, searched
  to 0.1 C): the largest hysteresis was 0.055 C at both TSEL, as on the core of commit
  1c94a60.

Made on the core of commit 1c94a60, before the redraw, and not repeated on the present
core (their figures describe that core):

- R5, sensitivity (`make r5-sensitivity`, tt, schematic, +-5 mV on each gate), rising
  trip per mV of gate offset, TSEL=0 / TSEL=1: M1 -1.479 / -1.209 C/mV, M2 +1.475 /
  +1.205, M3 -0.416 / -0.463, M4 +0.008 / +0.002, M5 -1.106 / -0.788, M6 +0.599 /
  +0.217, M7 +0.406 / +0.467, the comparator's input under 0.006.
- Crossings (`make crossings`, the passives against the transistors: ff_hot with the
  MIM and resistors high, ss_cold with them low): every block worked there, and the
  trips equalled those of the corners with the usual passives.

The core's redraw changed K's switching, M7 and the reset limiter, so these two runs
must be made again before their figures stand for the present core; R5 also needs its
offsets moved to the redrawn core's device names.

## CPU time

The CI run of commit ecbcd90 (`.ci/run` on a clean clone, empty HOME, nothing else
running on the machine's 8 cores) took 4127 s, 69 minutes: about 5 minutes on set-up,
tests, the model's own check, the flow and the ctscore sign-off, 49 minutes on
spelter_trip's spec check (2961 s, 39 items) and 15 minutes on its planted faults
(873 s). This is over the project's 45 minutes (aim 35) and stands in `signoff/pending`
as ci_time. The run of commit 8e4b3d1 had taken over 95 minutes, with two datasheet
transients beside it for a while and the whole circuit's trip bisected one transient
after another. Bench by bench, from the start of each bench's first run folder to the
last file written in that bench's folders (the benches overlap, so the spans do not add
up):

| bench | runs | span | from and to, minutes after the clone |
|---|---|---|---|
| trip | 10 | 6.1 min | 4.9 to 11.1 |
| supply | 1 | 3.3 min | 8.0 to 11.4 |
| trip_mc | 30 | 7.4 min | 8.0 to 15.4 |
| whole | 24 | 14.6 min | 14.0 to 28.7 |
| whole_trip | 1 | 15.1 min | 26.4 to 41.5 |
| loop | 5 | 0.1 min | 26.4 to 26.4 |
| startup | 5 | 8.1 min | 26.4 to 34.6 |
| headroom | 1 | 0.0 min | 28.5 to 28.5 |
| model | 5 | 15.2 min | 28.5 to 43.7 |
| seq | 1 | 1.8 min | 33.0 to 34.8 |
| flow | 1 | 3.3 min | 33.5 to 36.8 |
| near | 10 | 18.0 min | 34.6 to 52.5 |
| headroom_trip | 10 | 6.8 min | 46.9 to 53.8 |
| lod | 5 | 1.8 min | 52.4 to 54.2 |

The whole circuit's own trip search (`whole_trip`) now runs its four whole-circuit
transients, 0.5 C apart around the front end's trip, two at a time for each TSEL (15
minutes, against 53 for the bisection in the run of 8e4b3d1); a trip outside them would
send it on serially. The spec check is bound by CPU: its job spans add up to about
eight times its wall time.

A whole-circuit transient with the synthesised sequencer takes about 200 s of CPU
with the trapezoidal rule and about 330 s with gear and the 100 ns maximum step (tt,
27 C, TSEL=0, the `whole` deck run alone on this machine); the kit's flip-flops need
both (see `doc/failures.rst`). The `whole` deck now averages the power over the second
period after the first load and stops at 0.95 ms.

## Benches

| bench | kind | prints |
|---|---|---|
| trip | `benches/trip.py trip`: bracketed bisection to 0.5 C over four-period transients of the front end, a missing end widened as far as -20 or 125 C | rise_t0_c, rise_t1_c, step_c (TSEL=1 less TSEL=0), fall_tN_c, hyst_tN_c = abs(rise - fall), recover_tN_periods |
| supply | `benches/trip.py supply`, tt: rising trips at 1.62 and 1.98 V | shift_tN_c = abs(rise at 1.62 V - rise at 1.98 V) |
| trip_mc | `benches/trip.py mc`, one mismatch sample a run | rise_t0_c, rise_t1_c |
| headroom_trip | `benches/trip.py headroom`: rising trip search, then a transient 1 C below it | margin_t0_mv, margin_t1_mv |
| whole_trip | `benches/trip.py whole`: front-end search, then the whole circuit at four temperatures 0.5 C apart around its result, two at a time for each TSEL | rise_t0_c, rise_t1_c |
| lod | `benches/lod.py`: the open-loop core's DC fold (`tools/fold.py`) with sa, sb and sd as drawn and without them | fold_tN_c, fold_reference_tN_c, shift_tN_c = abs(difference) |
| near | `benches/near.py`, each TSEL: the DC fold, then the whole circuit from power-up 2.5 C below and above it; a run whose sequencer period is not eight cycles fails | fold_c, cold_ovt_max_frac, hot_ovt_min_frac |
| model | `benches/model.py`: block sweeps and transients, fit, the model's trip in Icarus, the transistors' trip; at tt the supply current against a whole-circuit transient | err_t0_c, err_t1_c, model_rise_tN_c, rise_tN_c, the fitted parameters, model_idd_tN_na, whole_idd_tN_na, idd_ratio_tN |
| whole | `benches/whole.sp`, whole circuit from power-up | power_uw, ovt_max_frac, ovt_min_frac, reset_cycle_na |
| loop | `benches/loop.sp`, .ac through the VB/VG break | gain_peak |
| startup | `benches/startup.sp`, all nodes at 0 V, supply ramp | held_ratio, ovt_max_frac |
| headroom | `benches/headroom.sp`, on-state operating point, both TSEL (`benches/headroom_core.sp` on the core alone) | margin_mv |
| seq | `benches/seq.sh rtl`, Icarus, the front end's model in the loop | failures, periods_checked, unknown_outputs |
| flow | `benches/flow.sh`: `flow/run.sh` in the bench's folder, then `tools/flowreport.py` | setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns, route_violations, antenna_violations |

Differences that a row bounds by a maximum alone (hysteresis, supply shift, the
model's error and the diffusion-length shift) are printed as magnitudes, so a negative
difference cannot pass. A rising trip is the lowest temperature at which a run started
cold reads hot at its last two OVT loads; a falling trip is the lowest at which a run
started hot stays hot. Each probe reads CMP at the OVT load instants (CLK's falling
edge in cycle 0). The DC fold is where the largest VB - VG of the open loop falls
through zero: a 4 C grid brackets it, and sweeps 0.25 C apart inside the bracket give
it by interpolation.

The project's own rows, beside the specification's: lod_shift_t0/t1 (at most 1 C,
every corner), near_cold and near_hot (OVT after VALID at most 0.1 and at least 0.9 of
VDD, every corner, both TSEL), power_t0 and power_t1 (at most 0.6 and 0.9 uW at tt,
27 C, 1.8 V) and headroom_trip_t0/t1 (at least 0 mV, every corner, both supply ends).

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
environment under `build/`, since a distribution's own python3 refuses pip installs,
and the distribution's Icarus when `/usr/bin/iverilog` is missing, since the model's
tests compile it with both Icarus versions), builds the netlist, the core's layout and
its extraction with sa/sb (`make build`), runs `make tests`, `make model` (the model
alone with its typical defaults) and `make flow` (the sequencer's routed flow), then
`signoff run` on every configuration in `signoff/`. `make datasheet` redraws the
datasheet's pictures from a sign-off report and a current sweep at tt (16
whole-circuit transients); it is left out of CI for its CPU time. The pictures in `doc/`
other than the layout come from the CI run of commit ecbcd90: its report
(`tools/plot_trips.py`) and two of its `whole` runs (`tools/plot_whole.py`); the
current sweep has not been run on the present core. While designing, one bench at one corner: `make sim BENCH=trip
CORNER=tt`. The review runs
above are make targets: `r2-collapse`, `r5-sensitivity`, `r10-kick`, `stopped-clock`,
`tsel-step`, `d3-fall-mc`, `crossings`, `vth-step` and `blocks`.

## Files

| path | content |
|---|---|
| `cells/ctscore.spice` | core: M1 to M7 with sa/sb as drawn, TSEL-switched M5 units and M7 segment, reset switch and limiters, Cc |
| `cells/sh.spice` | transmission-gate sample-and-hold with its clear switch |
| `cells/schmitt.spice` | nanopower Schmitt comparator |
| `cells/seq.spice` | sequencer as kit cells, generated by `tools/v2spice.py` (`make netlist`) |
| `top/spelter_trip.spice` | top level and the front end without the sequencer |
| `layout/ctscore.tcl` | the core's layout script (Magic, the kit's device generators) |
| `layout/extract.tcl`, `tools/lodnet.py` | the core's flat extraction and its sa/sb from the GDS (`make lod`) |
| `rtl/seq.sv`, `syn/seq.ys` | sequencer and its synthesis |
| `model/spelter_trip.sv` | real-number model of the front end and of the whole IP |
| `tb/seq_tb.sv`, `benches/seq.sh` | self-checking sequencer bench around the model |
| `flow/` | the sequencer's stock OpenROAD flow: configuration, constraints, run and STA scripts |
| `benches/` | ngspice decks, the trip-search and model benches, the review benches |
| `tools/tripsearch.py` | trip search: traces, decisions, bracketed bisection, widening to the temperature range, a scan run at once |
| `tools/fold.py` | DC fold of the open-loop core |
| `tools/modelfit.py` | the model's equations in NumPy and their fit |
| `tools/flowreport.py` | reads the flow's route, DRC and STA reports |
| `tools/plot_*.py` | the pictures in `doc/` |
| `signoff/` | sign-off configurations, locked rows, pending list |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/datasheet.md` | the datasheet |
| `doc/design_review.rst` | review findings and the tests that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
