* sr16_and2_1 with a device that fits no role
.subckt sr16_and2_1 A B VGND VNB VPB VPWR X
* input inverter, bn = !B
XMPB bn B VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.18
XMNB bn B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.14575 pd=1.63 as=0.14575 ps=1.63 w=0.55 l=0.15
* GDI cell, gdi = !(A & B), degraded high through the pass nfet
XMPG gdi A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.18
XMNG0 gdi A bn VNB sky130_fd_pr__nfet_01v8 ad=0.477 pd=4.13 as=0.477 ps=4.13 w=1.8 l=0.16
XMNG1 bn A gdi VNB sky130_fd_pr__nfet_01v8 ad=0.477 pd=4.13 as=0.477 ps=4.13 w=1.8 l=0.16
* restorer, switching point skewed low
XMPR X gdi VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3339 pd=3.05 as=0.3339 ps=3.05 w=1.26 l=0.18
XMNR0 X gdi VGND VNB sky130_fd_pr__nfet_01v8 ad=0.477 pd=4.13 as=0.477 ps=4.13 w=1.8 l=0.16
XMNR1 VGND gdi X VNB sky130_fd_pr__nfet_01v8 ad=0.477 pd=4.13 as=0.477 ps=4.13 w=1.8 l=0.16
* keeper, pulls gdi to VPWR once X is low
XMPK gdi X VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.18
XMNX gdi X VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
.ends sr16_and2_1
