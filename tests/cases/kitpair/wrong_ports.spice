* Test case: sr16_and2_1 with its output named Y instead of X
.subckt sr16_and2_1 A B VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ends
