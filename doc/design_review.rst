Design review
=============

The plan was reviewed by reading before any circuit was drawn, and the plan was
then changed. Each finding below gives the failing case, its severity, the fix
and the test or run that covers it. "Not yet" names the step that brings it and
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
     - ``trip`` at five corners measures the sampled trip, period term
       included. Not yet: the collapse deck at trip + 1 and + 2 C and the 8-
       against 16-cycle comparison (``r2_collapse``).
   * - R3
     - The skewed sections move the NMOS threshold by +-27 mV, about +-11.6 C
       at 0.43 C/mV.
     - serious
     - fs_cold and sf_hot are signed-off corners; M7 is narrow (0.5 um), so its
       larger corner shift cancels part of that of M3 + M5.
     - ``trip`` at all five corners; ``make vth-step`` (outside CI) shifts the
       NMOS vth0 by 0, +-15 and +-27 mV at tt: 0.339 C/mV at TSEL=0 and
       0.391 C/mV at TSEL=1, recorded in the README.
   * - R4
     - The trip window budget added up to more than +-15 C.
     - serious
     - Budget re-allocated; process spread measured first.
     - trip rows; dTc/dVth in the README.
   * - R5
     - Mismatch of a small PMOS mirror alone takes sigma near the 4 C row.
     - serious
     - M1/M2 30 x 2 um (60 um2 each), not lvt; M5 25 um2.
     - ``trip_mc``, 30 samples (sigma rows). Not yet: the 1 mV gate-offset
       run per device (``r5_sensitivity``).
   * - R6
     - Vds of M4 at ss_cold, 1.62 V, -20 C left under 4kT/q.
     - serious
     - M1/M2 wide and short for a low Vsg; M4 2 x 5 um, so its Vgs drops VC
       well below PG.
     - ``headroom`` at ss_cold, both TSEL (first cut with M4 10 x 1 um gave
       -53 mV; now met, see ``doc/failures.rst``).
   * - R7
     - M6's Vds is tightest at the hot trip.
     - minor
     - Sized together with R6.
     - ``headroom`` deck run at other corners and temperatures outside CI
       (``signoff sim ... headroom --corner C``); figures in the README.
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
     - Smallest hold node (an 11 fF MIM and a narrow comparator gate); droop
       bounded by stacked minimum switches.
     - trip_fall rows (the falling search starts from VH = 0, the rising one
       from VH = vdd/2). Not yet: the preset-VH transient (``r10_kick``).
   * - R11
     - CLK stopped: OVT freezes, or RESET stays on in cycle 0.
     - serious
     - Clock contract: CLK stops only while rst_n is low, and then RESET and
       SAMPLE are 0. The stacked long reset switch bounds the stuck-reset
       current.
     - ``seq`` bench checks every output cleared under rst_n with the clock
       running. Not yet: the stopped-clock whole runs (``r11_stopped_clock``).
   * - R12
     - TSEL changed mid-period acts on the core at once.
     - minor
     - TSEL registered at the edge that starts cycle 0.
     - ``seq`` bench toggles TSEL in each of the 8 cycles. Not yet: the whole
       deck with a TSEL step (``r12_tsel_step``).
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
     - startup and startup_ovt rows. Not yet: the planted limiter-gate slip
       (``fault_circuit``).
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
