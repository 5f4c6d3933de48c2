* model load probe: one nfet on the kit's combined models at ss
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice ss

V1 gate 0 1.6
R1 drain gate 10k
XM1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

.tran 10p 1n

.control
set num_threads=1
run
quit
.endc
.end
