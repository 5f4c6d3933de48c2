* Inverter whose nfet has no drain area
.subckt sr16_inv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.5 ps=4.4 w=2 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 pd=3.2 as=0.26 ps=3 w=1.3 l=0.15
.ends sr16_inv_2
