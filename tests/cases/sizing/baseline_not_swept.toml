# Length study settings for the reader tests

[inverter]
cell = "sr16_inv_2"
# The first drawing of sr16_inv_2, whose rise and fall delays each length's widths restore
baseline_pfet = [2.0, 0.15]
baseline_nfet = [1.3, 0.15]
pfet_lengths = [0.15, 0.17, 0.18, 0.20]
nfet_lengths = [0.16, 0.17]
# Widest single device that the 3-site cell can hold: the pdiff between 0.18 um inside the
# nwell edge (2.50 um) and 0.13 um of gate end cap below the poly spacing to the next row's
# mirrored poly, and the ndiff below the input contact
pfet_width_max = 2.52
nfet_width_max = 1.80
# Input slew (ns) and load (pF) whose nearest table point the figures are taken at
point = [0.05, 0.013]
reference_lib = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
reference_cell = "sky130_fd_sc_hd__inv_2"

[devices]
# Widths the library draws, from keepers up to the widest logic device, with the model bin
# edges (0.55 and 1.0 um) on both sides
pfet_widths = [0.42, 0.5, 0.55, 0.64, 0.84, 0.99, 1.0, 1.26, 1.68, 2.0, 2.52]
nfet_widths = [0.42, 0.5, 0.55, 0.65, 0.84, 0.99, 1.0, 1.3, 1.5, 1.8]
lengths = [0.15, 0.16, 0.17, 0.18, 0.20]
processes = ["tt", "ss", "ff", "sf", "fs"]
temps = [-40, 25, 100]
vdd = 1.8
