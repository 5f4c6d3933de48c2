# sr16_ha_1 layout

sr16::begin sr16_ha_1 13 {A B VGND VNB VPB VPWR COUT SUM}
sr16::pwell
sr16::implants

# carry nfets, 0.84/0.16: input inverter (B) and pass nfet (A) sharing bn
sr16::rect ndiff 0.205 0.36 1.375 1.20
sr16::rect ndiffc 0.245 0.44 0.415 1.12
sr16::rect ndiffc 0.705 0.44 0.875 1.12
sr16::rect ndiffc 1.165 0.44 1.335 1.12

# output nfets, 0.84/0.16: COUT and SUM inverters sharing VGND
sr16::rect ndiff 1.705 0.36 2.875 1.20
sr16::rect ndiffc 1.745 0.44 1.915 1.12
sr16::rect ndiffc 2.205 0.44 2.375 1.12
sr16::rect ndiffc 2.665 0.44 2.835 1.12

# bb inverter nfet (0.84/0.16) and transmission gate nfets (0.64/0.16): VGND, bn, bb,
# A, xn, an, bn. The gate nfets' contacts sit at a 0.44 pitch so that the A gate clears
# the inverter's wider drain by 0.075.
sr16::rect ndiff 3.165 0.36 3.85 1.20
sr16::rect ndiff 3.165 0.36 4.79 1.00
sr16::rect ndiffc 3.205 0.44 3.375 1.04
sr16::rect ndiffc 3.665 0.44 3.835 0.92
sr16::rect ndiffc 4.14 0.44 4.31 0.92
sr16::rect ndiffc 4.58 0.44 4.75 0.92

# an inverter nfet, 0.42/0.15
sr16::rect ndiff 5.065 0.36 5.82 0.78
sr16::rect ndiffc 5.105 0.44 5.275 0.70
sr16::rect ndiffc 5.61 0.44 5.78 0.70

# carry pfets. The input inverter's pfet (1.0) sits low in the well under the B gate,
# and the restoring pfet (B) and the GDI pfet (A), 0.64 each, share gc below the rail.
sr16::rect pdiff 0.205 2.68 0.915 3.68
sr16::rect pdiffc 0.245 2.76 0.415 3.60
sr16::rect pdiffc 0.705 2.76 0.875 3.60
sr16::rect pdiff 0.205 4.56 1.375 5.20
sr16::rect pdiffc 0.245 4.64 0.415 5.12
sr16::rect pdiffc 0.705 4.64 0.875 5.10
sr16::rect pdiffc 1.165 4.64 1.335 5.12

# output pfets, 1.0/0.18, sharing VPWR
sr16::rect pdiff 1.705 4.20 2.875 5.20
sr16::rect pdiffc 1.745 4.28 1.915 5.10
sr16::rect pdiffc 2.205 4.28 2.375 5.12
sr16::rect pdiffc 2.665 4.28 2.835 5.10

# transmission gate pfets, 0.64/0.18, low in the well: bn, A, xn, an, bb
sr16::rect pdiff 3.625 2.68 4.795 3.32
sr16::rect pdiffc 3.665 2.76 3.835 3.24
sr16::rect pdiffc 4.125 2.76 4.295 3.24
sr16::rect pdiffc 4.585 2.76 4.755 3.24

# bb and an inverter pfets, 1.0/0.18 and 0.42/0.18, sharing VPWR
sr16::rect pdiff 4.605 4.20 5.315 5.20
sr16::rect pdiff 4.605 4.78 5.835 5.20
sr16::rect pdiffc 4.645 4.28 4.815 5.10
sr16::rect pdiffc 5.105 4.28 5.275 5.12
sr16::rect pdiffc 5.625 4.86 5.795 5.10

# B gate through all three of its devices, contacted to the left between the wells
sr16::rect poly 0.48 0.23 0.64 2.50
sr16::rect poly 0.47 2.50 0.65 5.33
sr16::rect poly 0.195 1.77 0.64 2.10
sr16::rect polycont 0.245 1.85 0.415 2.02

# A gate, stepped right around the inverter's pfet and contacted between the wells
sr16::rect poly 0.94 0.23 1.10 2.60
sr16::rect poly 0.94 1.97 1.285 2.30
sr16::rect poly 0.94 2.30 1.17 2.60
sr16::rect poly 0.99 2.44 1.17 3.90
sr16::rect poly 0.93 3.76 1.17 3.90
sr16::rect poly 0.93 3.76 1.11 5.33
sr16::rect polycont 1.065 2.05 1.235 2.22

# COUT inverter gate (gc), contacted to the left between the two nfet diffusions
sr16::rect poly 1.98 0.23 2.14 2.50
sr16::rect poly 1.97 2.50 2.15 5.33
sr16::rect poly 1.355 1.37 2.14 1.70
sr16::rect polycont 1.405 1.45 1.575 1.62

# SUM inverter gate (xn), run right under the SUM column to its contact
sr16::rect poly 2.44 0.23 2.60 2.50
sr16::rect poly 2.43 2.50 2.61 5.33
sr16::rect poly 2.44 1.36 3.225 1.69
sr16::rect polycont 3.005 1.44 3.175 1.61

# bb inverter nfet gate (bn), contacted below the transmission gate's bn end
sr16::rect poly 3.44 0.23 3.60 2.33
sr16::rect poly 3.39 2.00 3.66 2.33
sr16::rect polycont 3.44 2.08 3.61 2.25

# transmission gate A gate, stepped at the well edge and contacted above its pfet
sr16::rect poly 3.925 0.23 4.085 2.50
sr16::rect poly 3.89 2.20 4.085 2.60
sr16::rect poly 3.89 2.50 4.07 4.35
sr16::rect poly 3.845 4.02 4.27 4.35
sr16::rect polycont 4.05 4.10 4.22 4.27

# transmission gate an gate, contacted above its pfet below the A contact
sr16::rect poly 4.365 0.23 4.525 2.50
sr16::rect poly 4.35 2.50 4.53 3.81
sr16::rect poly 4.305 3.48 4.575 3.81
sr16::rect polycont 4.355 3.56 4.525 3.73

# bb inverter pfet gate (bn), a column of its own because the transmission gate's pfet
# lies over the nfet's gate. It runs down past that pfet to a contact beside the gate's
# nfet bn end.
sr16::rect poly 4.87 1.10 5.05 5.33
sr16::rect poly 4.82 1.10 5.09 1.43
sr16::rect polycont 4.87 1.18 5.04 1.35

# an inverter gate, contacted to the right between the wells
sr16::rect poly 5.405 0.23 5.555 2.50
sr16::rect poly 5.39 2.50 5.57 5.33
sr16::rect poly 5.395 2.32 5.665 2.65
sr16::rect polycont 5.445 2.40 5.615 2.57

# carry and output sources
sr16::rect locali 0.245 0 0.415 1.20
sr16::rect locali 2.205 0 2.375 1.20
sr16::rect locali 0.245 2.68 0.415 5.44
sr16::rect locali 1.165 4.56 1.335 5.44
sr16::rect locali 2.205 4.20 2.375 5.44

# bb and an inverter sources
sr16::rect locali 3.205 0 3.375 1.12
sr16::rect locali 5.105 0 5.275 0.78
sr16::rect locali 5.105 4.20 5.275 5.44

# bn: inverter and pass nfet to the inverter's pfet
sr16::rect locali 0.705 0.36 0.875 3.68

# gc: pass drain up the gap between the nfets, over the COUT gate contact, then left
# above the inverter's pfet to the shared drain of the two pfets
sr16::rect locali 1.165 0.36 1.335 1.46
sr16::rect locali 1.165 1.29 1.575 1.46
sr16::rect locali 1.405 1.29 1.575 4.02
sr16::rect locali 0.705 3.85 1.575 4.02
sr16::rect locali 0.705 3.85 0.875 5.18

# COUT: inverter drains, with the output pad between the wells
sr16::rect locali 1.745 0.36 1.915 5.18
sr16::rect locali 1.745 1.60 2.155 2.64

# SUM: inverter drains, with the output pad between the wells
sr16::rect locali 2.665 0.36 2.835 5.18
sr16::rect locali 2.445 1.60 2.835 2.64

# xn: both transmission gate drains, then left to the SUM gate contact
sr16::rect locali 4.125 0.36 4.31 3.32
sr16::rect locali 3.005 1.44 4.31 1.61
sr16::rect locali 3.005 1.36 3.175 1.69

# bn at the transmission gate, to both bb inverter gates
sr16::rect locali 3.665 2.00 3.835 3.32
sr16::rect locali 3.44 2.00 3.835 2.33
sr16::rect locali 4.58 0.36 4.75 1.43
sr16::rect locali 4.58 1.10 5.04 1.43

# bb ends for the jumper
sr16::rect locali 3.665 0.36 3.835 1.00
sr16::rect locali 4.585 2.68 4.755 3.32
sr16::rect locali 4.645 4.20 4.815 5.18

# A landing above the transmission gate. It is part of pin A, so it lies between the via
# footprints of the li1 tracks at x = 3.91 and 4.37: a router via on a track beside it
# would meet its contact off centre.
sr16::rect locali 4.05 4.02 4.22 4.92

# an: nfet drain round the A contact to the pfet drain and the transmission gate
sr16::rect locali 5.61 0.36 5.78 1.77
sr16::rect locali 5.105 1.60 5.78 1.77
sr16::rect locali 5.105 1.60 5.275 3.73
sr16::rect locali 4.275 3.56 5.795 3.73
sr16::rect locali 5.625 3.56 5.795 5.18

# A landing of the an inverter
sr16::rect locali 5.445 2.32 5.615 2.80

# carry input pads
sr16::rect locali 0.145 1.44 0.415 2.40
sr16::rect locali 1.065 1.63 1.235 3.00

# bn jumper: carry to both transmission gate ends
sr16::rect viali 0.705 0.81 0.875 0.98
sr16::rect metal1 0.645 0.78 4.815 1.01
sr16::rect viali 4.58 0.81 4.75 0.98
sr16::rect metal1 3.635 0.78 3.865 3.18
sr16::rect viali 3.665 2.95 3.835 3.12

# bb jumper: nfet drain under the bn jumper, then up past the gate to both pfet drains
sr16::rect viali 3.665 0.44 3.835 0.61
sr16::rect metal1 3.605 0.41 5.185 0.64
sr16::rect metal1 4.955 0.41 5.185 4.50
sr16::rect metal1 4.525 2.92 5.185 3.15
sr16::rect viali 4.585 2.95 4.755 3.12
sr16::rect metal1 4.585 4.27 5.185 4.50
sr16::rect viali 4.645 4.30 4.815 4.47

# A jumper: pad to both A landings over the pfets
sr16::rect viali 1.065 2.75 1.235 2.92
sr16::rect metal1 1.005 2.72 1.295 2.95
sr16::rect metal1 1.08 2.72 1.22 4.87
sr16::rect metal1 1.08 4.64 5.645 4.87
sr16::rect viali 4.05 4.67 4.22 4.84
sr16::rect metal1 5.415 2.34 5.645 4.87
sr16::rect viali 5.445 2.40 5.615 2.57

sr16::supply_ports
sr16::pin A locali 1.065 1.63 1.235 3.00 signal input
sr16::pin B locali 0.145 1.44 0.415 2.40 signal input
sr16::pin COUT locali 1.745 1.60 2.155 2.64 signal output
sr16::pin SUM locali 2.445 1.60 2.835 2.64 signal output
