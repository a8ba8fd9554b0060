start-up from all nodes at 0 V, sequencer co-simulated: held vb after the first and third reset periods
.include ../top/spelter_trip.spice
.param vs={vdd}
.param tc=30.517578125u

* supply ramp from zero, then clock; rst_n released after three cycles
vdd vdd 0 pwl(0 0 20u {vs})
vclk clksrc 0 pulse(0 {vs} 22u 10n 10n {tc/2-10n} {tc})
rclk clksrc clk 10k
vrst rstsrc 0 pwl(0 0 {3.3*tc} 0 {3.3*tc+10n} {vs})
rrst rstsrc rst_n 10k
vtsel tselsrc 0 0
rtsel tselsrc tsel 10k

xtop vdd 0 clk rst_n tsel ovt valid spelter_trip_cosim
.model seq_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq_cosim.vvp"]
cov ovt 0 20f
cva valid 0 20f

* no transistor flip-flops: the front end runs at ngspice's default tolerances.
* The trace goes to benches/whole_post.py (startup), which checks the
* sequencer's periods before it gives the held ratio and OVT
.control
save v(ovt) v(valid) v(vdd) v(xtop.vh) v(xtop.reset) v(xtop.sample) v(xtop.clear) v(xtop.xfront.samplep) v(xtop.xfront.clearp)
tran 0.25u 1m uic
wrdata startup_trace.txt v(ovt) v(valid) v(vdd) v(xtop.vh) v(xtop.reset) v(xtop.sample) v(xtop.clear) v(xtop.xfront.samplep) v(xtop.xfront.clearp)
.endc
.end
