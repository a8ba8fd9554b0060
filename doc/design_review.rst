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
       included. ``make r2-collapse`` (fs_cold, TSEL=0, core extracted,
       commit 1c94a60): the 16-cycle trip lies 0.59 C under the 8-cycle one
       (85.11 against 85.69 C), within the 1 C aim; 1.35 C on the first
       cut.
   * - R3
     - The skewed sections move the NMOS threshold by +-27 mV, about +-11.6 C
       at 0.43 C/mV.
     - serious
     - fs_cold and sf_hot are signed-off corners; M7 is narrow (0.5 um), so its
       larger corner shift cancels part of that of M3 + M5.
     - ``trip`` at all five corners; ``make vth-step`` (outside CI) shifts the
       NMOS vth0 by 0, +-15 and +-27 mV at tt (schematic, commit 1c94a60):
       0.330 C/mV at TSEL=0 and 0.373 C/mV at TSEL=1, recorded in the
       README.
   * - R4
     - The trip window budget added up to more than +-15 C.
     - serious
     - Budget re-allocated; process spread measured first.
     - trip rows; dTc/dVth in the README.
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
       91.11 mV at TSEL=0, above the 50 mV aim; the README has the table.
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
       extracted, commit 1c94a60): with VH preset 0.6 V away at trip - 1 C
       and trip + 1 C the decision never changed and VH at the first load
       moved by at most 0.19 mV, within the plan's 2 mV.
   * - R11
     - CLK stopped: OVT freezes, or RESET stays on in cycle 0.
     - serious
     - Clock contract: CLK stops only while rst_n is low, and then RESET and
       SAMPLE are 0. The stacked long reset switch bounds the stuck-reset
       current.
     - ``seq`` bench checks every output cleared under rst_n with the clock
       running. ``make stopped-clock`` (whole circuit, core extracted, CLK
       stopped high and low for 16 cycles, commit 1c94a60): 1.34 uA at tt
       and 1.57 uA at ff_hot in cycle 0, 222 nA and 68 nA in cycle 3 (CLEAR
       on), 0.29 uA and 82 nA in cycle 7; OVT
       and VALID hold, and every load after the restart is correct. The
       datasheet states the currents.
   * - R12
     - TSEL changed mid-period acts on the core at once.
     - minor
     - TSEL registered at the edge that starts cycle 0.
     - ``seq`` bench toggles TSEL in each of the 8 cycles. ``make tsel-step``
       (whole circuit at 90 C, tt, core extracted, TSEL stepped in cycle 3):
       the new OVT comes 13.25 cycles after the step, both ways.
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
     - CPU per bench and CI wall time in the README.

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
       extracted core; figures in the README.
   * - D2
     - CLK stopped in cycle 0, outside the clock contract, leaves RESET on.
     - minor
     - The contract stands; the README states the currents.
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
       supply. The 50 mV aim is still missed. Open
       (``d3_comparator_margin``).
     - ``make d3-fall-mc`` (falling trip over 30 samples at fs_cold, both
       TSEL; the margin at every corner and both supply ends). On commit
       1c94a60 the falling trip of every sample lies within 0.055 C of its
       rising trip at both TSEL (0.37 C on the first cut).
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
       stopped-clock currents were measured again.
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
