# Sizing studies

The device sizes of the sr16 cells are chosen by simulation. Each study runs ngspice with the kit's continuous models on the cell's extracted netlist, or on copies of it with the devices resized, and writes its section below with the command and commit that made it. The studies are run by `make studies`, outside `make test`, so CI does not rerun them. The rules that follow from them are stated in [circuits.md](circuits.md).

The device-length study resizes sr16_inv_2 to every pair of its swept pfet and nfet lengths, gives each pair the widths that restore the first drawing's rise and fall delays, and sets the result beside sky130_fd_sc_hd__inv_2. It also sweeps single devices over the widths that the library draws, at the kit's five process corners and at -40, 25 and 100 C, because the models are binned by size and a ratio found at one width does not hold at another. Its settings are in `benches/length_study.toml`, and every figure of its last run is kept in `build/sizing/length.json`.

The pass-device study of the GDI cells, which sweeps their W and L against the level budget and the mismatch yield at ss 100 C and ss -40 C, is not built yet.

