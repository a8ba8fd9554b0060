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
  Firmware must wait that long before it acts on OVT for the new selection.
- From a collapsed core (VB at 0 V) OVT reads low within 15.5 cycles, below two periods.

## Results

Every figure is from the schematic (junction areas and estimated wire loads, no layout
yet) and comes from the CI run of commit b81f4fd on 2026-12-24 (`.ci/run`, which runs
`signoff run signoff/spelter_trip.toml`), unless the row names another run. Limits are
the specification's.

| row | limit | worst | where | range over corners |
|---|---|---|---|---|
| rising trip, TSEL=0 | 60 to 90 C | 85.55 C | fs_cold, 1.98 V | 67.27 to 85.55 C |
| rising trip, TSEL=1 | 85 to 115 C | 88.52 C | sf_hot, 1.62 V | 88.52 to 110.08 C |
| TSEL step | >= 15 C | 21.25 C | sf_hot, 1.62 V | 21.25 to 24.53 C |
| hysteresis (falling trip), TSEL=0 | <= 2 C (stretch 1 C) | 0.41 C | fs_cold, 1.98 V | 0.09 to 0.41 C |
| hysteresis (falling trip), TSEL=1 | <= 2 C (stretch 1 C) | 0.22 C | tt, 1.62 V | 0.09 to 0.22 C |
| recovery from VB = 0, 5 C below the trip | <= 2 periods | 1.938 | every corner | 1.938 |
| supply shift 1.62 to 1.98 V, tt | <= 3 C | 0.47 C (TSEL=1) | tt | 0 (TSEL=0) |
| trip sigma, 30 mismatch samples, tt | <= 4 C | 1.72 C (TSEL=0) | tt | 1.38 C (TSEL=1) |
| power, 1.8 V, 27 C | <= 2 uW | 0.88 uW (TSEL=1) | tt | 0.54 uW (TSEL=0) |
| power, ff, 125 C (stretch) | <= 2 uW | 0.46 uW | ff_hot | |
| whole circuit at 40 C: highest OVT | <= 0.1 vdd | 1.4e-5 vdd | ff_hot | |
| whole circuit at 125 C: lowest OVT after VALID | >= 0.9 vdd | 0.99999 vdd | every corner | |
| whole-circuit trip, TSEL=0 | 60 to 90 C | 75.98 C | tt | |
| whole-circuit trip, TSEL=1 | 85 to 115 C | 98.64 C | tt | |
| loop return ratio peak, 40 C | <= 0.7 | 0.507 | sf_hot | 0.462 to 0.507 |
| start-up held ratio, -20 C, 1.62 V | >= 0.95 | 1.000 | every corner | |
| start-up highest OVT | <= 0.1 vdd | 1.2e-5 vdd | fs_cold | |
| headroom, least Vds - 4kT/q, ss_cold | >= 0 mV | 116 mV | ss_cold | |
| sequencer bench failures | 0 | 0 | Icarus | 57 periods checked |
| sequencer unknown outputs after reset | 0 | 0 | Icarus | |
| model agreement | <= 2 C | not built | | |
| routed sequencer slack and violations | | not built | | |

Rising trips by corner (C, from the same run):

| corner | TSEL=0, 1.62 V | TSEL=0, 1.98 V | TSEL=1, 1.62 V | TSEL=1, 1.98 V |
|---|---|---|---|---|
| tt | 76.17 | 76.17 | 98.36 | 98.83 |
| ss_cold | 78.52 | 78.52 | 100.70 | 101.17 |
| ff_hot | 73.36 | 73.83 | 96.02 | 96.48 |
| fs_cold | 85.08 | 85.55 | 109.61 | 110.08 |
| sf_hot | 67.27 | 67.27 | 88.52 | 88.98 |

The process spread follows the NMOS threshold. With the kit's nfet_01v8 vth0 alone
shifted at tt and 1.8 V (`make vth-step`, 2026-12-24), the rising trip moves by
0.339 C/mV at TSEL=0 (67.27 C at -27 mV, 85.55 C at +27 mV) and 0.391 C/mV at TSEL=1
(88.52 C to 109.61 C). These equal the fs and sf corner figures, so the PMOS sections
play no part. The narrow M7 already brings the slope under the 0.43 C/mV first
estimate. At +-27 mV the TSEL=0 trip keeps 4.5 C to the window's top edge and 7.3 C to
its bottom, before extraction and before the model's period term is fitted.

The whole circuit's power-up, OVT and VALID at tt, 40 C and 125 C (from
`signoff sim signoff/spelter_trip.toml whole --corner tt`, 2026-12-24, plotted by
`make plots`):

![whole circuit at tt](doc/whole_tt.png)

## Block benches

Each block's own bench was run once outside CI at the crossings of the ranges
(`make blocks`, 2026-12-24): slow and cold (ss_cold, -20 C, 1.62 V) and fast and hot
at low supply (ff_hot, 125 C, 1.62 V). The core's crossings are in the trip rows,
which run every corner at both supply ends.

| bench | figure | ss_cold | ff_hot, 1.62 V |
|---|---|---|---|
| schmitt_dc | rising threshold | 0.608 V | 0.445 V |
| schmitt_dc | falling threshold | 0.572 V | 0.400 V |
| schmitt_dc | hysteresis | 36 mV | 46 mV |
| schmitt_dc | static current, input high | 39 nA | 52 nA |
| sh_droop | droop to the OVT load (46 us) | 5.0 mV | 9.0 mV |
| sh_droop | hold node capacitance, low level | 16.8 fF | 12.8 fF |
| sh_droop | kick on a 1 pF VB, 0.4 V apart | 7.5 mV | 5.9 mV |
| seq_cells | RESET and SAMPLE width, period | 1, 1, 8 cycles | 1, 1, 8 cycles |

At tt, 27 C the comparator's thresholds are 0.565 V rising and 0.528 V falling.
The on-state VB at the fold lies about 0.6 V at the TSEL=0 trip, and VB collapses
toward 0.1 V above it.

## CPU time

Measured on this 8-core machine on 2026-12-24 with `/usr/bin/time signoff sim
signoff/spelter_trip.toml BENCH` at every corner the rows name, one bench at a time, on
commit 238369c (its circuits and CI benches equal those of b81f4fd):

| bench | runs | CPU time (user) | wall time |
|---|---|---|---|
| trip | 10 searches, 30 transients each | 482 s | 105 s |
| supply | 4 searches | 42 s | 44 s |
| trip_mc | 30 samples, 2 searches each | 659 s | 96 s |
| whole | 24 whole-circuit transients | 2042 s | 272 s |
| whole_trip | 2 front-end and 2 whole-circuit searches | 622 s | 319 s |
| startup | 5 whole-circuit transients | 313 s | 84 s |
| loop | 5 operating points and .ac | 3 s | 1.5 s |
| headroom | 1 operating point | 2 s | 1.6 s |
| seq | Icarus | 1.6 s | 1 s |

A front-end transient of four periods takes about 1.6 s of CPU; a whole-circuit
transient with the synthesised sequencer takes 45 to 120 s, because the kit's
flip-flops need reltol = 1e-5 in ngspice (see `doc/failures.rst`). The CI run of
commit b81f4fd (`.ci/run` on a clean clone, empty HOME) took 736 s of wall time
(12.3 min) and 71 CPU-minutes.

## Benches

| bench | kind | prints |
|---|---|---|
| trip | `benches/trip.py trip`: bracketed bisection to 0.5 C over four-period transients of the front end | rise_t0_c, rise_t1_c, step_c (TSEL=1 less TSEL=0), fall_tN_c, hyst_tN_c = abs(rise - fall), recover_tN_periods |
| supply | `benches/trip.py supply`, tt: rising trips at 1.62 and 1.98 V | shift_tN_c = abs(rise at 1.62 V - rise at 1.98 V) |
| trip_mc | `benches/trip.py mc`, one mismatch sample a run | rise_t0_c, rise_t1_c |
| whole_trip | `benches/trip.py whole`: front-end search, then the whole circuit around its result | rise_t0_c, rise_t1_c |
| whole | `benches/whole.sp`, whole circuit from power-up | power_uw, ovt_max_frac, ovt_min_frac, reset_cycle_na |
| loop | `benches/loop.sp`, .ac through the VB/VG break | gain_peak |
| startup | `benches/startup.sp`, all nodes at 0 V, supply ramp | held_ratio, ovt_max_frac |
| headroom | `benches/headroom.sp`, on-state operating point, both TSEL | margin_mv |
| seq | `benches/seq.sh rtl`, Icarus | failures, periods_checked, unknown_outputs |

Differences that a row bounds by a maximum alone (hysteresis, supply shift, and the
model error to come) are printed as magnitudes, so a negative difference cannot pass.
A rising trip is the lowest temperature at which a run started cold reads hot at its
last two OVT loads; a falling trip is the lowest at which a run started hot stays hot.
Each probe reads CMP at the OVT load instants (CLK's falling edge in cycle 0).

## Use

Tools: ngspice 45, Icarus Verilog, Yosys, Python 3 with NumPy and pytest, and the
SKY130A kit under `PDK_ROOT` (`/opt/pdk`). The project's sign-off is the machine's
`signoff` command; the project needs it and writes none of its checks. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands
in `signoff/pending`, which CI prints.

On a fresh machine these two commands do all set-up:

```
make main     # whole circuit at tt: trip of each TSEL, power, OVT trace
make tests    # unit tests, sequencer bench at RTL and gate level
```

`.ci/run` installs what it uses, builds, runs `make tests` and then `signoff run` on
every configuration in `signoff/`. While designing, one bench at one corner:
`make sim BENCH=trip CORNER=tt`.

## Files

| path | content |
|---|---|
| `cells/ctscore.spice` | core: M1 to M7, TSEL-switched M6 units, reset switch and limiter, Cc |
| `cells/sh.spice` | transmission-gate sample-and-hold |
| `cells/schmitt.spice` | nanopower Schmitt comparator |
| `cells/seq.spice` | sequencer as kit cells, generated by `tools/v2spice.py` (`make netlist`) |
| `top/spelter_trip.spice` | top level and the front end without the sequencer |
| `rtl/seq.sv`, `syn/seq.ys` | sequencer and its synthesis |
| `tb/seq_tb.sv`, `benches/seq.sh` | self-checking sequencer bench |
| `benches/` | ngspice decks and the trip-search bench (`trip.py`) |
| `tools/tripsearch.py` | trip search: traces, decisions, bracketed bisection |
| `signoff/` | sign-off configuration, locked rows, pending list |
| `doc/design_review.rst` | review findings and the tests that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
