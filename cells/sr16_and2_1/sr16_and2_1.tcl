# sr16_and2_1 layout

sr16::begin sr16_and2_1 8 {A B VGND VNB VPB VPWR X}
sr16::pwell
sr16::implants

# nfets, 1.8/0.16 on the VGND rail: input inverter (B), two pass fingers (A) and two
# restorer fingers (gdi)
sr16::rect ndiff 0.18 0.36 1.83 2.16
sr16::rect ndiff 2.10 0.36 3.23 2.16
sr16::rect ndiffc 0.22 0.44 0.39 2.00
sr16::rect ndiffc 0.66 0.44 0.83 2.08
sr16::rect ndiffc 1.18 0.69 1.35 2.08
sr16::rect ndiffc 1.62 0.44 1.79 2.08
sr16::rect ndiffc 2.14 0.44 2.31 2.08
sr16::rect ndiffc 2.58 0.44 2.75 2.08
sr16::rect ndiffc 3.02 0.44 3.19 2.08

# pfets. The input inverter's pfet (0.84) sits low in the well. The GDI pfet (0.64),
# keeper (0.64) and restorer pfet (1.26) hang from the VPWR rail, so that the middle of
# the well is free for the gate contacts and the internal wiring.
sr16::rect pdiff 0.18 2.76 0.89 3.60
sr16::rect pdiff 0.70 4.56 1.68 5.20
sr16::rect pdiff 1.68 3.94 2.81 5.20
sr16::rect pdiffc 0.22 2.84 0.39 3.52
sr16::rect pdiffc 0.68 2.84 0.85 3.52
sr16::rect pdiffc 0.74 4.64 0.91 5.10
sr16::rect pdiffc 1.20 4.64 1.37 5.10
sr16::rect pdiffc 1.66 4.64 1.83 5.10
sr16::rect pdiffc 2.14 4.10 2.31 5.10
sr16::rect pdiffc 2.60 4.02 2.77 5.10

# B gate, contacted to the left between the wells
sr16::rect poly 0.445 0.23 0.605 2.27
sr16::rect poly 0.445 2.27 0.625 3.73
sr16::rect poly 0.20 2.27 0.445 2.60
sr16::rect polycont 0.25 2.35 0.42 2.52

# A gates: both pass fingers joined above the nfets, contacted left of the GDI pfet
sr16::rect poly 0.965 0.23 1.125 2.29
sr16::rect poly 1.405 0.23 1.565 2.29
sr16::rect poly 0.965 2.29 1.565 2.44
sr16::rect poly 0.965 2.44 1.145 5.33
sr16::rect poly 0.62 3.94 0.965 4.21
sr16::rect polycont 0.70 3.99 0.87 4.16

# keeper gate (X), contacted below the keeper
sr16::rect poly 1.425 3.42 1.605 5.33
sr16::rect poly 1.605 3.42 1.94 3.75
sr16::rect polycont 1.72 3.50 1.89 3.67

# restorer gates (gdi): both nfet fingers joined above the nfets, contacted to the left
sr16::rect poly 2.365 0.23 2.525 2.29
sr16::rect poly 2.805 0.23 2.965 2.29
sr16::rect poly 2.365 2.29 2.965 2.44
sr16::rect poly 2.365 2.44 2.545 5.33
sr16::rect poly 1.82 2.87 2.365 3.20
sr16::rect polycont 1.87 2.95 2.04 3.12

# sources to the rails
sr16::rect locali 0.22 0 0.39 2.08
sr16::rect locali 2.14 0 2.31 2.16
sr16::rect locali 3.02 0 3.19 2.16
sr16::rect locali 0.14 2.84 0.47 3.60
sr16::rect locali 0.22 3.60 0.39 5.44
sr16::rect locali 0.74 4.56 0.91 5.44
sr16::rect locali 1.66 4.56 1.83 5.44
sr16::rect locali 2.14 4.02 2.31 5.44

# bn: inverter drains to both pass sources, the second one along the bottom
sr16::rect locali 0.66 0.255 0.85 3.60
sr16::rect locali 0.66 0.255 1.79 0.425
sr16::rect locali 1.62 0.255 1.79 2.16

# gdi: pass drains, GDI pfet and keeper drains, and the restorer gate
sr16::rect locali 1.18 0.61 1.37 5.18
sr16::rect locali 1.18 2.87 2.08 3.20

# X: restorer drains and the keeper gate
sr16::rect locali 2.58 0.36 2.77 5.18
sr16::rect locali 1.64 3.42 2.77 3.75

# input pads
sr16::rect locali 0.145 2.25 0.47 2.66
sr16::rect locali 0.56 3.78 0.95 4.39

sr16::supply_ports
sr16::pin A locali 0.56 3.78 0.95 4.39 signal input
sr16::pin B locali 0.145 2.25 0.47 2.66 signal input
sr16::pin X locali 1.64 3.42 2.77 3.75 signal output

