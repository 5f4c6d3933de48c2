v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -270 120 -250 {lab=an}
C {devices/lab_pin.sym} 120 -250 2 0 {name=l1 lab=an}
N 120 -330 120 -350 {lab=VPWR}
C {devices/lab_pin.sym} 120 -350 2 0 {name=l2 lab=VPWR}
N 80 -300 60 -300 {lab=A}
C {devices/lab_pin.sym} 60 -300 0 0 {name=l3 lab=A}
N 120 -300 140 -300 {lab=VPB}
C {devices/lab_pin.sym} 140 -300 2 0 {name=l4 lab=VPB}
N 120 -90 120 -110 {lab=an}
C {devices/lab_pin.sym} 120 -110 2 0 {name=l5 lab=an}
N 120 -30 120 -10 {lab=VGND}
C {devices/lab_pin.sym} 120 -10 2 0 {name=l6 lab=VGND}
N 80 -60 60 -60 {lab=A}
C {devices/lab_pin.sym} 60 -60 0 0 {name=l7 lab=A}
N 120 -60 140 -60 {lab=VNB}
C {devices/lab_pin.sym} 140 -60 2 0 {name=l8 lab=VNB}
N 320 -270 320 -250 {lab=bn}
C {devices/lab_pin.sym} 320 -250 2 0 {name=l9 lab=bn}
N 320 -330 320 -350 {lab=VPWR}
C {devices/lab_pin.sym} 320 -350 2 0 {name=l10 lab=VPWR}
N 280 -300 260 -300 {lab=B}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l11 lab=B}
N 320 -300 340 -300 {lab=VPB}
C {devices/lab_pin.sym} 340 -300 2 0 {name=l12 lab=VPB}
N 320 -90 320 -110 {lab=bn}
C {devices/lab_pin.sym} 320 -110 2 0 {name=l13 lab=bn}
N 320 -30 320 -10 {lab=VGND}
C {devices/lab_pin.sym} 320 -10 2 0 {name=l14 lab=VGND}
N 280 -60 260 -60 {lab=B}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l15 lab=B}
N 320 -60 340 -60 {lab=VNB}
C {devices/lab_pin.sym} 340 -60 2 0 {name=l16 lab=VNB}
N 520 -270 520 -250 {lab=gc}
C {devices/lab_pin.sym} 520 -250 2 0 {name=l17 lab=gc}
N 520 -330 520 -350 {lab=VPWR}
C {devices/lab_pin.sym} 520 -350 2 0 {name=l18 lab=VPWR}
N 480 -300 460 -300 {lab=A}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l19 lab=A}
N 520 -300 540 -300 {lab=VPB}
C {devices/lab_pin.sym} 540 -300 2 0 {name=l20 lab=VPB}
N 520 -90 520 -110 {lab=gc}
C {devices/lab_pin.sym} 520 -110 2 0 {name=l21 lab=gc}
N 520 -30 520 -10 {lab=bn}
C {devices/lab_pin.sym} 520 -10 2 0 {name=l22 lab=bn}
N 480 -60 460 -60 {lab=A}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l23 lab=A}
N 520 -60 540 -60 {lab=VNB}
C {devices/lab_pin.sym} 540 -60 2 0 {name=l24 lab=VNB}
N 720 -270 720 -250 {lab=gc}
C {devices/lab_pin.sym} 720 -250 2 0 {name=l25 lab=gc}
N 720 -330 720 -350 {lab=VPWR}
C {devices/lab_pin.sym} 720 -350 2 0 {name=l26 lab=VPWR}
N 680 -300 660 -300 {lab=B}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l27 lab=B}
N 720 -300 740 -300 {lab=VPB}
C {devices/lab_pin.sym} 740 -300 2 0 {name=l28 lab=VPB}
N 920 -270 920 -250 {lab=COUT}
C {devices/lab_pin.sym} 920 -250 2 0 {name=l29 lab=COUT}
N 920 -330 920 -350 {lab=VPWR}
C {devices/lab_pin.sym} 920 -350 2 0 {name=l30 lab=VPWR}
N 880 -300 860 -300 {lab=gc}
C {devices/lab_pin.sym} 860 -300 0 0 {name=l31 lab=gc}
N 920 -300 940 -300 {lab=VPB}
C {devices/lab_pin.sym} 940 -300 2 0 {name=l32 lab=VPB}
N 920 -90 920 -110 {lab=COUT}
C {devices/lab_pin.sym} 920 -110 2 0 {name=l33 lab=COUT}
N 920 -30 920 -10 {lab=VGND}
C {devices/lab_pin.sym} 920 -10 2 0 {name=l34 lab=VGND}
N 880 -60 860 -60 {lab=gc}
C {devices/lab_pin.sym} 860 -60 0 0 {name=l35 lab=gc}
N 920 -60 940 -60 {lab=VNB}
C {devices/lab_pin.sym} 940 -60 2 0 {name=l36 lab=VNB}
N 1120 -270 1120 -250 {lab=xn}
C {devices/lab_pin.sym} 1120 -250 2 0 {name=l37 lab=xn}
N 1120 -330 1120 -350 {lab=bb}
C {devices/lab_pin.sym} 1120 -350 2 0 {name=l38 lab=bb}
N 1080 -300 1060 -300 {lab=an}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l39 lab=an}
N 1120 -300 1140 -300 {lab=VPB}
C {devices/lab_pin.sym} 1140 -300 2 0 {name=l40 lab=VPB}
N 1120 -90 1120 -110 {lab=xn}
C {devices/lab_pin.sym} 1120 -110 2 0 {name=l41 lab=xn}
N 1120 -30 1120 -10 {lab=bb}
C {devices/lab_pin.sym} 1120 -10 2 0 {name=l42 lab=bb}
N 1080 -60 1060 -60 {lab=A}
C {devices/lab_pin.sym} 1060 -60 0 0 {name=l43 lab=A}
N 1120 -60 1140 -60 {lab=VNB}
C {devices/lab_pin.sym} 1140 -60 2 0 {name=l44 lab=VNB}
N 1320 -270 1320 -250 {lab=xn}
C {devices/lab_pin.sym} 1320 -250 2 0 {name=l45 lab=xn}
N 1320 -330 1320 -350 {lab=bn}
C {devices/lab_pin.sym} 1320 -350 2 0 {name=l46 lab=bn}
N 1280 -300 1260 -300 {lab=A}
C {devices/lab_pin.sym} 1260 -300 0 0 {name=l47 lab=A}
N 1320 -300 1340 -300 {lab=VPB}
C {devices/lab_pin.sym} 1340 -300 2 0 {name=l48 lab=VPB}
N 1320 -90 1320 -110 {lab=xn}
C {devices/lab_pin.sym} 1320 -110 2 0 {name=l49 lab=xn}
N 1320 -30 1320 -10 {lab=bn}
C {devices/lab_pin.sym} 1320 -10 2 0 {name=l50 lab=bn}
N 1280 -60 1260 -60 {lab=an}
C {devices/lab_pin.sym} 1260 -60 0 0 {name=l51 lab=an}
N 1320 -60 1340 -60 {lab=VNB}
C {devices/lab_pin.sym} 1340 -60 2 0 {name=l52 lab=VNB}
N 1520 -270 1520 -250 {lab=SUM}
C {devices/lab_pin.sym} 1520 -250 2 0 {name=l53 lab=SUM}
N 1520 -330 1520 -350 {lab=VPWR}
C {devices/lab_pin.sym} 1520 -350 2 0 {name=l54 lab=VPWR}
N 1480 -300 1460 -300 {lab=xn}
C {devices/lab_pin.sym} 1460 -300 0 0 {name=l55 lab=xn}
N 1520 -300 1540 -300 {lab=VPB}
C {devices/lab_pin.sym} 1540 -300 2 0 {name=l56 lab=VPB}
N 1520 -90 1520 -110 {lab=SUM}
C {devices/lab_pin.sym} 1520 -110 2 0 {name=l57 lab=SUM}
N 1520 -30 1520 -10 {lab=VGND}
C {devices/lab_pin.sym} 1520 -10 2 0 {name=l58 lab=VGND}
N 1480 -60 1460 -60 {lab=xn}
C {devices/lab_pin.sym} 1460 -60 0 0 {name=l59 lab=xn}
N 1520 -60 1540 -60 {lab=VNB}
C {devices/lab_pin.sym} 1540 -60 2 0 {name=l60 lab=VNB}
N 1720 -270 1720 -250 {lab=bb}
C {devices/lab_pin.sym} 1720 -250 2 0 {name=l61 lab=bb}
N 1720 -330 1720 -350 {lab=VPWR}
C {devices/lab_pin.sym} 1720 -350 2 0 {name=l62 lab=VPWR}
N 1680 -300 1660 -300 {lab=bn}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l63 lab=bn}
N 1720 -300 1740 -300 {lab=VPB}
C {devices/lab_pin.sym} 1740 -300 2 0 {name=l64 lab=VPB}
N 1720 -90 1720 -110 {lab=bb}
C {devices/lab_pin.sym} 1720 -110 2 0 {name=l65 lab=bb}
N 1720 -30 1720 -10 {lab=VGND}
C {devices/lab_pin.sym} 1720 -10 2 0 {name=l66 lab=VGND}
N 1680 -60 1660 -60 {lab=bn}
C {devices/lab_pin.sym} 1660 -60 0 0 {name=l67 lab=bn}
N 1720 -60 1740 -60 {lab=VNB}
C {devices/lab_pin.sym} 1740 -60 2 0 {name=l68 lab=VNB}
C {devices/ipin.sym} -100 -200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -100 -160 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -100 100 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} -100 140 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} -100 -420 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} -100 -460 0 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 1700 -200 0 0 {name=p7 lab=COUT}
C {devices/opin.sym} 1700 -160 0 0 {name=p8 lab=SUM}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MPA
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=MNA
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPB
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MNB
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MPG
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MNG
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MPK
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
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MPC
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=MNC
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=MN1
W=0.64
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=MN2
W=0.64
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MPS
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 -60 0 0 {name=MNS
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
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MPD
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 -60 0 0 {name=MND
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
