* Test case: sr16_ha_1 whose .ends comes only after a second subcircuit begins
.subckt sr16_ha_1 A B VGND VNB VPB VPWR COUT SUM
XMPS SUM A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XMNS SUM A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.subckt other A Y
XMN Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ends
