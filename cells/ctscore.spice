* critical-temperature-switch core: beta multiplier with a linear M7, periodic reset
.subckt ctscore VDD VSS RESETB TSEL VB VG

* every active finger of m1 to m7 sits in continuous diffusion between
* dummies of 2.42 um, so each outer gate edge is 3.0 um from the diffusion
* end (the models' reference); the inner edge of a finger in a pair sees the
* shared 0.29 um column, its partner and the far dummy

* pmos mirror, 60 um2 each for matching; two pairs of 15 um fingers each,
* drains shared, interdigitated abba
XM1A VB PG VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=4.35 as=8.7 pd=0.58 ps=1.16
XM1B VB PG VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=4.35 as=8.7 pd=0.58 ps=1.16
XM2A PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=4.35 as=8.7 pd=0.58 ps=1.16
XM2B PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=4.35 as=8.7 pd=0.58 ps=1.16

* left stack, two diodes set vb; m3 as one pair with vb in the middle, so
* the dummies sit on va and add no gate to vb. Its width centres both trips
XM3 VB VB VA VSS sky130_fd_pr__nfet_01v8 W=45.5 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=6.5975 as=13.195 pd=0.58 ps=1.16

* cascode, strong: its small vgs keeps m6 saturated up to the hot trip; one
* pair with the source vc shared
XM4 PG VG VC VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=11.6 as=5.8 pd=1.16 ps=0.58

* m5: eight 6.25 um fingers in four pairs, drains va shared. m5a (two
* fingers) always conducts, m5b to m5d (six) only with tsel low through ms5:
* K = 3 with tsel low, 12 with tsel high
XM5A1 VA VA VSS VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 nf=1 sa=3 sb=4.29 ad=0.906 as=1.8125 pd=0.29 ps=0.58
XM5A2 VA VA VSS VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 nf=1 sa=3 sb=4.29 ad=0.906 as=1.8125 pd=0.29 ps=0.58
XM5B1 VA VA V5 VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 nf=1 sa=3 sb=4.29 ad=0.906 as=1.8125 pd=0.29 ps=0.58
XM5B2 VA VA V5 VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 nf=1 sa=3 sb=4.29 ad=0.906 as=1.8125 pd=0.29 ps=0.58
XM5C1 VA VA V5 VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 nf=1 sa=3 sb=4.29 ad=0.906 as=1.8125 pd=0.29 ps=0.58
XM5C2 VA VA V5 VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 nf=1 sa=3 sb=4.29 ad=0.906 as=1.8125 pd=0.29 ps=0.58
XM5D1 VA VA V5 VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 nf=1 sa=3 sb=4.29 ad=0.906 as=1.8125 pd=0.29 ps=0.58
XM5D2 VA VA V5 VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 nf=1 sa=3 sb=4.29 ad=0.906 as=1.8125 pd=0.29 ps=0.58

* m6: twelve units of two m5 fingers, always on, drains vc shared in pairs
XM6A VC VA VD VSS sky130_fd_pr__nfet_01v8 W=12.5 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=1.8125 as=3.625 pd=0.58 ps=1.16
XM6B VC VA VD VSS sky130_fd_pr__nfet_01v8 W=12.5 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=1.8125 as=3.625 pd=0.58 ps=1.16
XM6C VC VA VD VSS sky130_fd_pr__nfet_01v8 W=12.5 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=1.8125 as=3.625 pd=0.58 ps=1.16
XM6D VC VA VD VSS sky130_fd_pr__nfet_01v8 W=12.5 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=1.8125 as=3.625 pd=0.58 ps=1.16
XM6E VC VA VD VSS sky130_fd_pr__nfet_01v8 W=12.5 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=1.8125 as=3.625 pd=0.58 ps=1.16
XM6F VC VA VD VSS sky130_fd_pr__nfet_01v8 W=12.5 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=1.8125 as=3.625 pd=0.58 ps=1.16
XM6G VC VA VD VSS sky130_fd_pr__nfet_01v8 W=12.5 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=1.8125 as=3.625 pd=0.58 ps=1.16
XM6H VC VA VD VSS sky130_fd_pr__nfet_01v8 W=12.5 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=1.8125 as=3.625 pd=0.58 ps=1.16
XM6I VC VA VD VSS sky130_fd_pr__nfet_01v8 W=12.5 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=1.8125 as=3.625 pd=0.58 ps=1.16
XM6J VC VA VD VSS sky130_fd_pr__nfet_01v8 W=12.5 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=1.8125 as=3.625 pd=0.58 ps=1.16
XM6K VC VA VD VSS sky130_fd_pr__nfet_01v8 W=12.5 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=1.8125 as=3.625 pd=0.58 ps=1.16
XM6L VC VA VD VSS sky130_fd_pr__nfet_01v8 W=12.5 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=1.8125 as=3.625 pd=0.58 ps=1.16

* tsel inverter and source-side switch of m5b to m5d: ohms against a
* stack of 0.7 V, so K is not disturbed
XMIP TSELB TSEL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 sa=0.29 sb=0.29 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN TSELB TSEL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 sa=0.29 sb=0.29 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5 V5 TSELB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 sa=0.29 sb=0.29 ad=2.32 as=2.32 pd=16.58 ps=16.58

* linear m7 in place of the resistor, two 10 um segments in series; with
* tsel low ms7 shorts m7b. With tsel high the doubled length halves the
* fold current that K = 12 would otherwise double, and sets that trip
XM7A VD VG V7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 sa=3 sb=13.69 ad=0.145 as=0.0725 pd=0.58 ps=0.29
XM7B V7 VG VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10.4 nf=1 sa=13.29 sb=3 ad=0.0725 as=0.145 pd=0.29 ps=0.58
XMS7 V7 TSELB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 sa=0.29 sb=0.29 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset pull-up: three long limiters in series; the reset cycle draws
* 0.78 uA at tt against 1.34 uA with one, and vb still rises over its
* on-state at ss_cold and 1.62 V. Then two stacked long switches, whose off
* current feeds vb and must stay well under the fold current at 125 C
XMR1A NR1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 sa=0.29 sb=0.29 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1B NR2 VSS NR1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 sa=0.29 sb=0.29 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1C NR VSS NR2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 sa=0.29 sb=0.29 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 NS RESETB NR VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 sa=0.29 sb=0.29 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 VB RESETB NS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 sa=0.29 sb=0.29 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* compensation on the gate of m7, kept small: c_vb sets the slow collapse
* near the fold, and the gates already give ~0.2 pF
XCC VG VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5

.ends ctscore
