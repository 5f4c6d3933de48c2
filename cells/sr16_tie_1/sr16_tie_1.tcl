# sr16_tie_1 layout

sr16::begin sr16_tie_1 3 {VGND VNB VPB VPWR HI LO}
sr16::pwell
sr16::implants

# pull-down to LO, gated by HI
sr16::rect ndiff 0.25 0.36 0.93 1.01
sr16::rect ndiffc 0.29 0.44 0.46 0.93
sr16::rect ndiffc 0.72 0.44 0.89 0.93
sr16::rect poly 0.515 0.23 0.665 2.15
sr16::rect poly 0.515 1.82 0.94 2.15
sr16::rect polycont 0.72 1.90 0.89 2.07

# pull-up to HI, gated by LO
sr16::rect pdiff 0.25 4.10 0.93 5.10
sr16::rect pdiffc 0.29 4.18 0.46 5.02
sr16::rect pdiffc 0.72 4.18 0.89 5.02
sr16::rect poly 0.515 2.92 0.665 5.23
sr16::rect poly 0.24 2.92 0.665 3.25
sr16::rect polycont 0.29 3.00 0.46 3.17

# sources to the rails
sr16::rect locali 0.72 0 0.89 1.01
sr16::rect locali 0.29 4.10 0.46 5.44

# LO up the left side to the pull-up gate, HI down the right side to the pull-down gate
sr16::rect locali 0.145 0.36 0.46 3.25
sr16::rect locali 0.72 1.82 1.235 5.10

sr16::supply_ports
sr16::pin HI locali 0.72 1.82 1.235 5.10 signal output
sr16::pin LO locali 0.145 0.36 0.46 3.25 signal output
