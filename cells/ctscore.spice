* critical-temperature-switch core: beta multiplier with a linear M7, periodic reset
.subckt ctscore VDD VSS RESETB TSEL VB VG

* pmos mirror, 60 um2 each for matching; wide and short for a low vsg at
* ss_cold, which leaves m4 its vds under a strong cascode
XM1 VB PG VDD VDD sky130_fd_pr__pfet_01v8 W=60 L=1 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=60 L=1 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* left stack, two diodes set vb; wide for deep weak inversion at ~25 nA.
* m3's width centres both trips in their windows (38 um sat 2 C high)
XM3 VB VB VA VSS sky130_fd_pr__nfet_01v8 W=42 L=1 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58
XM5 VA VA VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* cascode, strong: its small vgs keeps m6 saturated up to the hot trip,
* where vb is lowest; a weak 2 x 5 um one left m6 at 4kT/q there. Twice
* the width of the 12 nA design for the doubled current
XM4 PG VG VC VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* m6, three units of m5 always on: K = 3 for the 75 C trip
XM6A VC VA VD VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM6B VC VA VD VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM6C VC VA VD VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* nine more units switched in by tsel: K = 12 for the 100 C trip
XM6D VC VA VS VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM6E VC VA VS VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM6F VC VA VS VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM6G VC VA VS VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM6H VC VA VS VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM6I VC VA VS VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM6J VC VA VS VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM6K VC VA VS VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM6L VC VA VS VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* source-side switch: kohms against a 40 mV vd, so k is not disturbed
XMS VS TSEL VD VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* linear m7 in place of the resistor; narrow so that its corner shift of vth
* cancels part of that of m3 + m5. 10 um long: twice the fold current of
* 20 um, with m3 to m6 twice as wide, halves the collapse's time constant
* and so shrinks the period term and sharpens the trip
XM7 VD VG VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset pull-up: long limiter ~0.5 uA, then two stacked long switches; their
* off current feeds vb and holds the core on past the fold at 125 C, so it
* must stay well under the ~20 nA fold current
XMR1 NR VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR2 NS RESETB NR VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR3 VB RESETB NS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* compensation on the gate of m7, kept small: c_vb sets the slow collapse
* near the fold, and the gates already give ~0.2 pF
XCC VG VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5

.ends ctscore
