* two fingers as drawn, a switch on its own island, a capacitor
.subckt pair D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=12.5 L=1 nf=2 sa=3 sb=3 sd=0.29 ad=1.8 as=3.6 pd=0.58 ps=1.16
XM2 D G S B sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
+ sa=0.29 SB=0.29 ad=1.16 as=1.16
XM3 S G B B sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16
XC1 D B sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends pair
