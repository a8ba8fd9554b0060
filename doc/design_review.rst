Design review
=============

The first two rounds of findings come from a reading of the plan before any
circuit was drawn; the plan was then changed. Each finding below gives the
failing case, its severity, the fix and the test or run made for it. "Not yet" names the step that brings it and
stands in ``signoff/pending`` under the key given.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - rst_n clears the counter with RESET low, so the first period after
       release has no RESET, the core sits at zero current and the first load
       reads hot at room temperature.
     - serious
     - Release through two flip-flops; the first cycle after release is a full
       RESET; VALID rises with the first load of a period begun by a RESET;
       OVT is 0 until then.
     - ``seq`` bench (release at each of the 8 phases and just after an edge);
       ``whole`` from power-up (function_cold, ovt_max_frac); ``startup`` with
       the synthesised sequencer (startup_ovt).
   * - R2
     - Critical slowing at the fold: just above the trip the collapse stalls
       and the sampled trip rises, more for TSEL=0.
     - serious
     - Small C_VB (Cc is a 5 x 5 um MIM, the gates give the rest) and a
       comparator threshold about 0.1 V under the on-state VB at the fold,
       so the collapse needs to travel only that far within cycles 1 to 7.
       After the first cut missed the aim (1.35 C), the fold current was
       doubled (M7 10 um long, M3 to M6 twice as wide; third round below).
     - ``trip`` at five corners measures the sampled trip, period term
       included. ``make r2-collapse`` (fs_cold, TSEL=0, core extracted with
       sa/sb, commit dccaf9b): the 16-cycle trip lies 0.76 C under the
       8-cycle one (83.35 against 84.11 C), within the 1 C aim; 0.59 C on
       the core of commit 1c94a60, 1.35 C on the first cut.
   * - R3
     - The skewed sections move the NMOS threshold by +-27 mV, about +-11.6 C
       at 0.43 C/mV.
     - serious
     - fs_cold and sf_hot are signed-off corners; M7 is narrow (0.5 um), so its
       larger corner shift cancels part of that of M3 + M5.
     - ``trip`` at all five corners; ``make vth-step`` (outside CI) shifts the
       NMOS vth0 by 0, +-15 and +-27 mV at tt (schematic, commit 1c94a60):
       0.330 C/mV at TSEL=0 and 0.373 C/mV at TSEL=1, recorded in Design
       review runs.
   * - R4
     - The trip window budget added up to more than +-15 C.
     - serious
     - Budget re-allocated; process spread measured first.
     - trip rows; dTc/dVth in Design review runs.
   * - R5
     - Mismatch of a small PMOS mirror alone takes sigma near the 4 C row.
     - serious
     - M1/M2 60 x 1 um (60 um2 each), not lvt; M5 25 um2.
     - ``trip_mc``, 30 samples on the extracted core (sigma rows).
       ``make r5-sensitivity`` (tt, schematic, +-5 mV on each gate, commit
       1c94a60): M1 and M2 1.48 C/mV at TSEL=0, M5 1.11, M6 0.60, M3 0.42,
       M7 0.41, M4 and the comparator's input under 0.01; with the kit's
       mismatch figures this sums to 1.91 C (TSEL=0) and 1.71 C (TSEL=1),
       M7 now giving 0.90 and 1.03 C of it (see C2).
   * - R6
     - Vds of M4 at ss_cold, 1.62 V, -20 C left under 4kT/q.
     - serious
     - M1/M2 60 x 1 um for a low Vsg, which leaves M4 its Vds under the
       strong cascode that R7 needs (20 x 1 um, 40 x 1 um since the
       core's current was doubled).
     - ``headroom`` at ss_cold, both TSEL, on the whole front end and on the
       extracted core alone (``signoff/ctscore.toml``); see
       ``doc/failures.rst`` for the sizings tried.
   * - R7
     - M6's Vds is tightest at the hot trip.
     - minor
     - Sized together with R6 (D1 below).
     - ``headroom_trip`` rows: the least Vds - 4kT/q over M1 to M6 at the
       SAMPLE instant 1 C below each rising trip, every corner and both
       supply ends, in CI. In the CI run of commit aac9184 (core
       extracted) the least is 55.85 mV (TSEL=1, sf_hot, 1.62 V) and
       91.11 mV at TSEL=0, above the 50 mV aim; Detailed results, Headroom
       at the trip, has the table of the present core.
   * - R8
     - Reset power: both branches run during RESET beside the pull-up.
     - minor
     - Budgeted as (I_pullup + 2 I_branch)/8; limiter about 0.5 uA.
     - ``whole`` prints reset_cycle_na, the mean supply current over a RESET
       cycle.
   * - R9
     - Standard-cell leakage at ff, 125 C.
     - minor
     - Fewest flip-flops (nine) and x1 cells.
     - power_hot row (stretch).
   * - R10
     - Charge sharing between the hold capacitor and VB depends on the last
       decision.
     - minor
     - Smallest hold node (an 11 fF MIM and a narrow comparator gate). After
       the first cut missed the aim (28 mV), VH is cleared to VSS in cycles
       1 to 6, so every SAMPLE opens onto the same charge (third round).
     - trip_fall rows (the falling search starts from VH = 0, the rising one
       from VH = vdd/2). ``make r10-kick`` (tt and fs_cold, both TSEL, core
       extracted with sa/sb, commit dccaf9b): with VH preset 0.6 V away at
       trip - 1 C and trip + 1 C the decision never changed and VH at the
       first load moved by at most 1.79 mV (tt, TSEL=0, trip - 1 C), within
       the plan's 2 mV (0.19 mV on the core of commit 1c94a60).
   * - R11
     - CLK stopped: OVT freezes, or RESET stays on in cycle 0.
     - serious
     - Clock contract: CLK stops only while rst_n is low, and then RESET and
       SAMPLE are 0. The stacked long reset switch bounds the stuck-reset
       current.
     - ``seq`` bench checks every output cleared under rst_n with the clock
       running. ``make stopped-clock`` (whole circuit, core extracted with
       sa/sb, CLK stopped high and low for 16 cycles, commit dccaf9b):
       769 nA at tt and 722 nA at ff_hot in cycle 0, 219 nA and 50 nA in
       cycle 3 (CLEAR on), 288 nA and 52 nA in cycle 7; OVT and VALID hold,
       and every load after the restart is correct. The datasheet states
       the currents.
   * - R12
     - TSEL changed mid-period acts on the core at once.
     - minor
     - TSEL registered at the edge that starts cycle 0.
     - ``seq`` bench toggles TSEL in each of the 8 cycles. ``make tsel-step``
       (whole circuit at 90 C, tt, core extracted with sa/sb, TSEL stepped in
       cycle 3, commit dccaf9b): the new OVT comes 13.25 cycles after the
       step, both ways.
   * - R13
     - Recovery from the worst phase takes just over two periods if OVT
       loads on the rising edge ending cycle 0.
     - minor
     - OVT loads on CLK's falling edge inside cycle 0.
     - recovery rows (15.5 cycles, 1.94 periods).
   * - R14
     - held_ratio alone cannot tell a dead core.
     - minor
     - startup also prints ovt_max_frac.
     - startup and startup_ovt rows. The planted fault
       ``tests/faults/limiter_gate_vdd.patch`` (limiter gate on VDD, drawn and
       in the schematic) fails startup_ovt at every corner while held_ratio
       still reads 1.0.
   * - R15
     - CPU time of many searches at five corners.
     - minor
     - Bracketed searches: rising trip inside the window first, falling trip
       from the rising one, trip_mc around the typical trip, the whole
       circuit's search around the front end's trip.
     - CPU per bench and CI wall time in CPU time.

Second round
------------

Four cases were found by reading the plan and the specification again.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Boot at 88 C with TSEL=1. If TSEL is first registered at the end of
       the first period, that period runs under K for 75 C and the first load
       gives VALID=1 and OVT=1.
     - serious
     - The clock edge that starts the first RESET cycle after release also
       loads tsel_q.
     - ``seq`` bench: tsel_q equals TSEL through the first period after each
       release with TSEL=1.
   * - S2
     - RESET's level under rst_n was not given; a preset RESET flip-flop
       leaves the pull-up on while the clock is stopped.
     - serious
     - RESET=0 and SAMPLE=0 while rst_n is low; RESET rises on the first
       clock edge after the synchronised release.
     - ``seq`` bench: every output 0 and known after rst_n is asserted in
       each cycle (reset test, unknown_outputs).
   * - S3
     - Signed figures for the model error, supply shift and hysteresis pass a
       lone maximum at any negative value.
     - serious
     - err_tN_c, shift_tN_c and hyst_tN_c are printed as magnitudes
       (``tripsearch.abs_diff``).
     - ``tests/test_tripsearch.py`` checks abs_diff and worst with unequal
       values in both orders.
   * - S4
     - After a TSEL change the next load still carries a result under the old
       K while VALID stays 1.
     - minor
     - Interface contract: OVT may reflect the old TSEL for up to 16.5 clock
       cycles after a change.
     - ``seq`` bench: the first load carrying the new TSEL comes at most 16.5
       cycles after a change in any of the 8 cycles.

Review of the first cut
-----------------------

The first cut was simulated at the corners with added capacitance, with the
comparator's thresholds against the sampled VB, with the headroom read near
the trip, with leakage at 125 C, and with the clock stopped.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - M6 leaves saturation before the fold: 1 C below the rising trip at
       sf_hot, 1.62 V, its Vds was 11 mV (TSEL=0) and 59 mV (TSEL=1) under
       4kT/q.
     - serious
     - M4 20 x 1 um (a small Vgs at the hot trip), M1/M2 60 x 1 um (M4's own
       Vds at ss_cold), M3 22 x 1 um (the trips re-centred); aim 4kT/q +
       50 mV at trip - 1 C. With the doubled current M4 is 40 x 1 um and M3
       42 x 1 um.
     - ``headroom_trip`` rows at every corner and both supply ends, on the
       extracted core; figures in Detailed results.
   * - D2
     - CLK stopped in cycle 0, outside the clock contract, leaves RESET on.
     - minor
     - The contract stands; the datasheet's interface contract states the
       currents.
     - ``make stopped-clock`` (R11).
   * - D3
     - At fs_cold the on-state VB 0.5 C below the trip clears the
       comparator's rising threshold by only 18 mV, so comparator mismatch
       could widen the falling trip.
     - minor
     - Three attempts (``doc/failures.rst``): a lower threshold (the
       collapsed VB at 125 C then crossed it), the hold-node clear, and
       twice the fold current. The margin at TSEL=0 is now 30.8 to 70.2 mV
       over the corners and both supply ends (0.4 to 35.6 mV on the first
       cut), worst at fs_cold, 1.98 V, where the threshold follows the
       supply. After the core's redraw (L2) it is 29.9 to 64.6 mV at TSEL=0
       and 33.1 to 119.0 mV at TSEL=1, least at fs_cold, 1.98 V. The 50 mV
       aim is still missed. Open (``d3_comparator_margin``).
     - ``make d3-fall-mc`` (falling trip over 30 samples at fs_cold, both
       TSEL; the margin at every corner and both supply ends). On commit
       dccaf9b (core extracted with sa/sb) the falling trip of every sample
       lies within 0.055 C of its rising trip at both TSEL, as on commit
       1c94a60 (0.37 C on the first cut).
   * - D4
     - On a machine whose python3 is the distribution's own, ``pip
       install`` stops with "externally-managed-environment" before any
       test.
     - serious
     - ``.ci/run`` installs pytest and NumPy into a virtual environment
       under ``build/`` (installing python3-venv if it is missing) and puts
       it first on PATH.
     - The venv steps of ``.ci/run`` were run once with ``/usr/bin/python3``
       (the distribution's 3.13) first on PATH and an empty HOME: its own
       pip refused the install, the venv got pytest and NumPy.

Review of the hold-node clear and the doubled core current
-----------------------------------------------------------

Three changes followed the first cut: the sequencer's CLEAR output (cycles 1 to
6) empties the hold node, SAMPLE reaches the hold switches through an AND gate
with CLEARB, and M7 at 10 um with M3 to M6 twice as wide doubles the current at
the fold. The changed design (commit 1c94a60) was simulated at the worst
corners against the specification and the plan: the CLEAR decode in the
synthesised netlist at its state steps, the interlock at ss_cold and ff_hot,
the droop before the load at 125 C, the comparator starting from an empty hold
node, start-up, headroom, power, the loop and the layout's DRC and LVS.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Power at tt, 27 C, TSEL=1 rises from 0.88 to 1.35 uW and the mean
       current to 0.75 uA, over the plan's 0.7 uA total; a clock stopped in
       cycle 0 now draws 1.34 uA at tt.
     - minor
     - The 2 uW row stands; the plan's budget is exceeded and stated. The
       stopped-clock currents were measured again (and again on the redrawn
       core, whose three-stack limiter draws 769 nA in cycle 0 at tt).
     - power row (``whole``); ``make stopped-clock``; the datasheet's
       figures.
   * - C2
     - M7 at 0.5 x 10 um is 5 um2, under the plan's 10 um2 and 20 um rule
       (R5); its threshold sigma is 2.2 mV and it adds 0.90 C (TSEL=0) and
       1.03 C (TSEL=1) to the trip sigma.
     - minor
     - Kept: the total stays near 2 C, within the plan's 2.5 C and the 4 C
       row. A longer, wider M7 at the same W/L would load VB with four times
       the gate and undo part of the faster collapse.
     - sigma rows (``trip_mc``, 30 samples, core extracted);
       ``make r5-sensitivity``.
   * - C3
     - The drop of VB as SAMPLE opens was recorded as 35 to 41 mV; at
       ss_cold the clear device's gate charge first pulls VH to -109 mV and
       VB drops 47 mV. It is the same every period, and the trip moves by
       one 0.47 C search step or less against a netlist without the clear
       device.
     - minor
     - Figure corrected in ``doc/failures.rst``.
     - The figures at ss_cold come from a whole-circuit deck of that
       review, which the project does not keep; ``make r10-kick`` gives the
       drop at tt and fs_cold (17 to 40 mV); the trip rows.
   * - C4
     - The hold cell's comment said the clear device leaks only toward a
       low VH; at 125 C it adds 1 to 2 mV of downward droop between 0.2 and
       0.6 V before the load.
     - minor
     - Comment and note corrected; the droop stays within the plan's 10 mV.
     - A leakage deck of that review at ff_hot and sf_hot, with the far
       side taken at 1.0 V, which the project does not keep;
       ``benches/sh_droop.sp`` (``make crossings``) gives the droop at
       ff_hot with the passives high.

Checked and found to hold, in decks of that review that the project does not
keep: CLEAR's decode dips by at most 13 mV at the
step from cycle 2 to 3 (ss_cold, ff_hot), and its 6 to 7 step is monotonic; when
SAMPLEP reaches 10 % of the supply, CLEARP is under 12 mV and CLEARB over
1.59 V; a cleared hold node decides correctly within 2 mV of the rising
threshold at the load at every corner; VB loses 13 to 34 pA to the clear at
125 C; start-up holds at ss_cold and fs_cold; headroom 74.3 mV at ss_cold
and at least 55.85 mV 1 C below the trips; the loop's return-ratio peak is
0.486 to 0.529 against 0.7; DRC and LVS pass on the redrawn core.

Review of the signed-off design and of the trim plan
----------------------------------------------------

The design signed off at commit cc0b6bd was run again near the trip at ff_hot
with the whole circuit, its drawn core was extracted with each device's
diffusion lengths measured and simulated with sa/sb, and M3's width was
stepped on the schematic for the trim plan. The plan was then changed: the core
redrawn in continuous diffusion, K switched on the M5 side, M7 lengthened with
TSEL=1, the trips centred, and gear in every deck that runs the sequencer. The
trim and the hysteresis mode (T2, T3, T6 to T8) are the next step and stand in
``signoff/pending`` under ``trim``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D5
     - Whole circuit at ff_hot, 1.98 V, TSEL=0, 72.5 and 73.5 C, below the
       trip: a RESET flip-flop changed on a falling CLK edge and OVT read 1
       with VALID high.
     - serious
     - ``method=gear`` in every deck that runs the synthesised sequencer, and
       a 100 ns maximum step: gear alone still let the state flip-flop slip
       to seven-cycle periods at 75.02 C (``doc/failures.rst``). Both still
       lost the state at ff_hot, 40 C, TSEL=1 on another machine (CI run of
       20cd02d); the sequencer's netlist then took an estimated wire load of
       1 fF a pin, with which gear alone kept eight-cycle periods in that
       deck here. Since R4-1 and R4-2 the function runs co-simulate the
       sequencer, and the transistor runs take the routed netlist with the
       flow's wire capacitance, still under gear and the 100 ns step.
     - near_cold and near_hot rows: the whole circuit 2.5 C either side of
       the DC fold at every corner and both TSEL, each run void unless every
       sequencer period is eight cycles. The 73.5 C case read 1.00001 of VDD
       without gear and 1.6e-5 with it (Design review runs).
   * - D6
     - The model's ``break`` is rejected by the distribution's Icarus 12.
     - minor
     - Plain loops with a flag.
     - ``tests/test_model.py`` compiles and runs the model with the Icarus
       on PATH (13) and ``/usr/bin``'s (12), and fails if the latter is
       missing; ``.ci/run`` installs it then.
   * - L1
     - Every finger was its own diffusion island (SA = SB = 0.29 um) and no
       bench carried sa/sb: with them the DC fold at tt moved from about
       75 C to 92-94 C (TSEL=0).
     - serious
     - Every active finger of M1 to M7 between abutted 2.42 um dummies, each
       outer gate edge 3.0 um from the diffusion's end, in groups of one or
       two fingers. sa, sb and sd in the schematic; the extraction that every
       bench simulates carries sa and sb measured on the GDS
       (``tools/lodnet.py``).
     - lod_shift_t0/t1 rows at every corner (0.449 to 0.594 C in the CI run);
       every trip row on the netlist with sa/sb.
   * - L2
     - Row a's islands put 174 um2 of drain on VC; at 125 C the collapsed VB
       rested at 0.39 V (tt) and 0.35 V (ff) on their leakage.
     - serious
     - Shared drains: VC between M6's fingers, VA between M5's, VB between
       M3's; K = 12 no longer needs nine more M6 units, so M6 is 150 um in
       all. VC now carries 27.6 um2 of drawn diffusion.
     - D3 rerun (Design review runs); VB during SAMPLE at 125 C in the CI
       run's whole bench: 195 to 319 mV at TSEL=0 and 296 to 444 mV at
       TSEL=1 over the corners (257 mV at tt, TSEL=0, against 0.39 V on the
       earlier core).
   * - L3
     - M5's two fingers sat at the row's centre, M6's units out to its ends:
       a bowl gradient does not cancel.
     - minor
     - M5's eight fingers in four pairs spread over both rows of the 2 x 8
       array, point symmetric with M6.
     - The layout script computes the centroids of M5A, M5 and M6 and stops
       unless all three lie at the array's centre (0.000 um in the build).
   * - L4
     - M3's and M4's end fingers faced open field.
     - minor
     - Every island ends in a dummy on both sides.
     - ``make layout``; signoff's DRC and LVS (ctscore).
   * - L5
     - The script copied the generator's geometry as constants and reused
       names.
     - minor
     - The script reads the end diffusion and column width from a generated
       probe device and checks every placed device against them.
     - ``make layout``.
   * - T1
     - With the default step of 22.2 to 24.5 C, a trim to 75 C at TSEL=0
       would leave TSEL=1 at 96 to 98 C.
     - serious
     - Trips centred at tt on 75 and 100 C (M3 45.5 um, M7B 10.4 um); the
       step is now 23.12 to 26.88 C over the corners and
       25.00 C at tt.
     - trip rows at every corner and both supply ends (CI: 74.77 / 75.23 and 99.77 / 100.23 C at tt,
       65.86 to 84.61 and 88.98 to 111.48 C over the corners);
       trimmed_t1 rows come with the trim.
   * - T2
     - A width trim linear in the code cannot keep the steps under 1.5 C.
     - serious
     - Not yet: the trim step (geometric law on M3's width).
     - trim_down, trim_up, trim_step rows; pending ``trim``.
   * - T3
     - With HYST=1 a TSEL change inherits the lower trip.
     - serious
     - Not yet: the trim step (flag cleared on any change).
     - sequencer bench; pending ``trim``.
   * - T4
     - TSEL=1 drew 1.35 uW at 27 C, 563 nA of it the core's on-state at
       K = 12.
     - serious
     - K = 12 made by switching three of M5's four units off, with M7
       twice as long at TSEL=1, so the fold current stays near that of
       TSEL=0; the reset limiter as three long devices in series (the
       RESET cycle draws 770 / 762 nA at tt against 1344 / 1679 nA).
     - power_t0 and power_t1 rows (CI run of ecbcd90: 0.552 / 0.679 uW against 0.6
       and 0.9 uW).
   * - T5
     - Gear, the near rows and the trim benches would take CI to 39 to
       43 minutes.
     - serious
     - The near rows take their temperatures from the DC fold; the fold
       search is a coarse grid and one fine window; the whole deck stops at
       0.95 ms; the datasheet's current sweep left CI.
     - CI wall time: 69 minutes for the run of commit ecbcd90 (over 95 for
       8e4b3d1); with the function runs co-simulated (R4-2), 1569 s for
       the run of 13cce20 (CPU time).
   * - T6
     - HYST as a code offset clamps below code 5.
     - minor
     - Not yet: the trim step.
     - hyst_mode rows; pending ``trim``.
   * - T7
     - One insertion at 75 C gives a full step of error.
     - minor
     - Not yet: the trim step.
     - trimmed rows; pending ``trim``.
   * - T8
     - The trip search's 0.47 C grid cannot judge a trim step.
     - minor
     - ``tools/fold.py`` finds the DC fold by interpolation between sweeps
       0.25 C apart; the step rows come with the trim.
     - trim_step row; pending ``trim``.

Review of the redrawn core and of its sign-off's cost
-----------------------------------------------------

The design at commit 8649eea ran CI on a clean clone in 37 minutes (211
CPU-minutes) on one machine of 8 cores and in 69 on another. The review
measured the drawn core's geometry on the GDS, ran operating points of the core
and of single fingers, and ran the ``whole`` deck with the sequencer's gate
netlist co-simulated. R4-3 to R4-5 bear on the trim, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4-1
     - The transistor sequencer held its state in ngspice only under gear,
       reltol 1e-5 and a 100 ns maximum step, and met hold only once a wire
       load of 1 fF a pin was added; its netlist lacked the flow's clock tree
       and hold buffers. Only ``near`` checked the sequencer's periods:
       ``whole``, ``startup`` and ``whole_trip`` would have let a slip pass.
     - serious
     - The transistor runs take the routed netlist (``make routed``:
       the flow's final netlist through ``tools/v2spice.py`` with each net's
       capacitance from the flow's SPEF, 0.19 to 7.58 fF in the CI run of
       13cce20, and the clock-tree and hold buffers). Every deck and bench that runs the sequencer, either
       way, checks with ``tools/periods.py`` that RESET and SAMPLE keep
       eight-cycle periods in order after VALID (SAMPLE never over RESET,
       CLEAR off by SAMPLE's rise, CLEARP off before SAMPLEP rises) and
       prints no figure when they don't.
     - ``tests/test_periods.py`` (slipped to 7 and 9 cycles, an overlap,
       CLEAR and CLEARP late, no SAMPLE, no or falling VALID, too few
       periods, missing, garbled and short traces); planted fault
       ``seq_sample_early_whole`` (the seven-cycle sequencer co-simulated:
       OVT still reads hot, only the period check voids function_hot);
       power and power_hot on the routed netlist: 0.557 / 0.684 uW at tt,
       27 C and 0.322 / 0.403 uW at ff_hot, 125 C, periods checked (CI run
       of 13cce20).
   * - R4-2
     - CPU: about 85 whole-circuit transients under the transistor
       sequencer's settings made most of the spec check's 211 CPU-minutes.
     - serious
     - The function runs (``whole``, ``startup``, ``near``, ``whole_trip``)
       co-simulate the synthesised gate netlist with the kit's Verilog
       models in ngspice's d_cosim (Icarus), behind adc and dac bridges
       into the kit cells of the front end, at ngspice's default
       tolerances. The power rows take their own bench, ``power``, with the
       routed sequencer as transistors; so does the model's supply current.
     - Own rows cosim_match, cosim_match_ovt and cosim_match_valid (tt, both
       TSEL, 27 and 125 C): the co-simulated and the transistor run of the
       same deck agree on every RESET, SAMPLE and CLEAR edge within 0.1 us
       over two periods after VALID, on OVT and on VALID within a cycle;
       cosim_cpu_ratio (stretch). CI run of 13cce20: edges within 2.9 ns,
       OVT within 1.2e-9 of VDD, VALID within 0.0001 cycle, the co-simulated
       run at 0.058 of the transistor run's CPU (27 C, TSEL=0); CI in 1569 s
       (CPU time).
   * - R4-3
     - The finest M3 trim segments (1.07 um) share no diffusion with M3 and
       sit 3 to 19 mV off a wide finger at 75 C, a 15 mV spread over the
       corners.
     - serious (for the trim)
     - Not yet: the trim step.
     - trim_step row; pending ``trim``.
   * - R4-4
     - At ff_hot, 125 C the collapsed VB rests at 0.229 / 0.336 V against the
       comparator's falling threshold of 0.441 V, fed by junction leakage of
       M4's dummy and the VC and VD diffusions.
     - minor
     - Not yet: the dummies' gates and outer columns on VSS.
     - collapsed_margin row; pending ``collapsed_margin``.
   * - R4-5
     - At TSEL=1 M5 is M5A's two fingers (12.5 um2) far apart; one code
       trimmed at TSEL=0 leaves a TSEL=1 spread that would fail
       trimmed_mc_t1.
     - serious (for the trim)
     - Not yet: M5A and M7B enlarged with the trim.
     - trimmed_mc_t1 row; pending ``trim``.

Findings on the design of commit 2dba555
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R5-1
     - Model: RST_N first asserted after the model's first step turned VB
       into NaN; OVT then read 1 at every temperature.
     - serious
     - The front end steps only while the strobes and TSEL_Q are known.
     - Own row model_late_reset, every corner.
   * - R5-2
     - The datasheet said the block draws only leakage while RST_N is low;
       the core and comparator keep drawing current.
     - minor
     - Interface contract corrected.
     - None: a correction of the datasheet.
