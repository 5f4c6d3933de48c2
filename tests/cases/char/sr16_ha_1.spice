* sr16_ha_1 test cell on level-1 devices, with the ports of the drawn cell
.subckt sr16_ha_1 A B VGND VNB VPB VPWR COUT SUM
* an = !A, bn = !B
mp1 an A VPWR VPB pch w=1u l=0.15u
mn1 an A VGND VNB nch w=0.5u l=0.15u
mp2 bn B VPWR VPB pch w=1u l=0.15u
mn2 bn B VGND VNB nch w=0.5u l=0.15u
* COUT = !(!(A & B))
mp3 g A VPWR VPB pch w=1u l=0.15u
mp4 g B VPWR VPB pch w=1u l=0.15u
mn3 g A n1 VNB nch w=1u l=0.15u
mn4 n1 B VGND VNB nch w=1u l=0.15u
mp5 COUT g VPWR VPB pch w=2u l=0.15u
mn5 COUT g VGND VNB nch w=1u l=0.15u
* SUM = !xn, with xn = A where B is high and !A where B is low
mn6 xn B A VNB nch w=1u l=0.15u
mp6 xn bn A VPB pch w=2u l=0.15u
mn7 xn bn an VNB nch w=1u l=0.15u
mp7 xn B an VPB pch w=2u l=0.15u
mp8 SUM xn VPWR VPB pch w=2u l=0.15u
mn8 SUM xn VGND VNB nch w=1u l=0.15u
.ends sr16_ha_1
