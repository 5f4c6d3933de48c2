* Test case: sr16_and2_1 defined twice in one netlist
.subckt sr16_and2_1 A B VGND VNB VPB VPWR X
XMP X A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XMN X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ends sr16_and2_1
.subckt sr16_and2_1 A B VGND VNB VPB VPWR X
XMP X B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XMN X B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ends sr16_and2_1
