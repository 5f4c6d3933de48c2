# sr16 circuits

The sr16 logic cells are static CMOS gates, and the arithmetic cells to come add GDI and pass-transistor networks with restoring inverters. Every device is a sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8 with its body on its rail (VNB on VGND, VPB on VPWR). This page gives the rules that each cell's devices follow and the reason for each.

## Device lengths

Draw every logic device at the length in this table. A logic device is one in a CMOS gate or in a restoring inverter, which is off in some input state. The pass devices and keepers of the GDI and pass-transistor networks have their own sizing study.

| device | width | length |
|---|---|---|
| pfet_01v8 | every width | 0.18 um |
| nfet_01v8 | 0.84 um and wider | 0.16 um |
| nfet_01v8 | below 0.84 um | 0.15 um |

