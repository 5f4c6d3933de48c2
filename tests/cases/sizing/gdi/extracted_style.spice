* sr16_and2_1 in the form that Magic extracts, with parasitics and a continuation line
.subckt sr16_and2_1 A B VGND VNB VPB VPWR X
X0 bn A gdi VNB sky130_fd_pr__nfet_01v8 ad=0.477 pd=4.13 as=0.252 ps=2.08 w=1.8 l=0.16
X1 gdi A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0896 pd=0.92 as=0.1696 ps=1.81 w=0.64 l=0.18
X2 bn B VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.18
X3 X gdi VGND VNB sky130_fd_pr__nfet_01v8 ad=0.252 pd=2.08 as=0.477 ps=4.13 w=1.8 l=0.16
X4 X gdi VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3339 pd=3.05 as=0.45555 ps=2.02 w=1.26 l=0.18
X5 gdi A bn VNB sky130_fd_pr__nfet_01v8 ad=0.252 pd=2.08 as=0.324 ps=2.16 w=1.8 l=0.16
X6 VPWR X gdi VPB sky130_fd_pr__pfet_01v8 ad=0.45555 pd=2.02 as=0.0896 ps=0.92
+ w=0.42 l=0.18
X7 bn B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.324 pd=2.16 as=0.477 ps=4.13 w=0.55 l=0.15
X8 VGND gdi X VNB sky130_fd_pr__nfet_01v8 ad=0.477 pd=4.13 as=0.252 ps=2.08 w=1.8 l=0.16
Cw0 A gdi 1.6151e-16
Cw1 VGND gdi 7.889e-17
.ends sr16_and2_1
