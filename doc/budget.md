# CI budget and measured run times

CI must end within 60 minutes on the machine it runs on, which has 8 cores now and may have 2. The budget is therefore kept in CPU-minutes, with 2 cores (120 CPU-minutes at best) as the design case. Each share below is replaced by a measurement as its part lands, taken on 8 cores and under `taskset -c 0,1`, and every measured figure on this page names the commit and command that made it.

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

The specification's swing rows need 400 mismatch samples in signoff's run, each in its own ngspice process with its own model load. One load of the kit's combined models with one thread was timed with `make model-load` (three runs of `benches/model_load.sp`, one nfet at ss), whose target is in commit 0704cdd. It took 4.1 to 5.7 CPU-seconds on 8 cores and 3.8 to 5.2 under `taskset -c 0,1`. The reserve below takes 7 CPU-seconds a sample, which leaves about 2 s for the transient through every vector, and adds estimates for the other checks. Only the drawn checks have been measured so far.

| stage | CPU-minutes | wall on 2 cores | basis |
|---|---|---|---|
| install | 1 | 3 | measured 0.4 minutes with an empty home |
| views of every cell | 2 | 2 | measured under 0.15 CPU-minutes for six cells with their tests |
| characterisation, 3 corners | 24 | 12 | what remains after the other shares, not measured |
| block flow | 10 | 5 | architecture's share, not measured |
| QA kit and pytest | 8 | 4 | architecture's share, not measured |
| signoff run: 400 swing samples | 47 | 23 | 400 x 7 CPU-seconds, from the measured model load |
| signoff run: logic, arcs, drawn, routed, faults | 18 | 10 | estimate, with the drawn group of six cells measured at 0.3 CPU-minutes |
| total | 110 | 59 | |

The total leaves one minute of margin on 2 cores. The characterisation share is what the other shares leave, not a measurement, and DR-10 put the library's characterisation at about 3.5 CPU-hours when every deck loads the models again. The budget is therefore not met until the characteriser and the swing benches have been measured, and it stays open as `brief:budget:2-cores`.
