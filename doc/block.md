# The routed test block

sr16 cells are placed and routed with OpenROAD-flow-scripts (ORFS) through the project's own platform, `flow/platforms/sr16`. Until the multiplier exists, the block `flow/designs/rowtest` shows that every row cell as now drawn can be placed in flipped rows with shared rails, tapped, powered, routed and timed, and signoff's `routed` check judges its GDS with DRC and LVS.

You run it with `make block`, after `make` has built the views and the Liberty files. It removes `build/flow`, runs the ORFS flow to `finish` on as many cores as `nproc` reports, and then times the routed block at the three Liberty corners with OpenSTA. The flow's own log is `build/flow/flow.log`, and the timing report is `build/flow/timing.txt`. The results are in `build/flow/results/sr16/rowtest/base/`, and `signoff/sr16.toml` names `6_final.odb` and `6_final.gds` there under `[routed]`. `make test` runs `make block` as its block stage, after the pytest stage and before signoff.

## The platform

The platform reads the kit's files where they lie and the project's views from `build/`. Nothing of the kit is copied into the repository. ORFS itself writes the copies it needs at run time (the technology LEF and the KLayout technology) under `build/flow/objects/`.

| item | source |
|---|---|
| technology LEF | the kit's `sky130_fd_sc_hd__nom.tlef` |
| KLayout technology and layer map | the kit's `sky130A.lyt` and `sky130A.map` |
| site | `tech/sr16_site.lef` (`sr16_site`, 0.46 x 5.44 um) |
| routing tracks | `tech/sr16.tracks`, read by `make_tracks.tcl` |
| cell LEF and GDS | `build/lef/sr16_*.lef`, `build/gds/sr16_*.gds` |
| Liberty for synthesis and the flow | `build/lib/sr16__tt_025C_1v80.lib` |
| wire RC and extraction rules | the sky130hd platform's `setRC.tcl` and `rcx_patterns.rules` in `$FLOW_HOME`, for the same metal stack |
| taps | sr16_tap_1 by `tapcell -distance 14` |
| fill cells | sr16_fill_4, sr16_fill_2, sr16_fill_1 |
| constants | sr16_tie_1 (HI and LO) |
| power grid | the 0.48 um met1 rails, met4 straps 1.6 um wide at a 27.6 um pitch, met5 straps 1.6 um wide at a 21.76 um pitch, pins on met5 |

Rows alternate N and FS, so each nwell is shared by a pair of rows across their VPWR rail. `tapcell` places taps in a checkerboard, with the first tap of a row one distance (13.8 um on the site grid) in from the row's end and the rows of each pair offset by the same distance. The row ends are therefore the cells farthest from a tap. signoff's Magic DRC of the block checks the kit's latch-up rules LU.2 and LU.3 (15 um from a diffusion to a tap of its well). Probe runs with other distances, made while commit 2b0e491 was being written (`make -f $FLOW_HOME/Makefile ... SR16_TAP_DISTANCE=N finish`, then `signoff run --only routed` on a copy of the configuration), gave these results.

| `SR16_TAP_DISTANCE` | first tap from the row end | signoff `routed` |
|---|---|---|
| 14 (the platform's) | 13.8 um | passes |
| 16 | 16.1 um | fails, one LU.2 and one LU.3 error at the left end of row 1 |
| 60 | no tap in a 46 um row | fails, 132 LU.2, 132 LU.3 and 3 nwell.4 errors, and LVS finds the wells and substrate untied |

## While the library has no buffer

The resizer stops with RSZ-0022 (no buffers found) wherever the flow asks it to repair or to buffer, and clock tree synthesis stops with RSZ-0110 even when every clock is virtual. Until sr16_buf_4 is drawn, the platform therefore does without them.

- `SYNTH_INSBUF = 0`, `DONT_BUFFER_PORTS = 1` and `GPL_TIMING_DRIVEN = 0` keep synthesis and global placement from inserting buffers.
- `platform.tcl` wraps ORFS's `repair_design_helper` and `repair_timing_helper`, which run only when a Liberty cell of the loaded library is a buffer. Otherwise they print `sr16: no buffer in the library, ... skipped`.
- It also wraps `clock_tree_synthesis`, which runs when any clock has a source and prints `sr16: every clock is virtual, clock_tree_synthesis skipped` otherwise.

No slew, capacitance or fanout is repaired meanwhile, so the timing step reports each violation of the Liberty limits that it finds. The library has no antenna diode either, so the router can't repair antenna violations (GRT-0246). OpenROAD found none on the routed block, and signoff's `routed` check does not judge antennas.

## The row test block

`rowtest.v` holds eight chains of eight sr16_inv_2 cells, from the inputs `a[7:0]` to the outputs `y[7:0]`, seven sr16_and2_1 cells that AND each pair of neighbouring inputs onto `both[6:0]`, seven sr16_ha_1 cells that add each pair onto `sum[6:0]` and `carry[6:0]`, and two constant outputs `one` and `zero`, which synthesis maps to sr16_tie_1. The flow adds the taps and the fill cells. The core is 46 um wide and five rows high, from (6.9, 10.88) to (52.9, 38.08) um in a 60 by 50 um die, so that flipped rows, shared rails, row ends and the tap distance all occur. Add each new row cell to `rowtest.v` when it lands.

The constraints in `constraint.sdc` treat the block as combinational logic between registers outside it: a virtual clock of 5 ns, 1 ns of input and output delay, a 0.1 ns input transition and a 5 fF load on every output.

## Timing at the corners

`flow/scripts/corners.tcl` runs in OpenSTA with one corner for each Liberty file (`build/lib/sr16__CORNER.lib`), the routed netlist `6_final.v`, the SDC and the SPEF that ORFS extracted at nominal RC. The same SPEF serves all three corners. The report first gives `check_setup` and each port that no timing path reaches (the tie-driven outputs `one` and `zero`), then the worst setup and hold path and every slew, capacitance and fanout violation at each corner, and ends with one line a corner. The last lines of `make block` on the tree of commit 7e458a3 were these.

| corner | worst setup slack | worst hold slack |
|---|---|---|
| tt_025C_1v80 | 2.676 ns | 2.146 ns |
| ss_100C_1v60 | 2.556 ns | 2.206 ns |
| ff_n40C_1v95 | 2.752 ns | 2.105 ns |

`tests/test_block.py` compares the script's delay of one sr16_inv_2 at each corner with an interpolation of that corner's own Liberty tables, and checks that the script fails when an input is missing or can't be read.
