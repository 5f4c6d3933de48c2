# sr16_unlabelled: port A is in the list but never labelled

sr16::begin sr16_unlabelled 2 {A VGND VNB VPB VPWR}
sr16::pwell
sr16::implants
sr16::rect locali 0.145 2.04 0.55 2.72
sr16::supply_ports
