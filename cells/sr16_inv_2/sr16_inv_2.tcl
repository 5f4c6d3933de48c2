# sr16_inv_2 layout

sr16::begin sr16_inv_2 3 {A VGND VNB VPB VPWR Y}
sr16::pwell
sr16::implants

# nfet, W 1.3
sr16::rect ndiff 0.25 0.36 0.93 1.66
sr16::rect ndiffc 0.29 0.44 0.46 1.58
sr16::rect ndiffc 0.72 0.44 0.89 1.58

# pfet, W 2.0
sr16::rect pdiff 0.25 3.10 0.93 5.10
sr16::rect pdiffc 0.29 3.18 0.46 5.02
sr16::rect pdiffc 0.72 3.18 0.89 5.02

# gate and input contact
sr16::rect poly 0.515 0.23 0.665 5.23
sr16::rect poly 0.33 2.21 0.665 2.54
sr16::rect polycont 0.38 2.29 0.55 2.46
sr16::rect locali 0.145 2.04 0.55 2.72

# sources to the rails
sr16::rect locali 0.29 0 0.46 1.66
sr16::rect locali 0.29 3.10 0.46 5.44

# output column across both drains
sr16::rect locali 0.72 0.36 1.235 5.10

sr16::supply_ports
sr16::pin A locali 0.145 2.04 0.55 2.72 signal input
sr16::pin Y locali 0.72 0.36 1.235 5.10 signal output

