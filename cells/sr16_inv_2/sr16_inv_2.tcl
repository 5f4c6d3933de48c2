# sr16_inv_2 layout

sr16::begin sr16_inv_2 3 {A VGND VNB VPB VPWR Y}
sr16::pwell
sr16::implants

# nfet, W 1.45 L 0.16
sr16::rect ndiff 0.25 0.36 0.96 1.81
sr16::rect ndiffc 0.29 0.44 0.46 1.73
sr16::rect ndiffc 0.73 0.44 0.90 1.73

# pfet, W 2.52 L 0.18. The diffusion fills the well from its lower edge to the
# gate end cap below the next row's mirrored poly.
sr16::rect pdiff 0.25 2.68 0.96 5.20
sr16::rect pdiffc 0.29 2.97 0.46 5.12
sr16::rect pdiffc 0.75 2.76 0.92 5.10

# gate, wider over the pfet, and input contact
sr16::rect poly 0.515 0.23 0.675 2.525
sr16::rect poly 0.515 2.525 0.695 5.33
sr16::rect poly 0.33 2.195 0.675 2.525
sr16::rect polycont 0.38 2.275 0.55 2.445
sr16::rect locali 0.145 2.04 0.55 2.72

# sources to the rails, the pfet's kept clear of the input pad
sr16::rect locali 0.29 0 0.46 1.81
sr16::rect locali 0.29 2.89 0.46 5.44

# output column across both drains
sr16::rect locali 0.73 0.36 1.235 5.18

sr16::supply_ports
sr16::pin A locali 0.145 2.04 0.55 2.72 signal input
sr16::pin Y locali 0.73 0.36 1.235 5.18 signal output
