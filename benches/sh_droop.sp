sample-and-hold: droop, charge sharing and hold capacitance
.include ../cells/sh.spice
.include ../cells/schmitt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd vdd 0 {vdd}
vss vss 0 0
* vb node of the core: 1 pF, 10 Meg source so the sharing kick is visible
vb src 0 pwl(0 0.5 36.5u 0.5 37.5u 0.1 200u 0.1 201u 0.5)
rb src vin 10meg
cb vin 0 1p
* sample in cycle 7 of a 244.14 us period, 10 ns edges, through kit cells
vclk clk 0 pwl(0 0 5u 0 5.01u {vdd} 35.52u {vdd} 35.53u 0 163.14u 0 163.15u {vdd} 193.66u {vdd} 193.67u 0)
xi1 clk vss vss vdd vdd sampleb sky130_fd_sc_hd__inv_1
xi2 sampleb vss vss vdd vdd sample sky130_fd_sc_hd__inv_1
vsh vdd vddsh 0
* clear held off: the droop is the hold's own
xdut vddsh vss vin sample sampleb vss vdd vh sh
* next stage: the comparator input loads the hold node
xcmp vdd vss vh cmp schmitt
iac 0 vh dc 0 ac 1
* sets vh for the capacitance measurement, opened before the transient
vref vref 0 0.1
rref vh vref 1meg
.control
save vin vh sample vsh#branch
* hold node capacitance, vh at 0.1 V and 0.5 V, switch open
ac lin 1 1meg 1meg
let ch_ff = 1e15*imag(1/v(vh))/(2*pi*1e6)
set ch_text = "$&ch_ff"
alter vref dc = 0.5
ac lin 1 1meg 1meg
let ch_on = 1e15*imag(1/v(vh))/(2*pi*1e6)
set ch_on_text = "$&ch_on"
alter rref resistance = 1e15
tran 20n 250u 0 0.2u
let vh_a0 = -9
let vh_a1 = -9
let vh_b0 = -9
let vh_b1 = -9
* case a: vh held at 0.5 V, vin moves to 0.1 V
meas tran vh_a0 find v(vh) at=36.03u
meas tran vh_a1 find v(vh) at=81.53u
* case b: vh held at 0.1 V, vin moves to 0.5 V
meas tran vh_b0 find v(vh) at=194.17u
meas tran vh_b1 find v(vh) at=239.67u
meas tran vin_a find v(vin) at=36.0u
meas tran vin_b find v(vin) at=193.6u
meas tran vb_pre find v(vin) at=163.1u
meas tran vb_max max v(vin) from=163.1u to=164u
if ( vh_a0 < -1 ) | ( vh_a1 < -1 ) | ( vh_b0 < -1 ) | ( vh_b1 < -1 )
  echo "error: hold levels not measured"
  quit 1
end
let droop_a_mv = 1000*(vh_a0 - vh_a1)
let droop_b_mv = 1000*(vh_b1 - vh_b0)
let droop_mv = max(abs(droop_a_mv), abs(droop_b_mv))
let ped_a_mv = 1000*(vh_a0 - vin_a)
let ped_b_mv = 1000*(vh_b0 - vin_b)
let kick_mv = 1000*(vb_max - vb_pre)
let idd = i(vsh)
meas tran idd_hold avg idd from=100u to=160u
let idd_na = 1e9*idd_hold
echo "ch_ff = $ch_text"
echo "ch_on_ff = $ch_on_text"
echo "droop_mv = $&droop_mv"
echo "droop_a_mv = $&droop_a_mv"
echo "droop_b_mv = $&droop_b_mv"
echo "pedestal_a_mv = $&ped_a_mv"
echo "pedestal_b_mv = $&ped_b_mv"
echo "kick_mv = $&kick_mv"
echo "idd_na = $&idd_na"
.endc
.end
