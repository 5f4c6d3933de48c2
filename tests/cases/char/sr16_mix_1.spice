* sr16_mix_1 test cell on level-1 devices
.subckt sr16_mix_1 A B C VGND VNB VPB VPWR X Y
* Y = !(A & (B | C))
mp1 Y A VPWR VPB pch w=1u l=0.15u
mp2 Y B p1 VPB pch w=2u l=0.15u
mp3 p1 C VPWR VPB pch w=2u l=0.15u
mn1 Y A n1 VNB nch w=1u l=0.15u
mn2 n1 B VGND VNB nch w=1u l=0.15u
mn3 n1 C VGND VNB nch w=1u l=0.15u
* X = A ^ B through transmission gates steered by B
mp4 an A VPWR VPB pch w=1u l=0.15u
mn4 an A VGND VNB nch w=0.5u l=0.15u
mp5 bn B VPWR VPB pch w=1u l=0.15u
mn5 bn B VGND VNB nch w=0.5u l=0.15u
mn6 X bn A VNB nch w=1u l=0.15u
mp6 X B A VPB pch w=2u l=0.15u
mn7 X B an VNB nch w=1u l=0.15u
mp7 X bn an VPB pch w=2u l=0.15u
.ends sr16_mix_1
