# sr16_fill_4 layout

sr16::begin sr16_fill_4 4 {VGND VNB VPB VPWR}
sr16::pwell
sr16::implants
sr16::supply_ports
