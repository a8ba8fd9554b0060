whole circuit from power-up, every block and the routed sequencer as transistors: supply power
.include ../top/spelter_trip.spice
.include power_up.inc
xtop vdd 0 clk rst_n tsel ovt valid spelter_trip

* the kit's flip-flops lose their state at looser tolerances, and under the
* trapezoidal rule even at this one (a flop changed on a falling clock edge);
* gear alone still let one slip at ff_hot, a 100 ns maximum step held it
.option reltol=1e-5 method=gear
* the trace goes to benches/whole_post.py (power), which checks the
* sequencer's periods before it gives the supply power, OVT and VALID

.control
save v(ovt) v(valid) v(vdd) i(vdd) v(xtop.reset) v(xtop.sample) v(xtop.clear) v(xtop.xfront.samplep) v(xtop.xfront.clearp) v(xtop.vb) v(xtop.vh)
tran 0.25u 0.95m 0 100n
wrdata whole_trace.txt v(ovt) v(valid) v(vdd) i(vdd) v(xtop.reset) v(xtop.sample) v(xtop.clear) v(xtop.xfront.samplep) v(xtop.xfront.clearp) v(xtop.vb) v(xtop.vh)
.endc
.end
