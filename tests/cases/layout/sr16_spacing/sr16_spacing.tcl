# sr16_spacing: two li1 shapes 0.10 apart, under the 0.17 li1 spacing

sr16::begin sr16_spacing 3 {A Y VGND VNB VPB VPWR}
sr16::pwell
sr16::implants
sr16::rect locali 0.145 2.04 0.55 2.72
sr16::rect locali 0.65 2.04 1.235 2.72
sr16::supply_ports
sr16::pin A locali 0.145 2.04 0.55 2.72 signal input
sr16::pin Y locali 0.65 2.04 1.235 2.72 signal output
