# Design review status

This page tracks each finding of the architecture's design review (DR-1 to DR-14) in the project. A finding is closed when a test or a run in this repository shows that its fix holds. While it is open, it names the part that is missing and its row in `signoff/pending`.

## Findings

| id | finding | status | shown by, or open in |
|---|---|---|---|
| DR-1 | The full adder's carry multiplexer was selected by the unrestored node H | open | sr16_fagdi_1 is not drawn (`brief:cell:sr16_fagdi_1`), and its level budget waits for `docs/circuits.md` (`brief:circuits`) |
| DR-2 | The CI budget fitted 8 cores only | partly closed | Every stage prints its wall and CPU time, and the figures below were taken on 8 cores and on 2 (`taskset -c 0,1`). The budget for the whole library is not met yet (`brief:budget:2-cores`) |
| DR-3 | The CI order let later cells run before the central ones had passed | partly closed | `make test` runs the central stage before sign-off and stops at the first failed stage, because every stage is a separate recipe line and `soundrows.stage` returns the stage's exit code (`tests/test_stage.py`). Stages 2 and 3 do not exist yet (`brief:stage:block`, `brief:stage:other-cells`) |
| DR-4 | The X4 and CIN swap fault in sr16_cmpr42_1 could be uncatchable | open | `brief:cell:sr16_cmpr42_1`, `brief:fault:cmpr42_swap_x4_cin` |
| DR-5 | One threshold loss is already unsafe at the slow corner | open | No GDI cell is drawn yet (`brief:cell:sr16_and2_1`, `brief:circuits`, `brief:study:sizing`) |
| DR-6 | The kit's DRC deck checks nothing unless its rule groups are switched on | open | The QA kit's abutment check is not built (`brief:qa:abutment`, `brief:fault:junction_spacing`) |
| DR-7 | The tap cell can't meet a template with one implant edge | partly closed | The template states the tap cell's own bands (`docs/template.md`, `templates/sr16.toml`), sr16_tap_1 is drawn with them, and signoff's drc and abutment pass on it with the other five cells (run below). `tests/test_template.py` holds the bands equal in the template, the Magic procedures and the docs. The QA wells check that judges the bands is not built (`brief:qa:wells`) |
| DR-8 | The kit libraries' GDS is not laid out like sr16 | open | `brief:qa:templates`, `brief:qa:lef` |
| DR-9 | A GDI diffusion input's load changes tenfold with the side state | open | `brief:char`, `brief:cross:critical-path` |
| DR-10 | Characterisation could not fit its share | open | `brief:char`, `brief:budget:2-cores` |
| DR-11 | Abutment over the kit libraries needs about 3 CPU-hours | open | `brief:qa:kit-reports` |
| DR-12 | signoff's own run was never measured | partly closed | Measured on the six cells below. The run does not yet hold any swing sample, so the reserve for the 400 samples is estimated from a measured model load (budget below, `brief:budget:2-cores`) |
| DR-13 | The 2-core case was three to four times over | partly closed | As DR-2. KLayout runs here are signoff's own. The flow's core count waits for the platform (`brief:block:platform`) |
| DR-14 | The studies, the kit-cell datasheets and the fault runs had no budget | open | No fault is listed yet (`brief:fault:*`), and the studies are not built (`brief:study:*`) |

## Measured run times

Every figure below was taken on commit 5aff810, in a clean clone with `build/` removed and the Python environment already installed, on this 8-core machine. The 2-core figures were taken on the same machine under `taskset -c 0,1`. CPU time is user plus system time of the stage and all its child processes. The install figure is from `bash .ci/run` in a fresh clone of the same commit.

| command | stage | wall, 8 cores | CPU, 8 cores | wall, 2 cores | CPU, 2 cores |
|---|---|---|---|---|---|
| `make test` | central (views of six cells, pytest) | 4.0 s | 8.7 s | 5.4 s | 7.9 s |
| `make test` | signoff (`signoff run signoff/sr16.toml`) | 7.8 s | 19.7 s | 8.3 s | 14.8 s |
| `make test` | whole | 12.0 s | 28.5 s | 13.8 s | 22.7 s |
| `signoff run signoff/sr16.toml` | alone | 6.6 s | 18.1 s | 9.9 s | 18.3 s |
| `bash .ci/run` | install (empty home, fresh venv) | 26.4 s | 25.6 s | not measured | not measured |

The stage figures come from `soundrows.stage`. As a second measurement, bash's `time` over the whole `make test` gave 12.0 s wall and 28.5 s CPU on 8 cores, against 11.8 s and 28.4 s for the two stages added up, and 13.8 s and 22.7 s on 2 cores, against 13.7 s and 22.7 s.

The sign-off run on these six cells holds the drawn group, logic and rebuilt. Liberty, arcs, routed and the specification rows have nothing to simulate yet, so the figure says nothing about the final run.

## Budget

CI must end within 60 minutes on 2 cores, which is 120 CPU-minutes at best. The specification's swing rows need 400 mismatch samples in signoff's run, each in its own ngspice process with its own model load. One load of the kit's combined models with one thread was timed with `make model-load` (three runs of `benches/model_load.sp`, one nfet at ss), whose target is in commit 0704cdd. It took 4.1 to 5.7 CPU-seconds on 8 cores and 3.8 to 5.2 under `taskset -c 0,1`. The reserve below takes 7 CPU-seconds a sample, which leaves about 2 s for the transient through every vector, and adds estimates for the other checks. Only the drawn checks have been measured so far.

| stage | CPU-minutes | wall on 2 cores | basis |
|---|---|---|---|
| install | 1 | 3 | measured 0.4 minutes with an empty home |
| views of every cell | 2 | 2 | measured under 0.15 CPU-minutes for six cells with their tests |
| characterisation, 3 corners | 24 | 12 | what is left, 16 CPU-minutes less than the architecture's share |
| block flow | 10 | 5 | architecture's share, not measured |
| QA kit and pytest | 8 | 4 | architecture's share, not measured |
| signoff run: 400 swing samples | 47 | 23 | 400 x 7 CPU-seconds, from the measured model load |
| signoff run: logic, arcs, drawn, routed, faults | 18 | 10 | estimate, with the drawn group of six cells measured at 0.3 CPU-minutes |
| total | 110 | 59 | |

The total leaves one minute of margin, and the characterisation share is less than DR-10 asks for, so this budget is not met until the characteriser and the swing benches have been measured. It stays open as `brief:budget:2-cores`.

## Second review of the plan

A second reading of the plan raised three cases. Each is entered here in short, with what was done about it.

| case | where | status |
|---|---|---|
| 1. A swing bench that visits each vector once, in natural order, never makes the step that a too-strong keeper fails, so a cell that latches in use can still pass the mismatch row | swing benches | not built yet. The rule for the benches is on the pending list (`brief:bench:swing`): one continuous transient that enters every vector with each keeper node previously at the opposite level, judged after every step |
| 2. Pairs laid only side by side miss shapes that face each other across a shared rail in stacked N and FS rows | QA abutment check | not built yet, and listed (`brief:qa:abutment`, `brief:fault:stacked_rows`). The same fault was met while drawing the first cells: the tap cell's bands met the neighbouring cells' opposite bands corner to corner across the VPWR rail, which signoff's abutment run reported as nsdm.1, nsdm.2, psdm.1 and psdm.2. The cause was fixed in the template by running every implant band 0.19 um past its rail edge, so the same implant always meets across a shared rail (`docs/template.md`). Every poly end of the six cells is at least 0.21 um from the row edge |
| 3. The planned signoff measurement comes before the swing samples exist, so it shows a budget that later breaks | budget | still open, and listed (`brief:budget:2-cores`). The reserve for all 400 samples is now set from a measured model load (table above) |
