start-up from all nodes at 0 V: held vb after the first and third reset periods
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

xtop vdd 0 clk rst_n tsel ovt valid spelter_trip
cov ovt 0 20f
cva valid 0 20f

* the kit's flip-flops lose their state at looser tolerances, and under the
* trapezoidal rule even at this one (a flop changed on a falling clock edge);
* gear alone still let one slip at ff_hot, a 100 ns maximum step held it
.option reltol=1e-5 method=gear

.control
save v(ovt) v(valid) v(vdd) v(xtop.vh)
tran 0.25u 1m 0 100n uic
let half = vecmax(v(vdd)) / 2
meas tran tv when v(valid)=$&half rise=1
let t_rel = 3.3 * 30.517578125e-6
let t_third = tv + 16 * 30.517578125e-6
meas tran vh1 find v(xtop.vh) at=$&tv
meas tran vh3 find v(xtop.vh) at=$&t_third
meas tran ovtmax max v(ovt) from=$&t_rel to=1m
let held_ratio = vh1 / vh3
let ovt_max_frac = ovtmax / vecmax(v(vdd))
echo "held_ratio = $&held_ratio"
echo "ovt_max_frac = $&ovt_max_frac"
echo "held_first_v = $&vh1"
echo "held_third_v = $&vh3"
.endc
.end
