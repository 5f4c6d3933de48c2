* sr16_hiweak_1 with HI at 99.1% of VPWR, just inside the 1% settle band
.subckt sr16_hiweak_1 VGND VNB VPB VPWR HI
r1 VPWR HI 0.9k
r2 HI VGND 99.1k
.ends sr16_hiweak_1
