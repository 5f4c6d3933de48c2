# sr16_tap_1 layout

sr16::begin sr16_tap_1 1 {VGND VPWR}
sr16::pwell
sr16::tap_bands

# p-tap to VGND
sr16::rect psubdiff 0.145 [lindex $sr16::tap_ptap 0] 0.315 [lindex $sr16::tap_ptap 1]
sr16::rect psubdiffcont 0.145 0.44 0.315 0.65
sr16::rect locali 0.145 0 0.315 0.73

# n-tap to VPWR
sr16::rect nsubdiff 0.145 [lindex $sr16::tap_ntap 0] 0.315 [lindex $sr16::tap_ntap 1]
sr16::rect nsubdiffcont 0.145 4.79 0.315 5.00
sr16::rect locali 0.145 4.71 0.315 5.44

sr16::supply_ports
