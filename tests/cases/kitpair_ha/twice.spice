* Test case: sr16_ha_1 defined twice in one netlist
.subckt sr16_ha_1 A B VGND VNB VPB VPWR COUT SUM
XMPS SUM A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XMNS SUM A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMPC COUT B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XMNC COUT B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ends sr16_ha_1
.subckt sr16_ha_1 A B VGND VNB VPB VPWR COUT SUM
XMPS SUM B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XMNS SUM B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMPC COUT A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XMNC COUT A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ends sr16_ha_1
