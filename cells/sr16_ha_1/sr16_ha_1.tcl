# sr16_ha_1 layout

sr16::begin sr16_ha_1 12 {A B VGND VNB VPB VPWR COUT SUM}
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

# transmission gate nfets, 0.64/0.16: B, A, xn, an, bn
sr16::rect ndiff 3.16 0.36 4.33 1.00
sr16::rect ndiffc 3.20 0.44 3.37 0.92
sr16::rect ndiffc 3.66 0.44 3.83 0.92
sr16::rect ndiffc 4.12 0.44 4.29 0.92

# an inverter nfet, 0.42/0.15
sr16::rect ndiff 4.60 0.36 5.31 0.78
sr16::rect ndiffc 4.64 0.44 4.81 0.70
sr16::rect ndiffc 5.10 0.44 5.27 0.70

# carry pfets. The input inverter's pfet (0.64) sits low in the well under the B gate;
# the restoring pfet (B) and the GDI pfet (A), 0.64 each, share gc below the VPWR rail.
sr16::rect pdiff 0.205 2.68 0.915 3.32
sr16::rect pdiffc 0.245 2.76 0.415 3.24
sr16::rect pdiffc 0.705 2.76 0.875 3.24
sr16::rect pdiff 0.205 4.56 1.375 5.20
sr16::rect pdiffc 0.245 4.64 0.415 5.12
sr16::rect pdiffc 0.705 4.64 0.875 5.10
sr16::rect pdiffc 1.165 4.64 1.335 5.12

# output pfets, 1.0/0.18, sharing VPWR
sr16::rect pdiff 1.705 4.20 2.875 5.20
sr16::rect pdiffc 1.745 4.28 1.915 5.10
sr16::rect pdiffc 2.205 4.28 2.375 5.12
sr16::rect pdiffc 2.665 4.28 2.835 5.10

# transmission gate pfets, 0.64/0.18, low in the well: bn, A, xn, an, B
sr16::rect pdiff 3.16 2.68 4.33 3.32
sr16::rect pdiffc 3.20 2.76 3.37 3.24
sr16::rect pdiffc 3.66 2.76 3.83 3.24
sr16::rect pdiffc 4.12 2.76 4.29 3.24

# an inverter pfet, 0.42/0.18
sr16::rect pdiff 4.60 2.68 5.31 3.10
sr16::rect pdiffc 4.64 2.76 4.81 3.02
sr16::rect pdiffc 5.10 2.76 5.27 3.02

# B gate through all three of its devices, contacted to the left between the wells
sr16::rect poly 0.48 0.23 0.64 2.50
sr16::rect poly 0.47 2.50 0.65 5.33
sr16::rect poly 0.195 1.77 0.64 2.10
sr16::rect polycont 0.245 1.85 0.415 2.02

# A gate, stepped right around the inverter's pfet and contacted between the wells
sr16::rect poly 0.94 0.23 1.10 2.60
sr16::rect poly 0.94 1.97 1.285 2.30
sr16::rect poly 0.94 2.30 1.17 2.60
sr16::rect poly 0.99 2.44 1.17 3.54
sr16::rect poly 0.93 3.40 1.17 3.54
sr16::rect poly 0.93 3.40 1.11 5.33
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

# transmission gate A gate, contacted above its pfet
sr16::rect poly 3.435 0.23 3.595 2.50
sr16::rect poly 3.425 2.50 3.605 4.35
sr16::rect poly 3.38 4.02 3.65 4.35
sr16::rect polycont 3.43 4.10 3.60 4.27

# transmission gate an gate, contacted above its pfet below the A contact
sr16::rect poly 3.895 0.23 4.055 2.50
sr16::rect poly 3.885 2.50 4.065 3.81
sr16::rect poly 3.84 3.48 4.11 3.81
sr16::rect polycont 3.89 3.56 4.06 3.73

# an inverter gate, contacted to the right between the wells
sr16::rect poly 4.88 0.23 5.03 2.50
sr16::rect poly 4.865 2.50 5.045 3.23
sr16::rect poly 4.88 1.12 5.32 1.45
sr16::rect polycont 5.10 1.20 5.27 1.37

# carry and output sources to the rails
sr16::rect locali 0.245 0 0.415 1.20
sr16::rect locali 2.205 0 2.375 1.20
sr16::rect locali 0.245 2.68 0.415 5.44
sr16::rect locali 1.165 4.56 1.335 5.44
sr16::rect locali 2.205 4.20 2.375 5.44

# an inverter sources to the rails
sr16::rect locali 5.10 0 5.27 0.78
sr16::rect locali 5.10 2.68 5.27 5.44

# bn: inverter and pass nfet to the inverter's pfet
sr16::rect locali 0.705 0.36 0.875 3.32

# gc: pass drain up the gap between the nfets, over the COUT gate contact, then left
# above the inverter's pfet to the shared drain of the two pfets
sr16::rect locali 1.165 0.36 1.335 1.46
sr16::rect locali 1.165 1.29 1.575 1.46
sr16::rect locali 1.405 1.29 1.575 3.66
sr16::rect locali 0.705 3.49 1.575 3.66
sr16::rect locali 0.705 3.49 0.875 5.18

# COUT: inverter drains, with the output pad between the wells
sr16::rect locali 1.745 0.36 1.915 5.18
sr16::rect locali 1.745 1.60 2.155 2.64

# SUM: inverter drains, with the output pad between the wells
sr16::rect locali 2.665 0.36 2.835 5.18
sr16::rect locali 2.445 1.60 2.835 2.64

# xn: both transmission gate drains, then left to the SUM gate contact
sr16::rect locali 3.66 0.36 3.83 3.32
sr16::rect locali 3.005 1.44 3.83 1.61
sr16::rect locali 3.005 1.36 3.175 1.69

# transmission gate ends. B and bn swap sides between the nfet and the pfet, so the
# met1 jumpers below join them.
sr16::rect locali 3.20 0.36 3.37 1.00
sr16::rect locali 4.12 0.36 4.29 1.00
sr16::rect locali 3.20 2.68 3.37 3.32
sr16::rect locali 4.12 2.68 4.29 3.32

# A landing above the transmission gate
sr16::rect locali 3.43 4.02 3.60 4.62

# an: inverter drains, then left above the transmission gate to its an contact
sr16::rect locali 4.64 0.36 4.81 3.73
sr16::rect locali 3.81 3.56 4.81 3.73

# A landing of the an inverter
sr16::rect locali 5.10 1.12 5.27 2.45

# carry input pads
sr16::rect locali 0.145 1.44 0.415 2.40
sr16::rect locali 1.065 1.63 1.235 3.00

# B jumper: down from its pad, along the nfets to the transmission gate's nfet end, then
# up to its pfet end beyond the bn jumper
sr16::rect viali 0.22 1.44 0.39 1.61
sr16::rect metal1 0.19 0.41 0.42 1.67
sr16::rect metal1 0.19 0.41 4.72 0.64
sr16::rect viali 3.20 0.44 3.37 0.61
sr16::rect metal1 4.49 0.41 4.72 3.15
sr16::rect metal1 4.06 2.92 4.72 3.15
sr16::rect viali 4.12 2.95 4.29 3.12

# bn jumper: from the carry to the transmission gate's nfet end, and up to its pfet end
sr16::rect viali 0.705 0.81 0.875 0.98
sr16::rect metal1 0.645 0.78 4.35 1.01
sr16::rect viali 4.12 0.81 4.29 0.98
sr16::rect metal1 3.17 0.78 3.40 3.18
sr16::rect viali 3.20 2.95 3.37 3.12

# A jumper: up from its pad and over the pfets to both A landings
sr16::rect viali 1.065 2.75 1.235 2.92
sr16::rect metal1 1.005 2.72 1.295 2.95
sr16::rect metal1 1.08 2.72 1.22 4.65
sr16::rect metal1 1.08 4.42 5.30 4.65
sr16::rect viali 3.43 4.45 3.60 4.62
sr16::rect metal1 5.07 2.14 5.30 4.65
sr16::rect viali 5.10 2.20 5.27 2.37

sr16::supply_ports
sr16::pin A locali 1.065 1.63 1.235 3.00 signal input
sr16::pin B locali 0.145 1.44 0.415 2.40 signal input
sr16::pin COUT locali 1.745 1.60 2.155 2.64 signal output
sr16::pin SUM locali 2.445 1.60 2.835 2.64 signal output
