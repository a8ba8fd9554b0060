Design review runs
==================

*Design review* gives the finding that each run answers, under its id.

On the present core
-------------------

Made on the present core (commits 8e4b3d1 to dccaf9b, whose core,
sample-and-hold and comparator are the same; dccaf9b adds the sequencer's wire
loads):

- D3, comparator margin (``signoff sim benches/review_core.toml cmp_margin``,
  every corner and both supply ends, core extracted with sa/sb, commit
  82051ab's core with M7B at 9.75 um, the TSEL=1 trips 1.4 C higher than now):
  the comparator's rising threshold under the on-state VB at trip - 0.5 C (mV):

  ========  ==============  ==============  ==============  ==============
  corner    TSEL=0, 1.62 V  TSEL=0, 1.98 V  TSEL=1, 1.62 V  TSEL=1, 1.98 V
  ========  ==============  ==============  ==============  ==============
  tt        46.0            37.5            82.6            63.3
  ss_cold   33.6            31.3            50.7            48.8
  ff_hot    64.6            42.3            112.9           82.2
  fs_cold   41.1            29.9            36.0            33.1
  sf_hot    51.0            44.3            119.0           87.9
  ========  ==============  ==============  ==============  ==============

  The review's 50 mV is still missed. Open (d3_comparator_margin). The falling
  trip stays within 0.22 C of the rising one at every corner in the CI run.
- D5, the whole circuit near the trip at ff_hot (on the redrawn core during its
  centring, before M7B's last length): without gear the ``whole`` deck at
  73.5 C, TSEL=0 read OVT = 1.00001 of VDD (below the trip) and 0.815 uW; with
  gear 1.6e-5 and 0.627 uW. At 75.02 C gear alone let the sequencer slip to
  seven-cycle periods, which gear with a 100 ns maximum step held (Detailed
  results, Whole-circuit simulation). The ``near`` rows now run 2.5 C either
  side of every corner's DC fold.
- Collapsed VB at 125 C (L2): VB during SAMPLE at 125 C, read from the traces
  of the CI run's ``whole`` bench (35 us before the third OVT load): 195 to
  319 mV at TSEL=0 and 296 to 444 mV at TSEL=1 over the corners, 257 mV at tt
  and TSEL=0 against 0.39 V on the earlier core. The core alone on a schematic
  of the redraw (before M3 became a pair and M7B reached its last length),
  reset every period by a source, reached 24 to 81 mV by the end of cycle 7 at
  tt and ff, 1.98 V; what holds the extracted core's VB higher in the whole
  circuit has not been traced.
- R2, critical slowing (``make r2-collapse`` at commit dccaf9b, fs_cold,
  TSEL=0, core extracted with sa/sb): the trip with a 16-cycle period was
  83.35 C against 84.11 C with 8 cycles, 0.76 C lower, within the review's
  1 C. Sampled 0.5, 1 and 2 C above the 8-cycle trip, VH at the load sat 64,
  111 and 163 mV under the comparator's falling threshold.
- R10, hold history (``make r10-kick`` at commit dccaf9b, tt and fs_cold, both
  TSEL, core extracted with sa/sb): with VH preset 0.6 V away from VB at
  trip - 1 C and trip + 1 C the decision never changed, and VH at the first
  load moved by at most 1.79 mV (tt, TSEL=0, trip - 1 C; 0.13 mV at most at
  fs_cold), within the plan's 2 mV.
- R11 (D2), stopped clock (``make stopped-clock`` at commit dccaf9b, tt and
  ff_hot, CLK held low or high for 16 cycles in cycle 0, 3 or 7): OVT and VALID
  held in all twelve runs and no load after the restart was wrong; the
  currents are in the datasheet's interface contract. R12, TSEL step
  (``make tsel-step`` at commit dccaf9b, tt, 90 C): the new OVT 13.25 cycles
  after the step, each way. The deck now co-simulates the sequencer and checks
  its periods; run so at commit 13cce20 (``signoff sim benches/review.toml
  tsel_step --corner tt --at temp=90 --at tsel=0,1``) it gave the same 13.25
  cycles each way, one load with the old OVT, three periods checked.
- D3, falling trip under mismatch (the fall_mc half of ``make d3-fall-mc`` at
  commit dccaf9b, 30 fixed-seed samples at fs_cold, 1.8 V, core extracted with
  sa/sb, searched to 0.1 C): the largest hysteresis was 0.055 C at both TSEL,
  as on the core of commit 1c94a60.

On the core of commit 1c94a60
-----------------------------

Made on the core of commit 1c94a60, before the redraw, and not repeated on the
present core (their figures describe that core):

- R5, sensitivity (``make r5-sensitivity``, tt, schematic, +-5 mV on each
  gate), rising trip per mV of gate offset, TSEL=0 / TSEL=1: M1 -1.479 /
  -1.209 C/mV, M2 +1.475 / +1.205, M3 -0.416 / -0.463, M4 +0.008 / +0.002,
  M5 -1.106 / -0.788, M6 +0.599 / +0.217, M7 +0.406 / +0.467, the comparator's
  input under 0.006.
- Crossings (``make crossings``, the passives against the transistors: ff_hot
  with the MIM and resistors high, ss_cold with them low): every block worked
  there, and the trips equalled those of the corners with the usual passives.

The core's redraw changed K's switching, M7 and the reset limiter, so these two
runs must be made again before their figures stand for the present core; R5
also needs its offsets moved to the redrawn core's device names.
