v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 300 0 0 0 {name=p1 lab=VGND}
C {devices/iopin.sym} 300 -40 0 0 {name=p2 lab=VNB}
C {devices/iopin.sym} 300 -80 0 0 {name=p3 lab=VPB}
C {devices/iopin.sym} 300 -120 0 0 {name=p4 lab=VPWR}
