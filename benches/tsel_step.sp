whole circuit between the two trips, sequencer co-simulated: tsel stepped within a period
.include ../top/spelter_trip.spice
.param vs={vdd}
.param tc=30.517578125u
.param t0=12u
* tsel before the step, and the cycle it steps in
.param tsel=0
.param cyc=3

* rising edges at t0 + k*tc; cycle 0s begin at k = 5, 13, 21, 29; loads at
* t0 + (13.5 + 8n)*tc. the step comes after two loads, a quarter cycle into
* cycle cyc of the period that begins at k = 21
.param tstep={t0 + (21 + cyc + 0.25)*tc}
.param nload={ceil(((tstep - t0)/tc - 13.5)/8)}
.param tload1={t0 + (13.5 + 8*nload)*tc}
.csparam t_step={tstep}
.csparam t_load1={tload1}
.csparam t_end={tload1 + 16.25*tc}

* supply ramp, then clock; rst_n released after three cycles
vdd vdd 0 pwl(0 0 10u {vs})
vclk clksrc 0 pulse(0 {vs} {t0} 10n 10n {tc/2-10n} {tc})
rclk clksrc clk 10k
vrst rstsrc 0 pwl(0 0 {3.3*tc} 0 {3.3*tc+10n} {vs})
rrst rstsrc rst_n 10k
vtsel tselsrc 0 pwl(0 0 10u {tsel*vs} {tstep-5n} {tsel*vs} {tstep+5n} {(1-tsel)*vs})
rtsel tselsrc tsel 10k

xtop vdd 0 clk rst_n tsel ovt valid spelter_trip_cosim
.model seq_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq_cosim.vvp"]
cov ovt 0 20f
cva valid 0 20f

* sequencer co-simulated, front end at ngspice's default tolerances; the post
* script (benches/whole_post.py tsel) checks the sequencer's periods and voids
* the run when they slip
.control
save v(clk) v(tsel) v(ovt) v(valid) v(vdd) v(xtop.reset) v(xtop.sample) v(xtop.tsel_q) v(xtop.vb) v(xtop.vh) v(xtop.clear) v(xtop.xfront.samplep) v(xtop.xfront.clearp)
tran 0.25u $&t_end
wrdata tsel_trace.txt v(clk) v(tsel) v(xtop.tsel_q) v(xtop.reset) v(xtop.sample) v(xtop.vb) v(xtop.vh) v(ovt) v(valid) v(xtop.clear) v(xtop.xfront.samplep) v(xtop.xfront.clearp)
let vs = vecmax(v(vdd))
let half = vs / 2
let tq = 30.517578125e-6 / 4
* ovt a quarter cycle after the three loads that follow the step
let t_rd1 = t_load1 + tq
let t_rd2 = t_load1 + 8 * 30.517578125e-6 + tq
let t_rd3 = t_load1 + 16 * 30.517578125e-6 + tq
let ovt_pre = -9
let ovt_1 = -9
let ovt_2 = -9
let ovt_3 = -9
let val_lo = -9
let t_new = -9
meas tran ovt_pre find v(ovt) at=$&t_step
meas tran ovt_1 find v(ovt) at=$&t_rd1
meas tran ovt_2 find v(ovt) at=$&t_rd2
meas tran ovt_3 find v(ovt) at=$&t_rd3
meas tran val_lo min v(valid) from=$&t_step to=$&t_end
meas tran t_new when v(ovt)=$&half cross=1 from=$&t_step
if ( ovt_pre < -1 ) | ( ovt_1 < -1 ) | ( ovt_2 < -1 ) | ( ovt_3 < -1 ) | ( val_lo < -1 ) | ( t_new < 0 )
  echo "error: no load gave the new ovt, or a level was not measured"
  quit 1
end
let old_loads = 0
if abs(ovt_1 - ovt_pre) < half
  let old_loads = old_loads + 1
end
if abs(ovt_2 - ovt_pre) < half
  let old_loads = old_loads + 1
end
if abs(ovt_3 - ovt_pre) < half
  let old_loads = old_loads + 1
end
let step_cycles = (t_new - t_step) / 30.517578125e-6
let ovt_before_frac = ovt_pre / vs
let ovt_after_frac = ovt_3 / vs
let valid_min_frac = val_lo / vs
echo "step_cycles = $&step_cycles"
echo "ovt_before_frac = $&ovt_before_frac"
echo "ovt_after_frac = $&ovt_after_frac"
echo "old_loads = $&old_loads"
echo "valid_min_frac = $&valid_min_frac"
.endc
.end
