v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -170 420 -130 {lab=Y}
N 420 -130 420 -90 {lab=Y}
N 420 -130 500 -130 {lab=Y}
N 340 -200 380 -200 {lab=A}
N 340 -200 340 -130 {lab=A}
N 340 -130 340 -60 {lab=A}
N 340 -60 380 -60 {lab=A}
N 280 -130 340 -130 {lab=A}
N 420 -260 420 -230 {lab=VPWR}
N 420 -260 500 -260 {lab=VPWR}
N 420 -200 460 -200 {lab=VPB}
N 420 -60 460 -60 {lab=VNB}
N 420 -30 420 0 {lab=VGND}
N 420 0 500 0 {lab=VGND}
C {devices/ipin.sym} 280 -130 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 500 0 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 460 -60 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} 460 -200 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} 500 -260 0 0 {name=p5 lab=VPWR}
C {devices/opin.sym} 500 -130 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=MN
W=1.45
L=0.16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP
W=2.52
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
