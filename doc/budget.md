# CI budget and measured run times

CI must end within 60 minutes on the machine it runs on, which has 8 cores now and may have 2. The budget is therefore kept in CPU-minutes, with 2 cores (120 CPU-minutes at best) as the design case. Each share below is replaced by a measurement as its part lands, taken on 8 cores and under `taskset -c 0,1`, and every measured figure on this page names the commit and command that made it.

## Measured run times

Every figure in this table was taken on commit a9f9032, in a clone with the Python environment installed and `build/` removed, on this 8-core machine and on the same machine under `taskset -c 0,1`. CPU time is user plus system time of the stage and all its child processes, as `soundrows.stage` prints it.

| command | stage | wall, 8 cores | CPU, 8 cores | wall, 2 cores | CPU, 2 cores |
|---|---|---|---|---|---|
| `make test` | views (six cells, two extractions) | 3.8 s | 13.7 s | 6.8 s | 13.0 s |
| `make test` | characterise (two cells, three corners) | 8.0 s | 22.5 s | 14.6 s | 22.7 s |
| `make test` | pytest (101 tests) | 24.1 s | 27.2 s | 22.8 s | 25.1 s |
| `make test` | signoff (`signoff run signoff/sr16.toml`) | 13.5 s | 38.4 s | 20.9 s | 37.7 s |
| `make test` | whole, by bash's `time` | 49.7 s | 102.1 s | 65.4 s | 98.9 s |

The install stage of `bash .ci/run` took 26.4 s wall and 25.6 s CPU with an empty home on commit 5aff810, and was not measured again.

The sign-off run now holds the drawn group, logic, Liberty, arcs and rebuilt for six cells. The routed block and the specification rows have nothing to simulate yet, so the figure still says little about the final run.

## Characterisation

`make characterise` was run three times on 8 cores and three times under `taskset -c 0,1` on commit a9f9032, each time after removing `build/lib`, `build/char` and `build/verilog` with the extracted netlists in place. It writes sr16_tie_1 and sr16_inv_2 at the three corners and the six Verilog models, in 9 ngspice processes with 300 transients and 9 operating points.

| | wall | CPU | CPU of the ngspice runs alone |
|---|---|---|---|
| 8 cores | 8.1 to 8.4 s | 21.6 to 23.2 s | 19.3 to 20.7 s |
| 2 cores | 13.6 to 14.8 s | 21.0 to 22.7 s | 19.4 to 21.0 s |

That is 0.4 CPU-minutes for the two cells. Each process loads only the continuous part of the kit's model section, which took 0.2 CPU-s a process in these runs (the sr16_tie_1 runs, which hold one operating point each). A load of the whole section took 7.8 to 8.2 CPU-s in three runs of `make model-load` on commit d51e77c, on 8 cores. One transient of sr16_inv_2 costs 61 CPU-ms on average over its 7 by 7 table, and most of that goes to the smallest slews at the largest loads, where the step is bounded by the input ramp (ramp over 50) for the whole of a long output edge.

`python -m soundrows.char.estimate --summary build/char/summary.json`, on the summary of the last 2-core run above, estimates the whole planned library from these figures. It counts each cell's runs and transients from its function, from one swept state a timing group to every state swept, and scales the transient cost with the transistor count. The scale comes from 32 identical transients on sr16_inv_2's extracted netlist and on the kit's fa_1 netlist (28 transistors), which took about 9 times as long on fa_1. That pair of decks was written by hand for this measurement with the characteriser's model header, run once each while commit 33a1b41 was being written, and is not committed. The transistor counts of the cells not drawn yet are planning figures.

| cell | transistors | ngspice runs | transients | CPU-minutes, 3 corners |
|---|---|---|---|---|
| sr16_tie_1, sr16_inv_2 | 2, 2 | 3 | 100 | 0.3 |
| sr16_and2_1 | 9 | 3 | 204 | 2.0 |
| sr16_ha_1, measured | 15 | 7 | 624 | 6.0 |
| sr16_fagdi_1 | 20 | 10 to 19 | 1,086 to 1,968 | 22 to 40 |
| sr16_fa_1 | 28 | 10 to 19 | 1,086 to 1,968 | 30 to 55 |
| sr16_fa_4 | 40 | 10 to 19 | 1,086 to 1,968 | 43 to 77 |
| sr16_inv_8, sr16_buf_4 | 8, 6 | 4 | 200 | 1.6 |
| sr16_cmpr42_1 | 56 | 22 to 145 | 3,658 to 15,712 | 198 to 853 |
| library | | | | 309 to 1,040 |

The sr16_ha_1 row is measured: the characterise stage of CI's run on commit 7c6b4c9 took 357 CPU-s for it at the three corners, 21 ngspice runs and 1,872 transients, or about 0.19 CPU-s a transient. The estimate had given 596 transients a corner for 20 transistors. The 28 more a corner are the unloaded runs that split the energy of an edge that switches both outputs, which `soundrows.char.estimate` does not count yet, so its figures for the other cells with two outputs are short by as many. The library row still holds the estimate of 12 CPU-minutes for sr16_ha_1.

`make characterise` on the four cells with Liberty, with the settings of `tech/sr16_char.toml` as they stand (a largest time step of the input ramp over 50, at most 5 ps), was timed three times on this 8-core machine and three times under `taskset -c 0,1`, with `/usr/bin/time -v`, in a clean clone of commit 43f1d48 that `bash .ci/run` had built, removing `build/lib`, `build/char` and `build/verilog` before each run. The last run wrote Liberty identical to the committed files at all three corners, and the others were not compared. These are the figures that a change of the time step is to be measured against.

| cores | wall | CPU |
|---|---|---|
| 8 | 70.0 s, 79.1 s, 70.5 s | 465, 544, 487 CPU-s |
| 2 (`taskset -c 0,1`) | 214.6 s, 168.7 s, 215.0 s | 428, 337, 421 CPU-s |

The library therefore needs 13 to 43 times the 24 CPU-minutes of its share, and sr16_cmpr42_1 alone two thirds of it or more. The model load is no longer the cost: the transients are. Two measurements bear on what could close the gap, and neither is applied. A time step bounded by the output's own edge as well as by the input ramp took 1.19 CPU-s in place of 2.70 for the 49 rising-input points of sr16_inv_2 at tt, with every delay and slew within 1% or 0.5 ps of a 0.2 ps step. That was a one-off experiment with the output edge taken from the 0.2 ps reference run, run once each while commit 33a1b41 was being written, and its script is not committed. The sweep of every side state of sr16_cmpr42_1 is the other large term.

## Routed block

`make block` was run three times on 8 cores and three times under `taskset -c 0,1` on commit 2b0e491, in a clone with the views and the Liberty files built, timed by `/usr/bin/time`. Each run removes `build/flow`, runs ORFS to `finish` on the row test block (169 instances in five rows, taps and fill included, on as many cores as `nproc` reports) and times it at the three corners.

| | wall | CPU |
|---|---|---|
| 8 cores | 46.9 to 52.2 s | 50.3 to 55.6 s |
| 2 cores | 50.7 to 53.8 s | 52.1 to 54.3 s |

That is 0.9 CPU-minutes against the block's share of 10. The flow runs one step after another, and ORFS's own table gives 7 to 10 s of step time in each run. The rest is the start of OpenROAD, Yosys and KLayout for every step and the ORFS makefile's own set-up, so a second core saves almost nothing on a block this small.

## QA kit

A run of `.ci/run` on a clean clone of commit 8745dc8, on this 8-core machine, gave these stage times, as `soundrows.stage` prints them. The other-cells stage runs the QA kit on sr16 and on the whole of sky130_fd_sc_hd, sky130_fd_sc_hdll and sg13g2_stdcell, one library after another on one core.

| stage | what it held | wall | CPU |
|---|---|---|---|
| other-cells | the QA kit on 7 sr16 cells, 437 hd cells, 332 hdll cells and 84 sg13g2 cells | 20.1 s | 20.1 s |
| pytest | 663 tests (2 of them listed misses) | 52.3 s | 72.6 s |
| signoff | every check, the five QA faults and strong_keeper among them (17 s of it) | 34.7 s | 159.9 s |

`make qa-kits` timed the kit on every hd cell at 7.3 s of wall time and 7.2 CPU-s, with a peak of 167 MB, under `/usr/bin/time -v` on commit 6763356 (`reports/qa-sky130_fd_sc_hd.md`). Three more runs of `sound-rows qa templates/sky130_fd_sc_hd.toml` on commit 908108b took 7.1 to 8.2 s of wall time and 7.1 to 8.2 CPU-s. The run on d59f089, before pin nets followed poly, diffusion and tap through licon, took 6.9 s. The sg13g2_stdcell run took 1.0 s in that CI run and 1.5 s under `/usr/bin/time -v` on d0a8300 (`reports/qa-sg13g2_stdcell.md`). These runs were not repeated under `taskset -c 0,1`. The kit is one Python process on one core.

## Swing samples

`signoff run signoff/sr16.toml` now judges the swing rows of sr16_and2_1. Its bench `swing_and2_1` runs once at tt_025C_1v80 and ss_100C_1v60 for the level rows, once at ss_100C_1v60 and -40 C for the stretch row, and 100 times at ss_100C_1v60 for the mismatch row, 103 ngspice processes in all, each one transient of 26 ns. The runs below were timed by `/usr/bin/time -v` in a clean clone of commit cb84316 right after `bash .ci/run` had built it, on this 8-core machine and on the same machine under `taskset -c 0,1`, one run each.

| command | wall, 8 cores | CPU, 8 cores | wall, 2 cores | CPU, 2 cores |
|---|---|---|---|---|
| `signoff run signoff/sr16.toml` | 39.2 s | 197 s | 87.3 s | 164 s |
| `signoff run signoff/sr16.toml --only spec` | 15.9 s | 102 s | 47.7 s | 90 s |

The spec check holds nothing but the 103 runs of `swing_and2_1`, so the 100 samples add about 87 to 99 CPU-s to the sign-off run, a little under 1 CPU-s a sample, most of it the model load of each process. That is well inside the 7 CPU-s a sample that the reserve below takes. On 2 cores the spec check took 67 s of the whole run's 87 s. In the CI run of the same commit, the signoff stage took 40.8 s of wall time and 198 CPU-s, and the faults check, which now plants strong_keeper as well and runs the row and2_1_high on its copy, took 18 s.

The characterise stage of that CI run took 25.3 s and 139 CPU-s for three cells, of which sr16_and2_1's six sweeps and three base runs took 118 CPU-s (98 transients a sweep at about 0.2 CPU-s each).

sr16_and2_1 was then redrawn in the full-swing form, with 7 transistors in place of 9 fingers. In the CI run of commit 432a2b5 the characterise stage took 17.8 s and 85.6 CPU-s, and the signoff stage 40.0 s and 169 CPU-s. Its spec check now also judges the rows and2_1_supply and and2_1_supply_cold, which read the runs of `swing_and2_1` that the level rows read and one more at ff_n40C_1v95, 104 runs in all, and its faults check, with restorer_wrong_gate as a seventh fault, took 22 s. These runs were not repeated under `taskset -c 0,1`.

With sr16_ha_1 added, `signoff run signoff/sr16.toml` runs 208 ngspice processes for the two cells' swing benches, 100 mismatch samples of each among them. In a clean clone of commit 9620c01, right after `bash .ci/run` had built it, `/usr/bin/time -v` gave these figures, one run each. The spec check took 29 s of the 8-core run and 89 s of the 2-core run.

| cores | wall | CPU |
|---|---|---|
| 8 | 48.9 s | 267 CPU-s |
| 2 (`taskset -c 0,1`) | 108.6 s | 200 CPU-s |

In CI's run of commit 7c6b4c9, the characterise stage took 111 s and 430 CPU-s, the block stage 81 s and 202 CPU-s, and the signoff stage 76 s and 263 CPU-s, and the whole run 381 s.

The pass-device study of sr16_and2_1, which `make studies` runs outside CI, took 942 s of wall time and 7,402 CPU-s on 8 processes for its 1,600 ngspice runs on commit b1764de (25 points, 3 conditions, 100 samples each, and one run without mismatch at tt for each point beside the first drawing). Its earlier form, before the restoring pfet was compared on two gates, took 966 s and 7,685 CPU-s for 1,197 runs on commit 8a5f264.

## Budget

The specification's swing rows need 400 mismatch samples in signoff's run, each in its own ngspice process with its own load of the whole model section. The reserve below takes 7 CPU-seconds a sample, from a load of 4.1 to 5.7 CPU-seconds timed on commit 0704cdd. The load measured 7.8 to 8.2 CPU-seconds on commit d51e77c, 0.8 to 1.2 CPU-seconds over the whole reserve of a sample, so the 400 samples are 5 to 8 CPU-minutes over their row before any transient runs.

| stage | CPU-minutes | wall on 2 cores | basis |
|---|---|---|---|
| install | 1 | 3 | measured 0.4 minutes with an empty home |
| views of every cell | 2 | 2 | measured 0.23 CPU-minutes for six cells and two extractions |
| characterisation, 3 corners | 24 | 12 | measured 0.4 CPU-minutes for two cells, estimated 309 to 1,040 for the library |
| block flow | 10 | 5 | measured 0.9 CPU-minutes for the row test block |
| QA kit and pytest | 8 | 4 | architecture's share; the QA stage measured 0.34 CPU-minutes and pytest 1.21 on 8745dc8 |
| signoff run: 400 swing samples | 47 | 23 | 400 x 7 CPU-seconds, below the model load measured since |
| signoff run: logic, arcs, drawn, routed, faults | 18 | 10 | estimate, with six cells measured at 0.64 CPU-minutes |
| total | 110 | 59 | |

The budget is not met. Characterisation of the planned library alone is estimated at 309 to 1,040 CPU-minutes against its 24, and the swing samples need more than their 47. The gap stays open as `brief:budget:2-cores`.

`make studies` is outside CI and has no share. Under `time` on commit 2038dca, on 8 cores, it took 59 s of wall time and 2.3 CPU-minutes, and most of what the device-length study did not use went to reading the kit's Liberty files for [inv_2.md](inv_2.md). The study's own run on commit 74ceb8a, which [sizing.md](sizing.md) records, took 24 s and 87 CPU-s.
