.subckt sh VDD VSS VIN SAMPLE SAMPLEB VH
* minimum switch: least channel charge (pedestal ~-15 mV) and leakage
* vh-side diffusion drawn 1.75x: its junction leakage balances the pmos junction at 125 C
XMN VIN SAMPLE VH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.2132 pd=1.42 ps=1.855
* minimum pmos: cancels part of the nmos gate feedthrough, passes vin above ~0.5 V
XMP VIN SAMPLEB VH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ~11 fF mim: the comparator gate adds 16-30 fF, ~27 fF in all at the low level
XCH VH VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
.ends sh
