.subckt schmitt VDD VSS VIN VOUT
* input in weak inversion at the threshold; L=1 keeps the long-channel vth
XMN1 X VIN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sinks the load at ~0.36 V, 87 C
* second input, switched in while X is low: lowers the falling threshold
XMN2 H VIN VSS VSS sky130_fd_pr__nfet_01v8 W=7.5 L=1 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ width ratio 1.75, ~30 mV
XMN3 X XB H VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, drop negligible
* load: long pmos stack, gates at vss, ~70 nA
XMP1 S1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 of 8 in series, L=160 total
XMP2 S2 VSS S1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
XMP3 S3 VSS S2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
XMP4 S4 VSS S3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
XMP5 S5 VSS S4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
XMP6 S6 VSS S5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
XMP7 S7 VSS S6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
XMP8 X VSS S7 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
* long inverter: its crowbar at the fold stays in the tens of nA
XMP9 XB X VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, starved
XMN9 XB X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, starved
* output inverter, full-swing input
XMP10 VOUT XB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, low leakage
XMN10 VOUT XB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, low leakage
.ends schmitt
