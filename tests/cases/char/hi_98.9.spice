* sr16_hiweak_1 with HI at 98.9% of VPWR, just outside the 1% settle band
.subckt sr16_hiweak_1 VGND VNB VPB VPWR HI
r1 VPWR HI 1.1k
r2 HI VGND 98.9k
.ends sr16_hiweak_1
