.subckt sh VDD VSS VIN SAMPLE SAMPLEB CLEAR CLEARB VH
* minimum switch: least channel charge (pedestal ~-15 mV) and leakage
XMN VIN SAMPLE VH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pmos: cancels part of the nmos gate feedthrough, passes vin above ~0.5 V.
* vh-side diffusion drawn 1.5x: its junction leakage balances the two nmos
* junctions on vh at 125 C
XMP VIN SAMPLEB VH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1827 pd=1.42 ps=1.72
* clear to vss in cycles 1 to 6, so that the next sample starts from the same
* charge whatever the last decision. Its far side goes to vdd while holding,
* so the gate sits below both terminals; at 125 C it still adds 1 to 2 mV of
* droop near the threshold before the load
XMC VH CLEAR CLEARB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ~11 fF mim: the comparator gate adds 16-30 fF, ~27 fF in all at the low level
XCH VH VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
.ends sh
