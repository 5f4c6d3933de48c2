# sound-rows

sound-rows is sr16, a standard-cell library for SKY130 on a 16-track row (5.44 um), with GDI, pass-transistor and CMOS arithmetic cells for multiplier work, and a Python QA kit that tells you whether a cell library is fit to place before anyone routes. The row itself is described in [doc/template.md](doc/template.md). The design review's findings and what covers each are in [doc/design_review.rst](doc/design_review.rst), and the CI budget with its measured run times is in [doc/budget.md](doc/budget.md).

## Cells

| cell | function | width (sites) |
|---|---|---|
| sr16_tap_1 | n-tap to VPWR, p-tap to VGND | 1 |
| sr16_fill_1, sr16_fill_2, sr16_fill_4 | fill | 1, 2, 4 |
| sr16_tie_1 | HI = 1, LO = 0 | 3 |
| sr16_inv_2 | Y = !A | 3 |

The arithmetic cells, the QA kit, the characteriser and the routed test block are not built yet. `signoff/pending` lists each of them.

## Building

You need a machine with the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`), Magic 8.3, xschem 3.4, Netgen, ngspice 45, KLayout, Python 3.11 and the sign-off tool `signoff` on the PATH. Two commands do everything:

```
make        # Python environment and every view of every cell, in build/
make test   # the test stages, ending with signoff run signoff/sr16.toml
```

`make` writes the netlists from the schematics (`build/sch/`), the Magic layouts and GDS (`build/mag/`, `build/gds/`) and the LEF abstracts (`build/lef/`). Only sources and small generated views are committed. After you change a layout, run `make update-views` and commit the new `lef/` files, because sign-off compares them with the rebuilt ones.

`make test` runs in stages and stops at the first failure. Each stage prints its wall and CPU time.

| stage | what it runs |
|---|---|
| central | views of the central cells (tap, fill, tie and inverter) and the pytest tests |
| signoff | `signoff run signoff/sr16.toml`, every check on what was just built |

CI runs `.ci/run`, which installs what the machine lacks, runs `make test` with an empty home folder and prints `signoff/pending`.

## Sign-off

The project's sign-off is the installed `signoff` command, which the project needs but does not contain. It judges what `make` has built (DRC, LVS, extraction, abutment, LEF, originality, and later the models, the specification rows and the routed block). Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and no release is made while that file holds a row. `signoff/sr16.limits.toml` is the specification's locked part and must stay equal to the shared lock (`signoff lock`).
