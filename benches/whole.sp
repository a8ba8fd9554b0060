whole circuit from power-up: power, highest and lowest ovt
.include ../top/spelter_trip.spice
.param vs={vdd}
.param tc=30.517578125u

* supply ramp, then clock; rst_n released after three cycles
vdd vdd 0 pwl(0 0 10u {vs})
vclk clksrc 0 pulse(0 {vs} 12u 10n 10n {tc/2-10n} {tc})
rclk clksrc clk 10k
vrst rstsrc 0 pwl(0 0 {3.3*tc} 0 {3.3*tc+10n} {vs})
rrst rstsrc rst_n 10k
vtsel tselsrc 0 pwl(0 0 10u {tsel*vs})
rtsel tselsrc tsel 10k

xtop vdd 0 clk rst_n tsel ovt valid spelter_trip
cov ovt 0 20f
cva valid 0 20f

* the kit's flip-flops lose their state at looser tolerances, and under the
* trapezoidal rule even at this one (a flop changed on a falling clock edge);
* gear alone still let one slip at ff_hot, a 100 ns maximum step held it
.option reltol=1e-5 method=gear

.control
save v(ovt) v(valid) v(vdd) i(vdd) v(xtop.reset) v(xtop.vb) v(xtop.vh)
tran 0.25u 0.95m 0 100n
wrdata ovt_trace.txt v(ovt) v(valid) v(xtop.vb) v(xtop.vh)
let half = vecmax(v(vdd)) / 2
meas tran tv when v(valid)=$&half rise=1
let t_rel = 3.3 * 30.517578125e-6
* power over the second period after the first load
let t_settle = tv + 8 * 30.517578125e-6
let t_end = tv + 16 * 30.517578125e-6
meas tran ovtmax max v(ovt) from=$&t_rel to=0.95m
* ovt and valid leave the same clock edge through their buffers: the lowest
* ovt is taken from 1 us after valid rises
let t_load = tv + 1u
meas tran ovtmin min v(ovt) from=$&t_load to=0.95m
meas tran iavg avg i(vdd) from=$&t_settle to=$&t_end
meas tran treset when v(xtop.reset)=$&half rise=3
let t_rend = treset + 30.517578125e-6
meas tran ireset avg i(vdd) from=$&treset to=$&t_rend
let power_uw = -iavg * 1e6 * vecmax(v(vdd))
let ovt_max_frac = ovtmax / vecmax(v(vdd))
let ovt_min_frac = ovtmin / vecmax(v(vdd))
let reset_cycle_na = -ireset * 1e9
let valid_at_us = tv * 1e6
echo "power_uw = $&power_uw"
echo "ovt_max_frac = $&ovt_max_frac"
echo "ovt_min_frac = $&ovt_min_frac"
echo "reset_cycle_na = $&reset_cycle_na"
echo "valid_at_us = $&valid_at_us"
.endc
.end
