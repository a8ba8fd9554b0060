schmitt comparator: thresholds, hysteresis and supply current
.include ../cells/schmitt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* supply ramps up from zero in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
* slow triangle 0.1 -> 0.8 -> 0.1 V at 0.35 mV/us, then a staircase for the static current
vtri tri 0 pwl(0 0.1 0.2m 0.1 2.2m 0.8 2.4m 0.8 4.4m 0.1 4.6m 0.1)
vstep src tri pwl(4.6m 0
+ 4.601m 0.05 4.7m 0.05 4.701m 0.15 4.8m 0.15 4.801m 0.2 4.9m 0.2 4.901m 0.25 5.0m 0.25
+ 5.001m 0.3 5.1m 0.3 5.101m 0.35 5.2m 0.35 5.201m 0.45 5.3m 0.45 5.301m 0.55 5.4m 0.55
+ 5.401m 0.45 5.5m 0.45 5.501m 0.35 5.6m 0.35 5.601m 0.3 5.7m 0.3 5.701m 0.25 5.8m 0.25
+ 5.801m 0.2 5.9m 0.2 5.901m 0.15 6.0m 0.15 6.001m 0.05 6.1m 0.05)
* held voltage through the hold switch resistance
rin src in 100k
xdut vdd vss in out schmitt
xload out vss vss vdd vdd cmp sky130_fd_sc_hd__inv_1
.control
save in out vdd vdd#branch
let vth_rise_v = -1
let vth_fall_v = -1
tran 0.5u 6.1m 0 2u uic
let rel = v(out)/v(vdd)
let idd = -i(vdd)
meas tran vth_rise_v find v(in) when rel=0.5 fall=1 td=0.2m
meas tran vth_fall_v find v(in) when rel=0.5 rise=1 td=2.4m
if ( vth_rise_v < 0 ) | ( vth_fall_v < 0 )
  echo "error: comparator did not switch both ways"
  quit 1
end
let hyst_mv = (vth_rise_v - vth_fall_v)*1000
* static current at the end of each 100 us step, up and down
let idd_max = 0
let stepend = vector(15)*0.1m + 4.7m
let k = 0
while k < 15
  let t1 = stepend[k] - 30u
  let t2 = stepend[k] - 1u
  meas tran istep avg idd from=$&t1 to=$&t2
  if istep > idd_max
    let idd_max = istep
  end
  let k = k + 1
end
meas tran idd_low avg idd from=4.67m to=4.699m
meas tran idd_high avg idd from=5.37m to=5.399m
let idd_na = 1e9*idd_max
let idd_low_na = 1e9*idd_low
let idd_high_na = 1e9*idd_high
echo "vth_rise_v = $&vth_rise_v"
echo "vth_fall_v = $&vth_fall_v"
echo "hyst_mv = $&hyst_mv"
echo "idd_na = $&idd_na"
echo "idd_low_na = $&idd_low_na"
echo "idd_high_na = $&idd_high_na"
.endc
.end
