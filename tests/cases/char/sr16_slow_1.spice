* sr16_slow_1 test cell: an ideal buffer, 100 kohm and 10 fF
.subckt sr16_slow_1 A VGND VNB VPB VPWR Y
e1 n1 VGND A VGND 1
r1 n1 Y 100k
c1 Y VGND 10f
.ends sr16_slow_1
