* sr16_and2_1 as designed (schematic-level netlist for development; the drawn cell's extracted netlist replaces it)
.subckt sr16_and2_1 A B VGND VNB VPB VPWR X
* input inverter, bn = !B
XMPB bn B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XMNB bn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* GDI cell: G = A, P = VPWR, N = bn; gdi = !(A & B), degraded only when high through the nfet
XMPG gdi A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XMNG0 gdi A bn VNB sky130_fd_pr__nfet_01v8 w=1.8 l=0.16
XMNG1 gdi A bn VNB sky130_fd_pr__nfet_01v8 w=1.8 l=0.16
* restorer, switching point skewed low, X = A & B
XMPR X gdi VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.18
XMNR0 X gdi VGND VNB sky130_fd_pr__nfet_01v8 w=1.8 l=0.16
XMNR1 X gdi VGND VNB sky130_fd_pr__nfet_01v8 w=1.8 l=0.16
* keeper, pulls gdi to VPWR once X is low
XMPK gdi X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
.ends
