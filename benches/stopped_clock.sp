whole circuit with clk stopped for two periods in a chosen cycle, high or low
.include ../top/spelter_trip.spice
.param vs={vdd}
.param tc=30.517578125u
.param t0=12u
* stopped cycle (0: reset high, 1 to 6: clear high, 7: sample high) and clk
* level while stopped
.param phase=0
.param level=0

* rising edges at t0 + k*tc; cycle 0s begin at k = 5, 13, 21, 29; loads at
* t0 + (13.5 + 8n)*tc. the stop is in the cycle 0 at k = 29, or in that cycle
* of the period before it, a quarter cycle into the half at the stopped level
.param kstop={phase == 0 ? 29 : 21 + phase}
.param thalt={t0 + (kstop + 0.75 - 0.5*level)*tc}
* 16 whole cycles, so the free clock is back at the same phase
.param trun={thalt + 16*tc}
.param nload={ceil(((trun - t0)/tc - 13.5)/8)}
.param tload1={t0 + (13.5 + 8*nload)*tc}
.param tload2={tload1 + 8*tc}
.csparam t_halt={thalt}
.csparam t_run={trun}
.csparam t_load1={tload1}
.csparam t_load2={tload2}
.csparam t_end={tload2 + tc/4}

* supply ramp, then clock; rst_n released after three cycles
vdd vdd 0 pwl(0 0 10u {vs})
vfree clkfree 0 pulse(0 {vs} {t0} 10n 10n {tc/2-10n} {tc})
* held at the level it already has, so no edge at either end of the stop
bclk clksrc 0 v = (time > {thalt} && time < {trun}) ? {level*vs} : v(clkfree)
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
save v(clk) v(ovt) v(valid) v(vdd) i(vdd) v(xtop.reset) v(xtop.sample) v(xtop.vb) v(xtop.vh)
tran 0.25u $&t_end 0 100n
wrdata stopped_trace.txt v(clk) v(xtop.reset) v(xtop.sample) v(xtop.vb) v(xtop.vh) v(ovt) v(valid) i(vdd)
let vs = vecmax(v(vdd))
let half = vs / 2
let istop = 1
let ovt_lo = -9
let ovt_hi = -9
let val_lo = -9
let val_hi = -9
let ovt_pre = -9
let ovt_a = -9
let ovt_b = -9
let rst_a = -9
let rst_b = -9
meas tran istop avg i(vdd) from=$&t_halt to=$&t_run
meas tran ovt_lo min v(ovt) from=$&t_halt to=$&t_run
meas tran ovt_hi max v(ovt) from=$&t_halt to=$&t_run
meas tran val_lo min v(valid) from=$&t_halt to=$&t_run
meas tran val_hi max v(valid) from=$&t_halt to=$&t_run
meas tran ovt_pre find v(ovt) at=$&t_halt
* a load happens only with reset high; ovt is read a quarter cycle after it
let t_rd1 = t_load1 + 30.517578125e-6 / 4
let t_rd2 = t_load2 + 30.517578125e-6 / 4
meas tran rst_a find v(xtop.reset) at=$&t_load1
meas tran rst_b find v(xtop.reset) at=$&t_load2
meas tran ovt_a find v(ovt) at=$&t_rd1
meas tran ovt_b find v(ovt) at=$&t_rd2
if ( istop > 0 ) | ( ovt_lo < -1 ) | ( ovt_hi < -1 ) | ( val_lo < -1 ) | ( val_hi < -1 ) | ( ovt_pre < -1 ) | ( ovt_a < -1 ) | ( ovt_b < -1 ) | ( rst_a < -1 ) | ( rst_b < -1 )
  echo "error: a level was not measured"
  quit 1
end
let wrong = 0
if ( rst_a < half ) | ( abs(ovt_a - ovt_pre) > half )
  let wrong = wrong + 1
end
if ( rst_b < half ) | ( abs(ovt_b - ovt_pre) > half )
  let wrong = wrong + 1
end
let stop_na = -istop * 1e9
let ovt_stop_min_frac = ovt_lo / vs
let ovt_stop_max_frac = ovt_hi / vs
let valid_stop_min_frac = val_lo / vs
let valid_stop_max_frac = val_hi / vs
let ovt_before_frac = ovt_pre / vs
let restart_at_us = t_run * 1e6
echo "stop_na = $&stop_na"
echo "ovt_stop_min_frac = $&ovt_stop_min_frac"
echo "ovt_stop_max_frac = $&ovt_stop_max_frac"
echo "valid_stop_min_frac = $&valid_stop_min_frac"
echo "valid_stop_max_frac = $&valid_stop_max_frac"
echo "ovt_before_frac = $&ovt_before_frac"
echo "wrong_loads = $&wrong"
echo "restart_at_us = $&restart_at_us"
.endc
.end
