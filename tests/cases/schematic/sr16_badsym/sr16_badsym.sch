v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -170 420 -140 {lab=HI}
N 340 -140 420 -140 {lab=HI}
N 420 -140 500 -140 {lab=HI}
N 340 -140 340 -60 {lab=HI}
N 340 -60 380 -60 {lab=HI}
N 420 -110 420 -90 {lab=LO}
N 320 -110 420 -110 {lab=LO}
N 420 -110 500 -110 {lab=LO}
N 320 -200 320 -110 {lab=LO}
N 320 -200 380 -200 {lab=LO}
N 420 -260 420 -230 {lab=VPWR}
N 420 -260 500 -260 {lab=VPWR}
N 420 -200 460 -200 {lab=VPB}
N 420 -60 460 -60 {lab=VNB}
N 420 -30 420 0 {lab=VGND}
N 420 0 500 0 {lab=VGND}
C {devices/iopin.sym} 500 0 0 0 {name=p1 lab=VGND}
C {devices/iopin.sym} 460 -60 0 0 {name=p2 lab=VNB}
C {devices/iopin.sym} 460 -200 0 0 {name=p3 lab=VPB}
C {devices/iopin.sym} 500 -260 0 0 {name=p4 lab=VPWR}
C {devices/opin.sym} 500 -140 0 0 {name=p5 lab=HI}
C {devices/opin.sym} 500 -110 0 0 {name=p6 lab=LO}
C {sky130_fd_pr/nfet_01v8_nosuch.sym} 400 -60 0 0 {name=MN
W=0.65
L=0.15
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
W=1
L=0.15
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
