.subckt sh VDD VSS VIN SAMPLE SAMPLEB VH
* switch nmos: narrow, long enough to keep subthreshold leakage at 125 C in the pA
XMN VIN SAMPLE VH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pmos: cancels nmos gate feedthrough; conducts only above ~0.5 V
XMP VIN SAMPLEB VH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold cap ~22 fF: below C_VB/50 for C_VB >= 1.1 pF
XCH VH VSS sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2
.ends sh
