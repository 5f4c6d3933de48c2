# sr16_fill_2 layout

sr16::begin sr16_fill_2 2 {VGND VNB VPB VPWR}
sr16::pwell
sr16::implants
sr16::supply_ports
