Design failures
===============

Each entry gives what failed, its cause and the fix.

Core
----

Temperature sweep of the bistable core
  A ``.dc temp`` sweep of the closed loop jumped between the on-state and the
  zero-current state from one point to the next, so the fold could not be read
  from it. Cause: the loop has two stable states and ngspice restarts its
  operating point. Fix: the fold was found open loop, with VG forced and the
  largest VB - VG over VG taken at each temperature; it falls 2.5 mV/K and
  crosses zero at 76.5 C for K = 3 at tt.

Slow collapse above the fold
  With Cc at 10 x 10 um (about 0.2 pF) and a comparator threshold near
  0.33 V, VB at the sample was still 0.32 V at 90 C, 13.5 C above the fold:
  the sampled trip would have sat about 12 C high. Cause: just past the fold
  the loop gain is near one over a wide range of VB, so the net discharge
  current is a small fraction of the core's 12 nA, and VB must travel about
  0.27 V. Fix: Cc cut to 5 x 5 um, and the comparator threshold moved up to
  about 0.1 V under the on-state VB at the fold. The sampled trip now lies
  within about 1 C of the static fold.

Headroom of M4 at ss_cold
  The first cut (M1/M2 12 x 5 um, M4 10 x 1 um) gave a least margin of
  -53 mV at ss_cold with TSEL=1: M4's Vds was 34 mV. Cause: at 1.62 V and
  -20 C the PMOS diode takes 1.07 V and the on-state VB is 1.08 V, so a
  strong cascode leaves VC just under PG. Fix: M1/M2 30 x 2 um (same
  60 um2, lower Vsg) and M4 2 x 5 um (larger Vgs). The margin is now
  +116 mV.

M6 out of saturation at the hot trip
  With M4 at 2 x 5 um, M6's Vds 1 C below the rising trip at sf_hot, 1.62 V
  was 106 mV (TSEL=0) and 65 mV (TSEL=1), 11 and 59 mV under 4kT/q. Cause:
  M4's gate sits at VB, which is lowest at the hot trip, and the weak cascode
  took 0.42 V of it as Vgs, so VC came down onto VD. M6 in its linear region
  also gave less than its share of current, which had pulled the trips about
  1.5 C low. The fix was found in six sizings, each run on a copy with
  ``headroom_trip`` (sf_hot at 1.62 V, fs_cold at 1.98 V) and ``headroom``
  (ss_cold) on 2026-12-25:

  ============================== ============ =========== =========================
  sizing                          hot margin   ss_cold     TSEL=0 trip at fs_cold
  ============================== ============ =========== =========================
  M4 8 x 2                        +17 mV       +47 mV      86.95 C
  M4 20 x 1                       +55 mV       +14 mV      86.95 C
  M4 8 x 2, M1/M2 60 x 1          +18 mV       +137 mV     87.89 C
  M4 20 x 1, M1/M2 60 x 1         +55 mV       +103 mV     88.36 C
  same, M3 25 x 1                 +55 mV       +111 mV     84.14 C (TSEL=1 at
                                                           sf_hot 86.17 C)
  same, M3 22 x 1 (kept)          +56 mV       +107 mV     86.48 C
  ============================== ============ =========== =========================

  The hot margin is the least over both TSEL (TSEL=1 sets it). A strong
  cascode alone takes M4's own margin at ss_cold, so M1/M2 went to 60 x 1 um
  (the same area) for a lower Vsg. M3's width then set the trips back where
  they were.

Period term above the 1 C of the review
  On the extracted core at fs_cold, TSEL=0, the rising trip found with a
  16-cycle period lay 1.35 C below the 8-cycle trip (``make r2-collapse``,
  commit 12ef147), so the 8-cycle trip carried a period term of roughly
  1.7 C if the excess scales as the square of the collapse time. Cause: the
  collapse after RESET is slow near the fold, and it moves VA as well as VB;
  VA carries the gates of M5 and the twelve M6 units beside the 0.3 to
  0.5 pF on VB and VG. Attempt 1: M4 at 10 x 0.5 um (same W/L, a quarter of
  the gate area) gave 0.88 C against 1.06 C on the schematic, but M6's
  margin 1 C below the TSEL=1 trip at sf_hot fell from 56 to 39 mV, so it
  was not kept. Attempt 2, the hold-node clear (below, for R10), gave
  0.94 C: the same small drop of VB as each SAMPLE opens hastens a marginal
  collapse. Attempt 3, kept: M7 at 10 um in place of 20 um with M3 to M6
  twice as wide doubles the current at the fold at the same trip, so the
  collapse's time constant halves. The difference is now 0.59 C (85.69 C
  against 85.11 C, core extracted, on the working tree of commit 1c94a60).

Comparator threshold close to the on-state VB
  With TSEL=0 the on-state VB at the SAMPLE instant 0.5 C below the rising
  trip cleared the comparator's rising threshold by 0.4 to 35.6 mV over the
  corners (``make d3-fall-mc``, commit 12ef147), against 50 mV in the
  review. Attempt 1, on a copy (with M4 also at 10 x 0.5 um): the input
  devices tripled (three 0.42 x 1 um fingers each) moved both thresholds
  down by 60 to 65 mV and the margin rose by only 6 to 34 mV, and the VB
  left after the collapse at 125 C then lay above the falling threshold at
  ss and fs (-6 and -9 mV at 1.98 V), so OVT could read cold at 125 C; the
  threshold was kept. Attempt 2, the hold-node clear: every period now
  starts with the comparator reading hot, so only the rising threshold
  decides; the worst margin rose to 19.0 mV. Attempt 3, twice the core
  current (see the period term above): 30.8 to 70.2 mV over the corners and
  both supply ends (core extracted, working tree of commit 1c94a60), worst
  at fs_cold and 1.98 V. Cause of what remains: the TSEL=0 trip still lies
  a little above the static fold, so 0.5 C below it VB at the sample sits
  only some tens of millivolts over the threshold, and the threshold itself
  rises by about 38 mV from 1.62 to 1.98 V because the comparator's load
  current follows the supply. A supply-independent load for the comparator
  is the next step. The falling trips stay within 0.22 C of the rising ones
  at every corner. Open in ``signoff/pending`` (d3_comparator_margin).

Reset switch leakage at 125 C
  At ff_hot and fs_cold the trip search found the core still on at 120 C
  and 145 C. Cause: the off current of the 0.42 x 0.15 um PMOS reset switch
  flowed into VB and held the core on past its fold, whose current is only
  about 10 nA. Fix: two stacked 0.42 x 1 um switches. ff_hot now trips at
  73.4 C (TSEL=0).

Trip decisions not settled in three loads
  In one of the 30 mismatch samples the trip search stopped at 98.5 C
  (TSEL=1): the last two of three loads read cold, then hot. Cause: at that
  temperature VB at the sample settles at 0.478 V, inside the comparator's
  hysteresis, and the cold start (VH at half the supply) and the held state
  took two periods to wash out. Fix: each probe now reads four loads, and an
  unsettled probe runs once more with seven before the search fails.

Fold 18 C high with the drawn diffusion lengths
  With every finger of the first drawing on its own island (SA = SB =
  0.29 um), the kit's stress terms (saref 3 um, kvth0 about 1e-8) raise a
  25 x 1 um NMOS threshold by about 20 mV, while the 10 um long M7 moves by
  0.9 mV. M3 and M5 no longer track M7, and the DC fold at tt moved from
  74-76 C to 92-94 C (TSEL=0). No bench had shown it, because the
  extraction carried no sa/sb. Fix: every active finger of M1 to M7 sits
  between abutted 2.42 um dummies, so each outer gate edge is 3.0 um from
  the diffusion end, and every simulated netlist carries sa and sb as drawn
  (``tools/lodnet.py``). A long run of shared fingers would not do: its inner
  fingers see no stress at all, about 5.7 mV under the reference, which
  moves the fold by about 5 C. Islands of one or two fingers keep the shift
  within the lod_shift rows.

TSEL=1 current twice that of TSEL=0
  With K = 12 made of nine more M6 units, the core's fold current went with
  ln K and the IP drew 1.35 uW at TSEL=1. A longer M7 alone at TSEL=1 would
  lower the trip (the trip is set by the fold current through the stack's
  Vgs), and K would have to rise to about 144 to restore it. Fix: K = 12 is
  made by switching three of M5's four units off, so M5's Vgs rises with
  the density, and M7's second segment (MS7 bypasses it at TSEL=0) halves
  the fold current back to about that of TSEL=0. Both trips and the step
  are kept by M3's width and M7B's length.

Dummies adding gate capacitance to VB
  The first redraw shorted each dummy to the column it shares, so M3's
  drain-side dummies put about 0.21 pF of gate on VB, which slows the
  collapse near the fold. Fix: M3 as one pair with VB in the middle, so
  both of its dummies sit on VA.

TSEL=1 trip 1.6 C high after extraction
  With M7B at 9.75 um the extracted core's rising trip at tt and 1.98 V was
  101.64 C, outside the 1.5 C about 100 C. Cause: the centring was done on
  DC folds of the schematic run outside signoff; in signoff's run of the
  extracted core the TSEL=1 fold lay 1.4 C higher (100.41 against 99.03 C
  at tt), the TSEL=0 fold within 0.2 C. Fix: M7B at 10.4 um, checked on the
  extracted core in signoff's own runs.

Layout
------

Metal-1 area at the TSEL switch's gate
  The generator's gate contact on the 0.15 um gate of MS had a metal-1 pad of
  0.067 um2, under the 0.083 um2 minimum, and both DRC decks flagged it.
  Cause: with a gate that short the pad is only 0.29 x 0.23 um. Fix: the
  layout script extends that pad's metal 1 by 0.35 um away from the
  diffusion.

Metal-3 area at the VG via stack
  The metal 3 of the via2 and via3 stack that brings Cc's top plate down to
  the VG wire was under the 0.24 um2 minimum. Cause: the two vias' own
  metal-3 pads are smaller than that, even together. Fix: a 0.5 x 0.5 um
  metal-3 patch at the stack.

Latch-up spacing in the M5/M6 row
  With the units drawn as two 25 um fingers for the doubled current, the
  upper half of every finger away from the ring's sides lay more than 15 um
  from a p-tap, and Magic's DRC flagged 34 LU.2 errors. Cause: the only taps
  were in the ring, and row b sits between that row and the ring's top.
  Fix: a p-tap strip across the ring between the row's gate bus and row b.

Labels off their wires
  In an intermediate drawing the VA and V7 labels sat on metal that reached
  no device, so the extraction named those nets after Magic's node names and
  the labels stood on floating metal. Fix: both moved onto their wires;
  ``tools/lodnet.py`` now fails on a label whose metal reaches no device.

Risers at the TSEL inverter's NMOS
  MIN's two columns are 0.44 um apart, too close for two metal-3 risers.
  Fix: its VSS column goes to the p ring on metal 1.

Review runs
-----------

CMP caught mid-swing at a load
  A first mismatch run of the falling trip lost a sample: at TSEL=1 and
  111.95 C the held VH lay within about 1 mV of the falling threshold, and
  the hold droop carried it across during the hold, so CMP read 0.374 V at
  the load and the decision raised an error. Fix: the review searches read
  such a load against half the supply, as the OVT flip-flop does, and log
  it. The benches that CI runs keep the strict reading, where such a load
  fails the run.

Ramp bias in the comparator thresholds
  The block bench's ramp (0.35 mV/us) put the starved comparator's delay,
  about 3.5 mV, on each threshold it read (0.5214 V against 0.5179 V from a
  ramp ten times slower at ss_cold, 80.2 C). Fix: the review runs read the
  thresholds from a 35 uV/us ramp.

Comparator and sample-and-hold
------------------------------

Comparator input too wide
  The first comparator (input 7.5 x 0.35 um and 5.6 x 0.35 um) put 16 to
  31 fF on the hold node and set its threshold near 0.33 V. In the trip
  bench at tt the last two loads at 90 C disagreed. Cause: the kick on VB
  from the hold node and the slow collapse (above). Fix: a narrow input,
  0.42 x 1 um and 0.42 x 1.5 um, near moderate inversion at the threshold.

Long devices without a model
  A 0.42 x 100 um PMOS load, and later 40 um, had no model bin (the longest
  is 20 um). Fix: stacks of 20 um devices.

Long NMOS at ss
  A 0.42 x 20 um NMOS in the comparator's second stage gave a NaN operating
  point at ss. Fix: L = 10 um.

Crowbar in the second stage
  In the first hysteresis scheme the inner node sat near mid-rail just past
  the threshold and an unstarved inverter drew 370 nA. Fix: a long PMOS pair
  starves the second stage.

Hold switch length
  Hold switches 0.3 to 1 um long gave a pedestal of -30 to -127 mV and a droop
  of 25 to 55 mV. Fix: minimum switches; the NMOS diffusion on the hold side
  is drawn 1.75 times larger so that its junction leakage balances the PMOS
  junction at 125 C. A dummy compensation device and a compensating diode
  were tried and dropped (overcompensation, leakage).

Clear switch leaking the held voltage away
  The first clear of the hold node (two 0.42 x 1 um NMOS in series to VSS)
  let VH fall by 40 mV at 0.5 V over the bench's 45 us hold at ff_hot
  (``benches/sh_droop.sp``), against 7 mV without it; 4 um devices still
  lost 27 mV. Cause: the off channel with its source at VSS. Fix: one
  0.42 x 1 um device whose far side is CLEARB, at VDD while the node holds,
  so its gate sits below both of its terminals; the PMOS switch's hold-side
  diffusion was redrawn 1.5 times larger to balance the junctions. VH at
  0.5 V now falls 10 to 12 mV over the 45 us at ff_hot and sf_hot. Over the
  half cycle from SAMPLE's fall to the load at 125 C the device adds 1 to
  2 mV of droop between 0.2 and 0.6 V (a design-review run with the far
  side taken at 1.0 V).

Clear and sample overlapping
  With the clear in place, VB dropped by 169 mV as SAMPLE opened at tt
  (``make r10-kick``), where sharing with an empty hold node explains about
  25 mV. Cause: CLEAR ends on the same clock edge as SAMPLE begins, and for
  the length of the edges both switches conducted, draining VB to VSS. Fix:
  SAMPLE reaches the switch through an AND gate with CLEARB, so it opens
  only once the clear is off and its far side back at VDD. The drop is now
  29 to 47 mV, the same each period; the most is at ss_cold, where the clear
  device's own gate charge first pulls VH to -109 mV as CLEARP falls. Run
  without the clear device, the same netlist trips 0.47 C lower at ss_cold
  and fs_cold (TSEL=0, one step of the search), and the same at TSEL=1.

Sequencer
---------

Flip-flops losing their state in ngspice
  At ngspice's default tolerances, and also at reltol = 1e-4, the kit's
  flip-flops lost their state in long transients: RESET came twice in four
  cycles and SAMPLE glitched, even with D held constant in a lone flip-flop.
  Cause: the simulator, not the circuit. Fix: every deck that simulates the
  synthesised sequencer sets reltol = 1e-5, at about five times the CPU time.

Slip under gear at ff_hot
  With ``method=gear`` and reltol 1e-5, the whole circuit at ff_hot, TSEL=0,
  75.02 C ran every sequencer period in seven cycles: the state flip-flop
  changed on a falling clock edge. A 200 ns maximum step did not hold it; a
  100 ns maximum step did, at about the CPU of gear alone there (and 1.5
  times the trapezoidal rule's at tt). Fix: every deck that runs the
  synthesised sequencer takes gear and a 100 ns maximum step, and the
  ``near`` bench voids any run whose periods are not eight cycles.

Clock race at ff_hot
  In the first whole-circuit sign-off run at ff_hot, RESET came twice within
  four cycles after release and VALID rose four cycles late. Cause: CLK
  reached the flip-flops straight from the pin with a 10 ns edge, and the
  flip-flops' inner clock inverters switched at different points of that
  edge, so the synchroniser missed hold at the fast corner. Fix: a kit clock
  buffer between the CLK pin and the sequencer.

Lowest OVT read at the load edge
  The same run gave function_hot 0.54 of vdd at sf_hot, 125 C. Cause: the
  bench took the lowest OVT from the instant VALID crossed 0.9 V, while OVT,
  which leaves the same clock edge through its own buffer, was still rising.
  Fix: the lowest OVT is taken from 1 us after VALID crosses half the supply.

Sequencer bench hiding its figures
  With the early-SAMPLE fault planted, the sequencer bench exited 1 on its
  failed checks, so signoff found no figure and counted an error, not a
  caught fault (CI run of commit 0e18527). Cause: ``benches/seq.sh`` failed
  on any failed check as well as on a missing figure. Fix: it prints its
  figures and exits 0 once they are all there, so the rows judge them;
  ``make tests`` passes ``check`` and still fails on a failed check.

Lost state on another machine at ff_hot, 40 C
  The CI run of commit 20cd02d, on a machine other than the one the decks
  were written on, gave function_cold 1.02 of vdd at ff_hot, 40 C, TSEL=1;
  the same deck gave 1.5e-5 here. Here, with gear alone (no maximum step),
  the same deck raised VALID four cycles early: at the edge that set RESET,
  state[1] took the value that RESET's own rise gave its input through one
  gate. Cause: the sequencer's netlist carried no wire load at all, so the
  kit's flip-flops met hold by so little in ngspice that the result hung on
  the integration's rounding. Fix: ``tools/v2spice.py`` puts an estimated
  wire load of 1 fF a pin on every net of the sequencer (the routed flow
  gives 0.2 to 7.6 fF a net, in the SPEF of ``make flow`` in the CI run of
  ecbcd90). With it, gear alone kept every period at
  eight cycles there; the decks keep gear and the 100 ns maximum step. A
  reltol of 1e-4 was tried to cut CPU time and failed: VALID never rose.

Period check refusing every co-simulated run
  The first period check asked CLEAR to fall strictly before SAMPLE rose; it
  refused every co-simulated ``whole`` run at tt (four of four, "CLEAR's last
  fall at 622.360 us, after SAMPLE's rise"). Cause: in the gate netlist CLEAR
  is decoded from the state flip-flops through a NOR and an inverter, and the
  kit's Verilog models give only the flip-flops a delay, so CLEAR falls at the
  instant SAMPLE rises; the strict order the analog blocks need is that of
  the front end's own copies, which its AND gate keeps apart (CLEARP fell
  0.22 ns before SAMPLEP rose). Fix: CLEAR may fall up to 2 ns after SAMPLE
  rises; CLEARP must fall strictly before SAMPLEP rises.

Planted slip counted as an error
  The planted early-SAMPLE bug, co-simulated in the whole deck, voided every
  function_hot run ("the next RESET rise 7.000 cycles on, not 8") but
  signoff counted an error, not a caught fault (CI run of commit 901cb8c).
  Cause: the post script printed no figure at all on a slip, and a fault is
  caught only by a row that goes from met to missed. Fix: on a slip it prints
  periods_failed = 1 and no figure of the circuit, so the function rows still
  get no value and the own row periods_whole (at most 0) is missed.

Routed netlist without its cells
  The first ``cosim`` run on the routed sequencer stopped with "unknown
  subckt ... sky130_fd_sc_hd__nor2_1". Cause: signoff includes a cell's
  ``netlist`` as it is, and takes the kit's SPICE only for the cells listed in
  the configuration, where with the gate netlist as the ``seq`` schematic it
  had taken every cell that the schematic used. Fix: ``make routed`` appends
  the kit's subcircuits of the cells that the routed netlist uses, less the
  five that the configuration gives as the kit's extracted layouts.

Trip search ending inside the window
  With the wrong-TSEL-group fault planted, the trip bench stopped with "still
  hot at lo = 55.0 C after 3 steps" at sf_hot, 1.62 V (CI run of commit
  20cd02d), so signoff counted an error, not a caught fault. Cause: a rising
  search widened a missing end by at most three steps of 10 C. Fix: it
  widens as far as the specification's temperature range, -20 to 125 C, and
  reports a trip anywhere inside it.

Icarus reading of ``$isunknown``
  Icarus Verilog 13 returned true for ``$isunknown`` on a concatenation whose
  bits were all known. Fix: the bench tests a reduction XOR instead.

Model
-----

Slow open-loop sweeps
  With ngspice's HSPICE compatibility, which signoff's header sets, the
  model bench's open-loop sweeps of VG fell back to gmin stepping at almost
  every point, about 80 s for each TSEL. Fix: 5 mV steps from 0.95 to
  0.35 V and 5 C steps, about 18 s.

One M7 law for both K
  A single fitted law for M7 put the model's folds 0.45 C (TSEL=0) and
  0.8 C (TSEL=1) off the folds read from the sweeps. Cause: M7's drain
  voltage differs by the ratio of ln K, so it sits at a different point of
  moderate inversion. Fix: a slope factor n7 for each K, then the stack's
  offset and the drain-voltage laws set so that the model's fold matches the
  swept one (within 0.06 C at every corner).

No fold at fs_cold
  The fitted n7 drifted above about 110 C, where leakage bends the sweeps,
  and the model found no fold. Fix: n7 held at its mean near each fold, and
  a fit window of +-15 C around it.

Supply current low in reset
  With M7's steady drain voltage used during RESET, the model's supply
  current was 0.82 and 0.86 of the whole circuit's at tt. Cause: the
  pull-up's current in the stack raises M6's source. Fix: the drain voltage
  in reset is raised to carry the extra current; the ratios are now 0.94
  and 0.95.

Effective node capacitance for K = 12
  The fit of C_VB to the collapse of VB was dominated by the leakage floor
  of the collapsed VB. Fix: the fit compares VB only while it is above the
  falling threshold less 30 mV, with a run 0.5 C above the fold added. The
  fitted value (1.3 to 1.45 pF) lumps the mirror's and M5/M6's gate nodes
  into the one state of the model, so it is well above VB's own
  capacitance.

Fold finder on a ripple
  The first DC fold finder took the first maximum of VB - VG walking down
  from the top of a 1 mV sweep, and found a numerical ripple near 0.80 V
  with the gap at -57 mV, so it reported no crossing. Fix: a 5 mV sweep
  brackets the fold, and the fine sweeps span 50 mV either side of it,
  taking the largest gap in that window.

Stack offset for each K
  With K = 12 made by switching M5 units off, one stack law for both K put
  the TSEL=1 fold below the TSEL=0 fold in the model. Cause: M5 runs at
  four times the density at K = 12, which raises the stack's offset by about
  n VT ln 4. Fix: the stack's offset v0 and M7's beta are fitted for each K
  (beta7_k12 / beta7_k3 = 0.50 at tt, as M7's doubled length gives).

RST_N asserted after the model's first step
  With RST_N high at the start and asserted 1 us later for three cycles,
  the model read OVT 1 at every load after VALID at 27 C, both TSEL, and
  its VB and held voltage read NaN from before the reset on; the circuit on
  transistors recovers with the first RESET cycle after the release. Cause:
  the front end stepped its node every 250 ns from time 0 while the
  sequencer's outputs were still unknown. An unknown TSEL_Q made each
  choice of a K's parameters 0.0, so n7 was 0, M7's current divided by
  zero and VB became NaN, which no later step, clamp or RESET cleared, and
  CMP stayed 1. The benches had missed it because each asserted RST_N
  before the first step (the probe at time 0, the sequencer's bench at
  100 ns). Fix: the front end steps only while RESET, SAMPLE, CLEAR and
  TSEL_Q are known, and CMP is unknown until then. The own row
  model_late_reset counts the loads that read wrong under the late reset;
  ``signoff sim signoff/spelter_trip.toml model --corner ss_cold``
  (2026-12-26, the bench of commit 2c179c2 on the model before and after
  its fix) gave 8 of 16 (the 27 C loads) before the fix and 0 after it,
  with the model's trips unchanged (77.11 and 102.11 C). With RST_N
  asserted at time 0 the probe's output at the typical defaults (27 C, both
  TSEL, with the supply average and the VB trace, Icarus 13, same day) is
  the same before and after the fix, byte for byte.

CI time
-------

Over the 45 minutes, three attempts, then a fourth
  1. Commit 8e4b3d1: the fold search on a coarser grid within each TSEL's
     range, the whole deck stopped at 0.95 ms, the datasheet's pictures out
     of CI. Its CI run took over 95 minutes: 59 whole-circuit transients of
     about 330 CPU-seconds each, and the whole circuit's trip bisected one
     transient after another (53 minutes alone).
  2. A reltol of 1e-4 in the decks that run the synthesised sequencer (a
     fifth to a third less wall time a transient here): at ff_hot, 40 C,
     TSEL=1 VALID never rose, with and without the 100 ns maximum step.
     Rejected.
  3. Commit ecbcd90: the whole circuit's trip from four transients 0.5 C
     apart, two at a time for each TSEL, in place of the bisection. Its CI
     run took 69 minutes (4127 s), the spec check 49 of them, bound by CPU.
  4. Commit 901cb8c: the whole-circuit runs about function co-simulate the
     sequencer's gate netlist at ngspice's default tolerances; only the
     power rows, the model's supply current and the co-simulation's own
     check run the routed sequencer as transistors. Its CI run took 1775 s
     (29.6 minutes), the spec check 907 s; the next, of commit 7ae1d94,
     1804 s (152 CPU-minutes), over the specification's 30 minutes by 4 s.
     Commit 13cce20 runs the sequencer's flow beside the tests and its RTL
     and gate benches side by side, and takes the CPU-ratio row from a run
     that the match rows make anyway: its CI run took 1569 s (26.2 minutes,
     138 CPU-minutes), the spec check 861 s.
