.subckt schmitt VDD VSS VIN VOUT
* input narrow, near moderate inversion at the threshold: the threshold sits
* ~0.1 V under the core's on-state vb at the fold and follows the narrow m7's vth
XMN1 sense VIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second input, switched in while sense is low: lowers the falling threshold
XMN2 extra VIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2/3 of mn1's w/l: hysteresis ~25 mV
XMN3 sense decide extra VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, negligible drop
* load: eight long pmos in series, gates at vss, ~65 nA and nearly flat in temperature
XMP1 load1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=156 in all; 20 um is the longest model
XMP2 load2 VSS load1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
XMP3 load3 VSS load2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
XMP4 load4 VSS load3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
XMP5 load5 VSS load4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
XMP6 load6 VSS load5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
XMP7 load7 VSS load6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
XMP8 sense VSS load7 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
* starved inverter: the long pmos pair caps the crowbar while sense crosses mid-rail
XMQ1 starve sense VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ crowbar ~30 nA
XMQ2 decide sense starve VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second of the pair
XMN4 decide sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak; L=20 fails the ss operating point
* output inverter, full-swing input
XMP9 VOUT decide VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, low leakage
XMN9 VOUT decide VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, low leakage
.ends schmitt
