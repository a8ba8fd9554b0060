# spelter_trip over-temperature switch

spelter_trip is an over-temperature switch for a SKY130 microcontroller. Its output
OVT rises when the die passes a trip temperature of nominally 75 C (TSEL=0) or 100 C
(TSEL=1), and the whole block draws 0.557 uW (TSEL=0) and 0.684 uW (TSEL=1) at 1.8 V
and 27 C. It
runs from 1.62 to 1.98 V over -20 to 125 C on a 32.768 kHz clock, and is built from the
kit's 1.8 V devices and its standard cells. All figures are before trim.

The trip is set by a critical-temperature switch: a beta-multiplier self-bias loop
whose resistor is a long NMOS (M7) in its linear region. As the die heats, M7 moves
from strong towards weak inversion and the loop's on-state folds away at a temperature
set by the ratio K of M6 to M5, which TSEL selects from unit devices (K = 3 or 12: with
TSEL=1 three of M5's four units are switched off, and M7 is twice as long, so the core
draws about the same current at either trip). Above that temperature the core collapses to a near-zero current. The core is reset,
sampled and compared once in every eight clock cycles, so it carries no hysteresis from
one period to the next.

## Operation

Each 244.14 us period has eight clock cycles:

| cycle | RESET | CLEAR | SAMPLE | what happens |
|---|---|---|---|---|
| 0 | 1 | 0 | 0 | VB pulled above its on-state; OVT loads CMP on CLK's falling edge |
| 1 to 6 | 0 | 1 | 0 | the core settles on or collapses; the hold node is emptied |
| 7 | 0 | 0 | 1 | the sample-and-hold tracks VB; its level at the end is held |

The Schmitt comparator reads the held voltage. CMP is 1 when the held VB is low, that
is when the core has collapsed above its trip. Because the hold node is emptied before
each sample, every decision starts from the same state and the same charge, whatever
the last one was. VALID rises with the first OVT load of a period begun by a full RESET
cycle, and OVT is 0 while VALID is 0.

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

- Reset and release. RST_N asserts asynchronously. After its release is synchronised
  by two flip-flops, the first clock cycle is a full RESET cycle, and TSEL is registered
  on the edge that starts it. VALID and the first result come 8.5 cycles later, on
  CLK's falling edge.
- While RST_N is low, RESET, CLEAR, SAMPLE, OVT and VALID are 0, so CLK may be stopped
  then. RST_N does not power the block down: the core keeps the state it had and the
  comparator keeps reading the held node, so both keep drawing current.
- TSEL latency. TSEL is registered at the start of each period, so OVT may reflect the
  old TSEL for up to 16.5 clock cycles (504 us) after TSEL changes. Firmware must wait
  that long before it acts on OVT for the new selection. In the whole circuit at 90 C
  (tt, core extracted with sa/sb, TSEL stepped in cycle 3 each way, `make tsel-step` at
  commit dccaf9b) the new OVT came 13.25 cycles after the step, one load still
  giving the old selection, and VALID stayed high.
- Recovery. From a collapsed core (VB at 0 V) OVT reads low within 15.5 cycles, under
  two periods, at every corner.
- Clock. CLK must not stop while RST_N is high. If it does, the circuit draws the
  currents below (`make stopped-clock` at commit dccaf9b: whole circuit, core extracted
  with sa/sb, TSEL=0, CLK held low or high for 16 cycles, then restarted). OVT and
  VALID held their values in all twelve runs, and every OVT load after the restart was
  correct.

  | CLK stopped in | tt, 27 C, 1.8 V | ff_hot, 125 C, 1.98 V |
  |---|---|---|
  | cycle 0 (RESET on) | 769 nA | 722 nA |
  | cycle 3 (CLEAR on) | 219 nA | 50 nA |
  | cycle 7 (SAMPLE on) | 288 nA | 52 nA |

  The figures with CLK stopped high and low agree within 0.5 nA. A stop in cycle 0
  leaves the reset pull-up on, with both branches of the core running.

## Electrical characteristics

Figures are from the CI run of commit 13cce20 (`.ci/run` on a clean clone), unless
a row names another run. The core (ctscore) is its drawn layout, extracted with
capacitance only and with each finger's sa and sb, and the kit's cells of the front end
and the top level are their own layouts, extracted; the sample-and-hold and the
comparator are simulated from their schematics with estimated wire loads. The
sequencer is its routed netlist of the kit's cells, with each net's capacitance from
the flow's SPEF, where the supply power is measured (bench `power`), and its gate
netlist co-simulated in Icarus where the rows are about function (OVT, VALID, the
trips of the whole circuit, start-up); the co-simulated runs leave out the logic's own
current. Min and max are taken over the five corners (tt
27 C 1.8 V, ss_cold -20 C 1.62 V, ff_hot 125 C 1.98 V, fs_cold -20 C 1.62 V, sf_hot
125 C 1.98 V, the trip searches setting their own temperature and both supply ends),
typ is tt; where typ holds two figures for the trips they are at 1.62 V / 1.98 V. The
comparator margin comes from `benches/review_core.toml` on the redrawn core before its
last centring (M7B at 9.75 um, the TSEL=1 trips 1.4 C higher); the power at 27 C and at
125 C on the fast corner and the RESET-cycle current from the `power` bench of the CI
run, the power less the logic's at 40 and 125 C from its `whole` bench.

| parameter | conditions | min | typ | max | unit |
|---|---|---|---|---|---|
| rising trip, TSEL=0 | five corners, 1.62 and 1.98 V | 65.86 | 74.77 / 75.23 | 84.61 | C |
| rising trip, TSEL=1 | five corners, 1.62 and 1.98 V | 88.98 | 99.77 / 100.23 | 111.48 | C |
| TSEL step (TSEL=1 less TSEL=0) | five corners, 1.62 and 1.98 V | 23.12 | 25.00 / 25.00 | 26.88 | C |
| falling trip from the rising trip, each TSEL | five corners, 1.62 and 1.98 V | 0.09 | 0.09 to 0.22 | 0.22 | C |
| recovery from VB = 0, 5 C below the trip | five corners, 1.62 and 1.98 V | | 1.938 | 1.938 | periods |
| trip shift from 1.62 to 1.98 V, TSEL=0 / TSEL=1 | tt | | 0.47 / 0.47 | | C |
| trip sigma, 30 mismatch samples, TSEL=0 / TSEL=1 | tt | | 1.70 / 1.30 | | C |
| whole-circuit rising trip, TSEL=0 / TSEL=1 | tt, 1.8 V | | 75.23 / 99.77 | | C |
| supply power, TSEL=0 / TSEL=1 | 27 C, 1.8 V, tt | | 0.557 / 0.684 | 2 (limit) | uW |
| supply power, TSEL=0 / TSEL=1 | 125 C, 1.98 V, ff_hot | | | 0.322 / 0.403 | uW |
| supply power less the sequencer's logic, TSEL=0 / TSEL=1 | 40 C, each corner's supply, five corners | 0.359 / 0.465 | 0.484 / 0.611 | 0.645 / 0.797 | uW |
| supply power less the sequencer's logic, TSEL=0 / TSEL=1 | 125 C, each corner's supply, five corners | 0.088 / 0.111 | 0.139 / 0.170 | 0.221 / 0.307 | uW |
| mean supply current in the RESET cycle, TSEL=0 / TSEL=1 | 27 C, 1.8 V, tt | | 778 / 770 | | nA |
| OVT below the trip (40 C), highest after RST_N release | five corners | | | 5.4e-9 | of VDD |
| OVT above the trip (125 C), lowest after VALID | five corners | 1.000 | | | of VDD |
| OVT 2.5 C below the core's DC fold, highest after RST_N release, each TSEL | five corners | | | 1.6e-7 | of VDD |
| OVT 2.5 C above the core's DC fold, lowest after VALID, each TSEL | five corners | 0.99999 | | | of VDD |
| start-up from all nodes at 0 V: held VB, first period over third | -20 C, 1.62 V, five corners | 1.000 | | | |
| self-bias loop: peak return ratio | 40 C, TSEL=0, five corners | 0.305 | 0.343 | 0.396 | |
| cascode headroom, least Vds - 4kT/q, on-state | ss_cold | 82.1 | | | mV |
| headroom 1 C below the trip, TSEL=0 / TSEL=1 | five corners, 1.62 and 1.98 V | 86.6 / 69.8 | | | mV |
| DC fold with sa/sb less the fold without, TSEL=0 / TSEL=1 | five corners | | 0.454 / 0.526 | 0.464 / 0.594 | C |
| model's trip less the transistors', TSEL=0 / TSEL=1 | five corners | | 0.00 / 0.00 | 0.47 / 0.47 | C |
| model's supply current over the whole circuit's, TSEL=0 / TSEL=1 | 27 C, 1.8 V, tt | | 0.927 / 1.045 | | |
| comparator rising threshold under the on-state VB, 0.5 C below the trip, TSEL=0 / TSEL=1 | five corners, 1.62 and 1.98 V | 29.9 / 33.1 | 46.0 / 82.6 (1.62 V) | | mV |
| sequencer setup slack, slow / fast Liberty, 5 % derate | routed, 32.768 kHz | 13731.5 / 13732.4 | | | ns |
| sequencer hold slack, slow / fast Liberty, 5 % derate | routed | 0.695 / 0.229 | | | ns |

## Curves

Rising and falling trips by corner and supply, both TSEL (`tools/plot_trips.py` on the
report of the CI run of commit 13cce20; the lower panel gives the falling trip less the
rising one):

![trips by corner](trips.png)

The whole circuit from power-up at tt: VB, the held voltage VH, OVT and VALID at 50 C
(TSEL=0) and 125 C (TSEL=1), from two runs of the current sweep below
(`tools/plot_whole.py`):

![whole circuit at tt](whole_tt.png)

The supply current against temperature at tt, 1.8 V, both TSEL, -20 to 125 C: the mean
over a settled reset period of the `power` deck (every block and the routed sequencer
as transistors), 20 transients of `make datasheet` at commit 13cce20, with the
whole-circuit trips of the CI run's report (`tools/plot_current.py`). Below its trip
the core's on-state current falls with temperature, 423 to 149 nA (TSEL=0, -20 to
75 C) and 504 to 177 nA (TSEL=1, -20 to 97 C); above it the core has collapsed and
87 to 130 nA remain (the RESET cycle, the comparator and the logic):

![supply current at tt](current_tt.png)

## Real-number model

`model/spelter_trip.sv` is a real-number SystemVerilog model of the block. The module
`spelter_trip_model` has the block's pins (CLK, RST_N, TSEL, OVT, VALID) and the real
inputs `temp_c` (die temperature) and `vdd`; it gives OVT and VALID from the
sequencer's RTL and a model of the analog front end, and the outputs `trip_c` (the
trip temperature for the present TSEL) and `idd` (the supply current). The front end,
`spelter_front_model`, follows the core's equations: the stack VB = V0(K) + 2 n VT
ln(I / I0), M7 in moderate inversion with Vd = nd VT ln K under M6, the fold where the
loop's on-state vanishes, the collapse of the node VB after reset through an effective
capacitance (the period term), the sample-and-hold with its pedestal and clear, and the
comparator's thresholds and currents. The front end steps only while RESET, SAMPLE,
CLEAR and TSEL_Q are known: before the sequencer's first RST_N, or with TSEL unknown,
VB, the held voltage and `idd` keep their values and CMP is unknown, so RST_N may be
asserted first at any time after the start.

Its parameters are fitted at each corner by the `model` bench from block simulations of
the same corner (open-loop sweeps of the extracted core, comparator sweeps, collapse
transients), and the typical corner's values are the module's defaults. The bench then
finds the model's own rising trip in Icarus by the same bisection as the transistors'.
The stack's
offset and M7's beta are taken for each K, since K = 12 runs M5 at four times the
density and M7 at twice the length. In the CI run the model's rising trip landed
on the same step of the search as the transistors' at every corner and both TSEL but
ff_hot, where it lay one step (0.47 C) lower at both TSEL; the rows allow 2 C. At tt and
27 C the model's supply current is 286.8 nA (TSEL=0) and 396.7 nA (TSEL=1), 0.927 and
1.045 of the whole circuit's (309.3 and 379.8 nA in the bench's own whole-circuit
transients, the routed sequencer as transistors).

## Layout

The core, ctscore, is drawn by `layout/ctscore.tcl` from the kit's device generators
in Magic. Every active finger of M1 to M7 sits in continuous diffusion between
dummies, with each outer gate edge 3.0 um from the diffusion's end, the models'
reference for their stress terms: M5 and the M6 units in a 2 x 8 common-centroid array
of finger pairs with M5 spread over both rows, M1/M2 as ABBA pairs, M3 and M4 as pairs,
M7's two segments on one island. The netlist simulated for every figure above carries
each finger's sa and sb as measured on the drawing. The core measures 75.32 x 64.30 um
(4842.7 um2). The sample-and-hold, the comparator and the sequencer are not drawn here;
the sequencer is routed by the kit's stock OpenROAD flow (`flow/`), with no route or antenna violation and setup and
hold slacks of at least 13731 ns and 0.229 ns at the slow and fast Liberty corners
with a 5 % derate.

![ctscore layout](ctscore_layout.png)

## Limitations

- The comparator's rising threshold lies 29.9 to 64.6 mV under the on-state VB 0.5 C
  below the TSEL=0 trip and 33.1 to 119.0 mV below the TSEL=1 trip (with M7B at
  9.75 um, before the last centring), against the 50 mV that the design review asks
  for; it is least at fs_cold and 1.98 V. The falling trip stays within 0.22 C of
  the rising one at every corner.
- ngspice's devices are silent in transient and no noise estimate of the trip is given.
- The sample-and-hold and the comparator are simulated from their schematics with
  estimated wire loads and without diffusion lengths, and the sequencer as its routed
  netlist of the kit's cell SPICE with the flow's wire capacitance (supply power) or
  as its gate netlist co-simulated (function); only the core and the kit's cells of
  the front end and the top level are extracted.
- The trip window is before trim; a pin-programmed trim is later work.
