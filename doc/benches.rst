Benches
=======

The benches behind the rows of the results table (spelter_trip, Results), each
row naming its bench: what each bench runs and what it prints.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - bench
     - kind
     - prints
   * - trip
     - ``benches/trip.py trip``: bracketed bisection to 0.5 C over four-period
       transients of the front end, a missing end widened as far as -20 or
       125 C
     - rise_t0_c, rise_t1_c, step_c (TSEL=1 less TSEL=0), fall_tN_c,
       hyst_tN_c = abs(rise - fall), recover_tN_periods
   * - supply
     - ``benches/trip.py supply``, tt: rising trips at 1.62 and 1.98 V
     - shift_tN_c = abs(rise at 1.62 V - rise at 1.98 V)
   * - trip_mc
     - ``benches/trip.py mc``, one mismatch sample a run
     - rise_t0_c, rise_t1_c
   * - headroom_trip
     - ``benches/trip.py headroom``: rising trip search, then a transient 1 C
       below it
     - margin_t0_mv, margin_t1_mv
   * - whole_trip
     - ``benches/trip.py whole``: front-end search, then the whole circuit
       (sequencer co-simulated) at four temperatures 0.5 C apart around its
       result, two at a time for each TSEL; a run whose sequencer periods slip
       fails
     - rise_t0_c, rise_t1_c
   * - lod
     - ``benches/lod.py``: the open-loop core's DC fold (``tools/fold.py``)
       with sa, sb and sd as drawn and without them
     - fold_tN_c, fold_reference_tN_c, shift_tN_c = abs(difference)
   * - near
     - ``benches/near.py``, each TSEL: the DC fold, then the whole circuit
       (sequencer co-simulated) from power-up 2.5 C below and above it; a run
       whose sequencer periods slip fails
     - fold_c, cold_ovt_max_frac, hot_ovt_min_frac
   * - model
     - ``benches/model.py``: block sweeps and transients, fit, the model's trip
       in Icarus, the model's loads with RST_N first asserted 1 us after the
       start (27 C and 5 C above its trip, each TSEL), the transistors' trip;
       at tt the supply current against a whole-circuit transient (routed
       sequencer as transistors, periods checked) and one of the logic alone
     - err_t0_c, err_t1_c, model_rise_tN_c, rise_tN_c, late_reset_loads,
       late_reset_wrong_loads, the fitted parameters, model_idd_tN_na,
       whole_idd_tN_na, idd_ratio_tN
   * - whole
     - ``benches/whole.sp``, whole circuit from power-up, sequencer
       co-simulated; post script ``benches/whole_post.py whole``: the period
       check, then the figures
     - ovt_max_frac, ovt_min_frac, valid_at_us, periods_checked,
       power_without_logic_uw, reset_cycle_without_logic_na
   * - power
     - ``benches/power.sp``, the same circuit and stimulus with the routed
       sequencer as the kit's transistors; post script
       ``benches/whole_post.py power``
     - power_uw, reset_cycle_na, ovt_max_frac, ovt_min_frac, valid_at_us,
       periods_checked
   * - cosim
     - ``benches/cosim.py``: the deck of whole and power run both ways, one
       after the other; both must keep their periods
     - edge_diff_us (RESET, SAMPLE and CLEAR over two periods after VALID),
       ovt_diff_frac, valid_diff_cycles, cpu_cosim_s, cpu_transistor_s,
       cpu_ratio
   * - loop
     - ``benches/loop.sp``, .ac through the VB/VG break
     - gain_peak
   * - startup
     - ``benches/startup.sp``, all nodes at 0 V, supply ramp, sequencer
       co-simulated; post script ``benches/whole_post.py startup``
     - held_ratio, ovt_max_frac, held_first_v, held_third_v, periods_checked
   * - headroom
     - ``benches/headroom.sp``, on-state operating point, both TSEL
       (``benches/headroom_core.sp`` on the core alone)
     - margin_mv
   * - seq
     - ``benches/seq.sh rtl``, Icarus, the front end's model in the loop
     - failures, periods_checked, unknown_outputs
   * - flow
     - ``benches/flow.sh``: ``flow/run.sh`` in the bench's folder, then
       ``tools/flowreport.py``
     - setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns,
       hold_slack_fast_ns, route_violations, antenna_violations

Differences that a row bounds by a maximum alone (hysteresis, supply shift, the
model's error and the diffusion-length shift) are printed as magnitudes, so a
negative difference cannot pass. A rising trip is the lowest temperature at
which a run started cold reads hot at its last two OVT loads; a falling trip is
the lowest at which a run started hot stays hot. Each probe reads CMP at the
OVT load instants (CLK's falling edge in cycle 0). The DC fold is where the
largest VB - VG of the open loop falls through zero: a 4 C grid brackets it,
and sweeps 0.25 C apart inside the bracket give it by interpolation.

The project's own rows, beside the specification's: lod_shift_t0/t1 (at most
1 C, every corner), near_cold and near_hot (OVT after VALID at most 0.1 and at
least 0.9 of VDD, every corner, both TSEL), power_t0 and power_t1 (at most 0.6
and 0.9 uW at tt, 27 C, 1.8 V), cosim_match, cosim_match_ovt and
cosim_match_valid (at most 0.1 us, 0.1 of VDD and one cycle, tt, both TSEL,
27 and 125 C; cosim_cpu_ratio, at most 0.2, is a stretch row) and
headroom_trip_t0/t1 (at least 0 mV, every
corner, both supply ends).

Outside CI, ``benches/blocks.toml`` holds each block's own bench (schmitt_dc,
sh_droop, seq_cells), ``benches/review.toml`` the whole-circuit review decks
(stopped_clock on the routed transistor sequencer; tsel_step co-simulated, its
periods checked) and ``benches/review_core.toml`` the review runs on the core
(``benches/review_core.py``). ``benches/datasheet.toml`` runs the power deck
over temperature for the datasheet's current curve.
