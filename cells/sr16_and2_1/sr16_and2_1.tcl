# sr16_and2_1 layout

sr16::begin sr16_and2_1 6 {A B VGND VNB VPB VPWR X}
sr16::pwell
sr16::implants

# nfets, 0.84/0.16 on the VGND rail: input inverter (B) and pass nfet (A) sharing bn,
# then the restorer (gdi) on a diffusion of its own
sr16::rect ndiff 0.205 0.36 1.375 1.20
sr16::rect ndiff 1.705 0.36 2.415 1.20
sr16::rect ndiffc 0.245 0.44 0.415 1.12
sr16::rect ndiffc 0.705 0.44 0.875 1.12
sr16::rect ndiffc 1.165 0.44 1.335 1.12
sr16::rect ndiffc 1.745 0.44 1.915 1.12
sr16::rect ndiffc 2.205 0.44 2.375 1.12

# pfets. The input inverter's pfet (0.42) sits low in the well under the B gate. The
# restoring pfet (B) and the GDI pfet (A), 0.64 each, share gdi below the VPWR rail, and
# the restorer pfet (1.0) has a diffusion of its own.
sr16::rect pdiff 0.205 2.68 0.915 3.10
sr16::rect pdiffc 0.245 2.76 0.415 3.02
sr16::rect pdiffc 0.705 2.76 0.875 3.02
sr16::rect pdiff 0.205 4.56 1.375 5.20
sr16::rect pdiffc 0.245 4.64 0.415 5.12
sr16::rect pdiffc 0.705 4.64 0.875 5.10
sr16::rect pdiffc 1.165 4.64 1.335 5.12
sr16::rect pdiff 1.705 4.20 2.415 5.20
sr16::rect pdiffc 1.745 4.28 1.915 5.10
sr16::rect pdiffc 2.205 4.28 2.375 5.12

# B gate through all three of its devices, contacted to the left between the wells
sr16::rect poly 0.48 0.23 0.64 2.50
sr16::rect poly 0.47 2.50 0.65 5.33
sr16::rect poly 0.195 1.77 0.64 2.10
sr16::rect polycont 0.245 1.85 0.415 2.02

# A gate, stepped right around the inverter's pfet and contacted between the wells
sr16::rect poly 0.94 0.23 1.10 2.60
sr16::rect poly 0.94 1.97 1.285 2.30
sr16::rect poly 0.94 2.30 1.17 2.60
sr16::rect poly 0.99 2.44 1.17 3.34
sr16::rect poly 0.93 3.20 1.17 3.34
sr16::rect poly 0.93 3.20 1.11 5.33
sr16::rect polycont 1.065 2.05 1.235 2.22

# restorer gate (gdi), contacted to the left between the two nfet diffusions
sr16::rect poly 1.98 0.23 2.14 2.50
sr16::rect poly 1.97 2.50 2.15 5.33
sr16::rect poly 1.355 1.37 2.14 1.70
sr16::rect polycont 1.405 1.45 1.575 1.62

# sources to the rails
sr16::rect locali 0.245 0 0.415 1.20
sr16::rect locali 2.205 0 2.375 1.20
sr16::rect locali 0.245 2.68 0.415 5.44
sr16::rect locali 1.165 4.56 1.335 5.44
sr16::rect locali 2.205 4.20 2.375 5.44

# bn: inverter and pass nfet to the inverter's pfet
sr16::rect locali 0.705 0.36 0.875 3.10

# gdi: pass drain up the gap between the nfets, over the restorer gate contact, then left
# above the inverter's pfet to the shared drain of the two pfets
sr16::rect locali 1.165 0.36 1.335 1.46
sr16::rect locali 1.165 1.29 1.575 1.46
sr16::rect locali 1.405 1.29 1.575 3.45
sr16::rect locali 0.705 3.28 1.575 3.45
sr16::rect locali 0.705 3.28 0.875 5.18

# X: restorer drains, with the output pad between the wells
sr16::rect locali 1.745 0.36 1.915 5.18
sr16::rect locali 1.745 1.60 2.155 2.64

# input pads
sr16::rect locali 0.145 1.44 0.415 2.40
sr16::rect locali 1.065 1.63 1.235 2.40

sr16::supply_ports
sr16::pin A locali 1.065 1.63 1.235 2.40 signal input
sr16::pin B locali 0.145 1.44 0.415 2.40 signal input
sr16::pin X locali 1.745 1.60 2.155 2.64 signal output
