* Test case: the first drawing of sr16_and2_1 cut off after its fourth device
.subckt sr16_and2_1 A B VGND VNB VPB VPWR X
X0 bn A gdi VNB sky130_fd_pr__nfet_01v8 ad=0.477 pd=4.13 as=0.252 ps=2.08 w=1.8 l=0.16
X1 gdi A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0896 pd=0.92 as=0.1696 ps=1.81 w=0.64 l=0.18
X2 bn B VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.18
X3 X gdi VGND VNB sky130_fd_pr__nfet_01v8 ad=0.252 pd=2.08 as=0.477 ps=4.13 w=1.8 l=0.16
