# sound-rows

sound-rows is sr16, a standard-cell library for SKY130 on a 16-track row (5.44 um), with GDI, pass-transistor and CMOS arithmetic cells for multiplier work, and a Python QA kit that tells you whether a cell library is fit to place before anyone routes. The row itself is described in [doc/template.md](doc/template.md). The design review's findings and what covers each are in [doc/design_review.rst](doc/design_review.rst), and the CI budget with its measured run times is in [doc/budget.md](doc/budget.md).

## Cells

| cell | function | width (sites) |
|---|---|---|
| sr16_tap_1 | n-tap to VPWR, p-tap to VGND | 1 |
| sr16_fill_1, sr16_fill_2, sr16_fill_4 | fill | 1, 2, 4 |
| sr16_tie_1 | HI = 1, LO = 0 | 3 |
| sr16_inv_2 | Y = !A | 3 |
| sr16_and2_1 | X = A & B, modified GDI in the full-swing form, its restoring pfet gated by B | 6 |
| sr16_ha_1 | SUM = A ^ B, COUT = A & B, the carry of sr16_and2_1 and a transmission-gate XNOR fed from its own inverters | 13 |

The other arithmetic cells are not drawn yet. `signoff/pending` lists each of them. [doc/circuits.md](doc/circuits.md) gives the circuit of every cell and the level budget of each GDI node, and [doc/and2_1.md](doc/and2_1.md) and [doc/ha_1.md](doc/ha_1.md) set sr16_and2_1 and sr16_ha_1 beside their kit counterparts.

## Building

You need a machine with the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`), Magic 8.3, xschem 3.4, Netgen, ngspice 45, KLayout, Yosys, OpenROAD and OpenSTA (`sta`), OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3.11 and the sign-off tool `signoff` on the PATH. Two commands do everything:

```
make        # Python environment and every view of every cell, in build/
make test   # the test stages, ending with signoff run signoff/sr16.toml
```

`make` also runs the QA kit on sr16 (`make qa`), which must report no finding.

`make` writes the netlists from the schematics (`build/sch/`), the Magic layouts and GDS (`build/mag/`, `build/gds/`), the LEF abstracts (`build/lef/`), the extracted netlists (`build/extracted/`, from `signoff extract`), the Liberty files (`build/lib/`) and the Verilog models (`build/verilog/`). Only sources and small generated views are committed. After you change a layout or a circuit, run `make update-views` and commit the new `lef/`, `lib/` and `verilog/` files, because sign-off compares them with the rebuilt ones.

`make test` runs in stages and stops at the first failure. Each stage prints its wall and CPU time.

| stage | what it runs |
|---|---|
| views | views of the central cells (tap, fill, tie, inverter and sr16_and2_1), the extracted netlists of the cells with Liberty, and the extracted sky130_fd_sc_hd__and2_1 that the kit-cell comparison's tests read |
| characterise | Liberty at the three corners and the Verilog models |
| pytest | the pytest tests |
| block | `make block`, the routed test block and its timing at the three corners |
| other-cells | the QA kit on sr16, which must report nothing, and on sky130_fd_sc_hd and sky130_fd_sc_hdll, whose findings are printed by check and kept in `build/qa/` |
| signoff | `signoff run signoff/sr16.toml`, every check on what was just built |

## Characterisation

`make characterise` runs `python -m soundrows.char` on the extracted netlists of sr16_tie_1, sr16_inv_2, sr16_and2_1 and sr16_ha_1 and writes `build/lib/sr16__tt_025C_1v80.lib`, `sr16__ss_100C_1v60.lib` and `sr16__ff_n40C_1v95.lib`. The corners are read from `signoff/sr16.limits.toml`, and the table grid and the bench settings from `tech/sr16_char.toml`. The three corners do not bound the cells' timing at every temperature they span. At 1.6 V and -40 C the cells are slower than the ss_100C_1v60 tables on almost every arc, and at 1.95 V and 100 C some arcs are faster than the ff_n40C_1v95 tables, so a block timed at these corners is not signed off for setup at 1.6 V and -40 C or for hold at 1.95 V and 100 C. Tap and fill cells have no Liberty. The run prints each ngspice job as it ends and its wall and CPU time at the end, and keeps every deck and its output under `build/char/CORNER/CELL/`.

The tables follow the kit's conventions: seven input slews by seven loads, delays at 50% of VDD, slews from 20% to 80%, a straight-ramp input, and ns, pF, pJ and nW. An arc whose sense depends on the other inputs gets one timing group for each sense, with a `when` condition. Each table holds the slowest side state that its `when` allows, and every side state is first run at the table's four corners and its centre to find the states to sweep. An input's capacitance is the charge it draws over its swing, the largest over the side states. Internal energy is what the supply gives beyond leakage, less the load's C V^2 on a rising output. The largest time step is the full input ramp over 50, at most 5 ps.

A cell can have more than one output (sr16_ha_1 has COUT and SUM). Every input gets timing groups to each output that it can switch, and each arc is run with the load on its own output and every other output left open. In sr16_ha_1, COUT is positive unate in A and in B, and each arc to SUM has a positive and a negative group, told apart by the level of the other input.

A power tool adds the internal_power tables of every output that switches, so an input edge that switches several outputs must not be written whole into each of their tables. In sr16_ha_1 an edge of A with B high switches both SUM and COUT, and so does an edge of B with A high. The characteriser runs each such edge once more at every input slew with every output unloaded, which gives its energy E(0), and for an edge that switches n outputs it writes into the table of output o at load L

```
E(L on o) - E(0) + E(0) / n
```

where E(L on o) is the internal energy of the edge with L on o and the other outputs unloaded. The n shares add up to E(0) with no load, and each table keeps the energy that its own load adds, so a power tool that adds the n tables gets E(0) plus the load term of each output. E(0) is measured with no load at all rather than taken at the smallest table load, because each output's table is measured with a different output loaded and the shares would then not add up to the energy of one edge. An edge that switches one output keeps its whole energy. The split is made in each side state before the table takes the largest over the swept states. The unloaded runs go into the first sweep that needs them, a rising and a falling input edge at each of the seven slews (28 transients for sr16_ha_1 at each corner).

Every ngspice run starts with the lines of the kit's own start-up file (`libs.tech/ngspice/spinit` under `$PDK_ROOT`), which select ngspice's HSPICE compatibility mode. The kit's models are written for that mode, and outside it some model bins give other figures (see [doc/circuits.md](doc/circuits.md)).

Each ngspice process loads the models once, with one thread, and a pool runs as many processes as there are usable cores. A process loads only the continuous part of the kit's model section (parameters, FETs, diodes, bipolars, resistors and capacitors), which takes about 0.2 s instead of 8 s and gives the same figures, because the legacy discrete models that it leaves out define neither nfet_01v8 nor pfet_01v8. A cell that uses another device fails to load.

`python -m soundrows.char.specify` writes each cell's Verilog model from its behavioural model in `cells/` with a specify block, taking each delay from the centre entry of the typical corner's table. `python -m soundrows.char.estimate` estimates the CPU time of the whole planned library from the last run's `build/char/summary.json` (see [doc/budget.md](doc/budget.md)).

CI runs `.ci/run`, which installs what the machine lacks, runs `make test` with an empty home folder and prints `signoff/pending`.

## Studies

`make studies` runs these studies:

| command | what it writes |
|---|---|
| `python -m soundrows.sizing` | the device-length study of sr16_inv_2, its section of [doc/sizing.md](doc/sizing.md) |
| `python -m soundrows.sizing.kitside` | sr16_inv_2 beside sky130_fd_sc_hd__inv_2 from both Liberty files, [doc/inv_2.md](doc/inv_2.md) |
| `python -m soundrows.sizing.gdi` | the pass-device study of sr16_and2_1 with 100 mismatch samples, which compares the restoring pfet gated by X and by B and sizes the cell again, its section of [doc/sizing.md](doc/sizing.md) and the level budget in [doc/circuits.md](doc/circuits.md) |
| `python -m soundrows.sizing.kitpair` | sr16_and2_1 and its first drawing beside sky130_fd_sc_hd__and2_1 from one ngspice run of the three extracted cells, [doc/and2_1.md](doc/and2_1.md) |
| `python -m soundrows.sizing.ha` | the sizing study of sr16_ha_1 with 100 mismatch samples, its section of [doc/sizing.md](doc/sizing.md) and its level budget in [doc/circuits.md](doc/circuits.md) |
| `python -m soundrows.sizing.kitpair_ha` | sr16_ha_1 beside sky130_fd_sc_hd__ha_1 from one ngspice run of both extracted cells, [doc/ha_1.md](doc/ha_1.md) |

The pass-device study and the comparison also set the first drawing of sr16_and2_1 beside the cell. `make build/first/sr16_and2_1.spice` rebuilds it from its commit (`AND2_1_FIRST` in the Makefile) and extracts it through `signoff/first.toml`. Each report names the command and commit that made it. CI does not rerun the studies, so rerun them and commit the reports after you change a cell they cover. The device lengths that follow from the study are stated in [doc/circuits.md](doc/circuits.md).

`python -m soundrows.sidebyside` sets any cells from Liberty files side by side at the table point nearest a given input slew and load.

## QA kit

`sound-rows qa TEMPLATE` checks every cell of a library against the row its template states: grid, site, rails, wells, and the LEF against the GDS. It prints one line per finding, writes `build/qa/LIBRARY/findings.json`, and exits 0 with no finding, 1 with findings and 2 when an input can't be read. [doc/qa.md](doc/qa.md) describes the checks and the template files in `templates/`. `make qa-kits` runs it on sky130_fd_sc_hd and sky130_fd_sc_hdll and writes `reports/qa-sky130_fd_sc_hd.md` and `reports/qa-sky130_fd_sc_hdll.md` with the run's time and commit and a precision sample, findings drawn with a fixed seed and labelled true or false by reading the cells. The labels are kept in `reports/qa-LIBRARY.labels.toml`, and `python -m soundrows.qa.sample` prints the drawn findings with the geometry to read, so that a changed kit can be labelled again. CI does not rewrite those reports, but a test fails when a finding that the committed seed draws has no label.

## Routed test block

`make block` places and routes the test block `flow/designs/rowtest` with OpenROAD-flow-scripts through the project's platform `flow/platforms/sr16`, on as many cores as `nproc` reports, and then times it at the three Liberty corners with OpenSTA. The block holds every row cell in five rows, sr16_and2_1 among them, and signoff's `routed` check runs DRC and LVS on its GDS. [doc/block.md](doc/block.md) describes the platform, the block and the timing report.

## Sign-off

The project's sign-off is the installed `signoff` command, which the project needs but does not contain. It judges what `make` has built (DRC, LVS, extraction, abutment, LEF, originality, the Verilog and Liberty models against the transistors, the routed block, and the specification's swing rows with their mismatch samples). `signoff/sr16.toml` adds the project's own rows. `and2_1_supply` and `ha_1_supply` bound the supply current of the GDI cells at each judge point of their swing benches. `ha_1_a_sum_in_use` runs the bench `benches/use_ha_1.sp`, in which B of sr16_ha_1 comes from sr16_and2_1, sr16_inv_2 and sr16_tie_1, with one or three ha_1 on a net, and its post script `python -m soundrows.char.inuse` sets each A-to-SUM delay against the shipped table at 50 ps and 5 fF. The table value that the script interpolates agreed with OpenSTA's `report_checks` on the same Liberty within 0.1 ps at tt_025C_1v80 on 7e458a3 (169.3 ps with B high, 120.6 ps with B low). Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and no release is made while that file holds a row. `signoff/sr16.limits.toml` is the specification's locked part and must stay equal to the shared lock (`signoff lock`).
