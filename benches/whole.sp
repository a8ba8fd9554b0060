whole circuit from power-up, sequencer co-simulated: ovt, valid, periods
.include ../top/spelter_trip.spice
.include power_up.inc
xtop vdd 0 clk rst_n tsel ovt valid spelter_trip_cosim
.model seq_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq_cosim.vvp"]

* no transistor flip-flops: the front end runs at ngspice's default tolerances.
* The trace goes to benches/whole_post.py (whole), which checks the
* sequencer's periods before it gives power, OVT and VALID
.control
save v(ovt) v(valid) v(vdd) i(vdd) v(xtop.reset) v(xtop.sample) v(xtop.clear) v(xtop.xfront.samplep) v(xtop.xfront.clearp) v(xtop.vb) v(xtop.vh)
tran 0.25u 0.95m
wrdata whole_trace.txt v(ovt) v(valid) v(vdd) i(vdd) v(xtop.reset) v(xtop.sample) v(xtop.clear) v(xtop.xfront.samplep) v(xtop.xfront.clearp) v(xtop.vb) v(xtop.vh)
.endc
.end
