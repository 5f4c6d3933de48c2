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
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=VGND dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=VPWR dir=inout}
T {VPWR} 0 -46 0 0 0.15 0.15 {hcenter=true}
T {VGND} 0 36 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 -8 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -65 0 0 0.2 0.2 {}
