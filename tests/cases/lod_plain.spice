* no diffusion lengths stated
.subckt pair D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=12.5 L=1 nf=2 ad=1.8 as=3.6 pd=0.58 ps=1.16
* a comment that names sa=3 sb=3 sky130_fd_pr__nfet_01v8
.ends pair
