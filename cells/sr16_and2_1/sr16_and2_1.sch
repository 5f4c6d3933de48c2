v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -230 220 -160 {lab=bn}
N 220 -160 220 -90 {lab=bn}
N 220 -160 300 -160 {lab=bn}
N 300 -160 360 -160 {lab=bn}
N 360 -160 360 0 {lab=bn}
N 360 0 500 0 {lab=bn}
N 160 -260 180 -260 {lab=B}
N 160 -260 160 -160 {lab=B}
N 160 -160 160 -60 {lab=B}
N 160 -60 180 -60 {lab=B}
N 80 -160 160 -160 {lab=B}
N 440 -260 460 -260 {lab=A}
N 440 -260 440 -160 {lab=A}
N 440 -160 440 -60 {lab=A}
N 440 -60 460 -60 {lab=A}
N 420 -160 440 -160 {lab=A}
N 500 -230 500 -160 {lab=gdi}
N 500 -160 500 -90 {lab=gdi}
N 500 -160 720 -160 {lab=gdi}
N 720 -160 800 -160 {lab=gdi}
N 800 -160 860 -160 {lab=gdi}
N 500 -30 500 0 {lab=bn}
N 860 -260 880 -260 {lab=gdi}
N 860 -260 860 -160 {lab=gdi}
N 860 -160 860 -60 {lab=gdi}
N 860 -60 880 -60 {lab=gdi}
N 920 -230 920 -160 {lab=X}
N 920 -160 920 -90 {lab=X}
N 920 -160 1140 -160 {lab=X}
N 1140 -160 1300 -160 {lab=X}
N 1300 -160 1500 -160 {lab=X}
N 1380 -230 1380 -200 {lab=gdi}
N 1380 -200 1420 -200 {lab=gdi}
N 220 -340 220 -290 {lab=VPWR}
N 500 -340 500 -290 {lab=VPWR}
N 920 -340 920 -290 {lab=VPWR}
N 1380 -340 1380 -290 {lab=VPWR}
N 220 -340 500 -340 {lab=VPWR}
N 500 -340 920 -340 {lab=VPWR}
N 920 -340 1380 -340 {lab=VPWR}
N 1380 -340 1500 -340 {lab=VPWR}
N 220 -30 220 60 {lab=VGND}
N 920 -30 920 60 {lab=VGND}
N 220 60 920 60 {lab=VGND}
N 920 60 1140 60 {lab=VGND}
N 1140 60 1500 60 {lab=VGND}
N 220 -260 260 -260 {lab=VPB}
N 500 -260 540 -260 {lab=VPB}
N 920 -260 960 -260 {lab=VPB}
N 1380 -260 1420 -260 {lab=VPB}
N 220 -60 260 -60 {lab=VNB}
N 500 -60 540 -60 {lab=VNB}
N 920 -60 960 -60 {lab=VNB}
C {devices/ipin.sym} 420 -160 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 80 -160 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 1500 60 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} 1500 20 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 1500 -300 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 1500 -340 0 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 1500 -160 0 0 {name=p7 lab=X}
C {devices/lab_wire.sym} 300 -160 0 0 {name=l1 lab=bn}
C {devices/lab_wire.sym} 800 -160 0 0 {name=l2 lab=gdi}
C {devices/lab_pin.sym} 1420 -200 2 0 {name=l5 lab=gdi}
C {devices/lab_pin.sym} 1340 -260 0 0 {name=l15 lab=B}
C {devices/lab_pin.sym} 260 -260 2 0 {name=l6 lab=VPB}
C {devices/lab_pin.sym} 540 -260 2 0 {name=l7 lab=VPB}
C {devices/lab_pin.sym} 960 -260 2 0 {name=l8 lab=VPB}
C {devices/lab_pin.sym} 1420 -260 2 0 {name=l9 lab=VPB}
C {devices/lab_pin.sym} 260 -60 2 0 {name=l10 lab=VNB}
C {devices/lab_pin.sym} 540 -60 2 0 {name=l11 lab=VNB}
C {devices/lab_pin.sym} 960 -60 2 0 {name=l13 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=MPB
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=MNB
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 480 -260 0 0 {name=MPG
W=0.64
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
C {sky130_fd_pr/nfet_01v8.sym} 480 -60 0 0 {name=MNG
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 900 -260 0 0 {name=MPR
W=1.0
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
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=MNR
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 1360 -260 0 0 {name=MPK
W=0.64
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
