* sr16_ha_1 in the style of an extracted netlist: devices renumbered, drain and source either
* way, the SUM restorer pfet in two fingers, wiring capacitance between nets
.subckt sr16_ha_1 A B VGND VNB VPB VPWR COUT SUM
X0 VPWR A an VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.18
X1 VGND A an VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X2 bn B VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.18
X3 VGND B bn VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.14 as=0.231 ps=2.23 w=0.84 l=0.16
X4 VPWR A gc VPB sky130_fd_pr__pfet_01v8 ad=0.1696 pd=1.81 as=0.0896 ps=0.92 w=0.64 l=0.18
X5 bn A gc VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.14 as=0.231 ps=2.23 w=0.84 l=0.16
X6 gc B VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0896 pd=0.92 as=0.1696 ps=1.81 w=0.64 l=0.18
X7 COUT gc VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.18
X8 VGND gc COUT VNB sky130_fd_pr__nfet_01v8 ad=0.231 pd=2.23 as=0.231 ps=2.23 w=0.84 l=0.16
X9 bb an xn VPB sky130_fd_pr__pfet_01v8 ad=0.1696 pd=1.81 as=0.1696 ps=1.81 w=0.64 l=0.18
X10 xn A bb VNB sky130_fd_pr__nfet_01v8 ad=0.1696 pd=1.81 as=0.1696 ps=1.81 w=0.64 l=0.16
X11 bn A xn VPB sky130_fd_pr__pfet_01v8 ad=0.1696 pd=1.81 as=0.1696 ps=1.81 w=0.64 l=0.18
X12 xn an bn VNB sky130_fd_pr__nfet_01v8 ad=0.1696 pd=1.81 as=0.1696 ps=1.81 w=0.64 l=0.16
X13 VPWR xn SUM VPB sky130_fd_pr__pfet_01v8 ad=0.1325 pd=1.53 as=0.1325 ps=1.53 w=0.5 l=0.18
X14 SUM xn VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1325 pd=1.53 as=0.1325 ps=1.53 w=0.5 l=0.18
X15 SUM xn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.231 pd=2.23 as=0.231 ps=2.23 w=0.84 l=0.16
X16 VPWR bn bb VPB sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.18
X17 bb bn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.231 pd=2.23 as=0.126 ps=1.14 w=0.84 l=0.16
Cw0 A B 1.754e-16
Cw1 gc xn 2.3e-17
Cw2 VNB VPB 1.17938e-15
Cw3 bb xn 1.9e-17
.ends sr16_ha_1
