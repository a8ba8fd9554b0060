schmitt comparator: thresholds, hysteresis and supply current
.include ../cells/schmitt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd vdd 0 {vdd}
vss vss 0 0
* slow triangle 0.1 -> 0.6 -> 0.1 V, 0.25 mV/us, through the hold switch resistance
vin src 0 pwl(0 0.1 0.2m 0.1 2.2m 0.6 2.4m 0.6 4.4m 0.1 4.6m 0.1)
rin src in 100k
xdut vdd vss in out schmitt
xload out vss vss vdd vdd cmp sky130_fd_sc_hd__inv_1
.control
save in out vdd vdd#branch
tran 0.5u 4.6m 0 2u
let vth_rise_v = -1
let vth_fall_v = -1
let rel = v(out)/v(vdd)
let idd = -i(vdd)
meas tran vth_rise_v find v(in) when rel=0.5 fall=1
meas tran vth_fall_v find v(in) when rel=0.5 rise=1
meas tran idd_low avg idd from=0.05m to=0.15m
meas tran idd_high avg idd from=2.25m to=2.35m
meas tran idd_mid_up avg idd from=1.1m to=1.2m
meas tran idd_peak max idd from=0.2m to=4.4m
if ( vth_rise_v < 0 ) | ( vth_fall_v < 0 )
  echo "error: comparator did not switch both ways"
  quit 1
end
let hyst_mv = (vth_rise_v - vth_fall_v)*1000
let idd_na = 1e9*max(idd_high, max(idd_low, idd_mid_up))
let idd_low_na = 1e9*idd_low
let idd_high_na = 1e9*idd_high
let idd_mid_na = 1e9*idd_mid_up
let idd_peak_na = 1e9*idd_peak
echo "vth_rise_v = $&vth_rise_v"
echo "vth_fall_v = $&vth_fall_v"
echo "hyst_mv = $&hyst_mv"
echo "idd_na = $&idd_na"
echo "idd_low_na = $&idd_low_na"
echo "idd_mid_na = $&idd_mid_na"
echo "idd_high_na = $&idd_high_na"
echo "idd_peak_na = $&idd_peak_na"
.endc
.end
