v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 -70 -20 -50 {}
L 4 20 -70 20 -50 {}
L 4 -20 50 -20 70 {}
L 4 20 50 20 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=B dir=in}
B 5 -22.5 67.5 -17.5 72.5 {name=VGND dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=VNB dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=VPB dir=inout}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VPWR dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=COUT dir=out}
B 5 77.5 17.5 82.5 22.5 {name=SUM dir=out}
T {A} -55 -26 0 0 0.2 0.2 {}
T {B} -55 14 0 0 0.2 0.2 {}
T {COUT} 55 -26 0 1 0.2 0.2 {}
T {SUM} 55 14 0 1 0.2 0.2 {}
T {VPWR} -20 -46 0 0 0.15 0.15 {hcenter=true}
T {VPB} 20 -46 0 0 0.15 0.15 {hcenter=true}
T {VGND} -20 36 0 0 0.15 0.15 {hcenter=true}
T {VNB} 20 36 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 -8 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -65 0 0 0.2 0.2 {}
