* sr16_ha_1 as xschem netlists its schematic
.subckt sr16_ha_1 A B VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B COUT:O SUM:O
XMPA an A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 m=1
XMNA an A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPB bn B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 m=1
XMNB bn B VGND VNB sky130_fd_pr__nfet_01v8 L=0.16 W=0.84 nf=1 m=1
XMPG gc A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.18 W=0.64 nf=1 m=1
XMNG gc A bn VNB sky130_fd_pr__nfet_01v8 L=0.16 W=0.84 nf=1 m=1
XMPK gc B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.18 W=0.64 nf=1 m=1
XMPC COUT gc VPWR VPB sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 m=1
XMNC COUT gc VGND VNB sky130_fd_pr__nfet_01v8 L=0.16 W=0.84 nf=1 m=1
XMP1 xn an bb VPB sky130_fd_pr__pfet_01v8 L=0.18 W=0.64 nf=1 m=1
XMN1 xn A bb VNB sky130_fd_pr__nfet_01v8 L=0.16 W=0.64 nf=1 m=1
XMP2 xn A bn VPB sky130_fd_pr__pfet_01v8 L=0.18 W=0.64 nf=1 m=1
XMN2 xn an bn VNB sky130_fd_pr__nfet_01v8 L=0.16 W=0.64 nf=1 m=1
XMPS SUM xn VPWR VPB sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 m=1
XMNS SUM xn VGND VNB sky130_fd_pr__nfet_01v8 L=0.16 W=0.84 nf=1 m=1
XMPD bb bn VPWR VPB sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 m=1
XMND bb bn VGND VNB sky130_fd_pr__nfet_01v8 L=0.16 W=0.84 nf=1 m=1
.ends
