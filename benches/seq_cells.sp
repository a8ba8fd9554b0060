sequencer: synthesised cells at transistor level, 20 clock cycles
.include ../cells/seq.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* 32.768 kHz, 10 ns edges, through kit inverters on their own supply
vclkb clkb 0 pulse({vdd} 0 5u 10n 10n 15.2488u 30.5176u)
xclk clkb vss vss vdrv vdrv clk sky130_fd_sc_hd__inv_1
vrstb rstb 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
xrst rstb vss vss vdrv vdrv rst_n sky130_fd_sc_hd__inv_1
vtselb tselb 0 0
xtsel tselb vss vss vdrv vdrv tsel sky130_fd_sc_hd__inv_1
* comparator output moves at 300 us, between two loads
vcmpb cmpb 0 pwl(0 {vdd} 300u {vdd} 300.01u 0)
xcmp cmpb vss vss vdrv vdrv cmp sky130_fd_sc_hd__inv_1

xdut clk rst_n tsel cmp reset sample clear tsel_q ovt valid vdd vss seq

* next stage: one buffer input per output
xl1 reset vss vss vdrv vdrv resetb sky130_fd_sc_hd__inv_1
xl2 sample vss vss vdrv vdrv sampleb sky130_fd_sc_hd__inv_1
xl3 tsel_q vss vss vdrv vdrv tsel_qb sky130_fd_sc_hd__inv_1
xl4 ovt vss vss vdrv vdrv ovtb sky130_fd_sc_hd__inv_1
xl5 valid vss vss vdrv vdrv validb sky130_fd_sc_hd__inv_1

* the kit's flops lose their state at default tolerances and 1 us steps,
* so the step and the relative tolerance are held tight; and under the
* trapezoidal rule even so (a flop changed on a falling clock edge)
.option reltol=1e-5 method=gear
.control
save vdd clk rst_n cmp reset sample tsel_q ovt valid vdd#branch
tran 20n 640u 0 200n
let half = 0.5*mean(v(vdd))
let reset_rise1 = 0
let reset_fall1 = 0
let reset_rise2 = 0
let reset_rise3 = 0
let sample_rise1 = 0
let sample_fall1 = 0
let valid_rise = 0
let ovt_rise = 0
let tsel_q_rise = 0
let idd_avg = 0
let idd_held = 0
meas tran reset_rise1 when v(reset)=$&half rise=1
meas tran reset_fall1 when v(reset)=$&half fall=1
meas tran reset_rise2 when v(reset)=$&half rise=2
meas tran reset_rise3 when v(reset)=$&half rise=3
meas tran sample_rise1 when v(sample)=$&half rise=1
meas tran sample_fall1 when v(sample)=$&half fall=1
meas tran valid_rise when v(valid)=$&half rise=1
meas tran ovt_rise when v(ovt)=$&half rise=1
meas tran tsel_q_rise when v(tsel_q)=$&half rise=1
meas tran idd_avg avg vdd#branch from=reset_rise1 to=reset_rise3
* clock low and rst_n low before the first edge
meas tran idd_held avg vdd#branch from=1u to=4.9u
let cycle = 1/32768
let release_cycles = (reset_rise1 - 20.005u)/cycle
let reset_width_cycles = (reset_fall1 - reset_rise1)/cycle
let sample_width_cycles = (sample_fall1 - sample_rise1)/cycle
let sample_after_reset_cycles = (sample_rise1 - reset_rise1)/cycle
let period_cycles = (reset_rise2 - reset_rise1)/cycle
let valid_after_reset_cycles = (valid_rise - reset_rise1)/cycle
let ovt_after_reset_cycles = (ovt_rise - reset_rise1)/cycle
let tsel_q_lead_ns = (reset_rise1 - tsel_q_rise)*1e9
let seq_current_na = -1e9*idd_avg
let seq_power_nw = seq_current_na*mean(v(vdd))
let held_current_na = -1e9*idd_held
echo "release_cycles = $&release_cycles"
echo "reset_width_cycles = $&reset_width_cycles"
echo "sample_width_cycles = $&sample_width_cycles"
echo "sample_after_reset_cycles = $&sample_after_reset_cycles"
echo "period_cycles = $&period_cycles"
echo "valid_after_reset_cycles = $&valid_after_reset_cycles"
echo "ovt_after_reset_cycles = $&ovt_after_reset_cycles"
echo "tsel_q_lead_ns = $&tsel_q_lead_ns"
echo "seq_current_na = $&seq_current_na"
echo "seq_power_nw = $&seq_power_nw"
echo "held_current_na = $&held_current_na"
let bad = abs(reset_width_cycles - 1) gt 0.01 or abs(sample_width_cycles - 1) gt 0.01
let bad = bad or abs(sample_after_reset_cycles - 7) gt 0.01 or abs(period_cycles - 8) gt 0.01
let bad = bad or abs(valid_after_reset_cycles - 8.5) gt 0.01 or abs(ovt_after_reset_cycles - 8.5) gt 0.01
let bad = bad or release_cycles lt 2 or release_cycles gt 3
if bad
  echo "seq_cells: error: reset, sample or valid timing off"
  quit 1
end
rusage totaltime
.endc
.end
