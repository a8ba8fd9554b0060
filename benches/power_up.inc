* whole circuit from power-up: supply ramp, then clock; rst_n released after
* three cycles. The deck instantiates the top level as xtop
.param vs={vdd}
.param tc=30.517578125u

vdd vdd 0 pwl(0 0 10u {vs})
vclk clksrc 0 pulse(0 {vs} 12u 10n 10n {tc/2-10n} {tc})
rclk clksrc clk 10k
vrst rstsrc 0 pwl(0 0 {3.3*tc} 0 {3.3*tc+10n} {vs})
rrst rstsrc rst_n 10k
vtsel tselsrc 0 pwl(0 0 10u {tsel*vs})
rtsel tselsrc tsel 10k

* pin loads
cov ovt 0 20f
cva valid 0 20f
