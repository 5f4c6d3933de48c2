* Test case: sr16_ha_1 with COUT left out of its ports
.subckt sr16_ha_1 A B VGND VNB VPB VPWR SUM
XMP SUM A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XMN SUM A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ends sr16_ha_1
