[inverter
cell = "sr16_inv_2"
