# CI budget

CI must finish within 60 minutes on 2 cores. The whole of `.ci/run` on a clean clone of commit bbf1b74, pinned with `CI=true taskset -c 0,1 bash .ci/run`, took 309 s. The lines that .ci/run prints give the first four steps. The parts of `make check` were then timed one target at a time in the same clone, pinned the same way, with the tool built, and they add up to a little more than `make check` took as a whole (149 s), because each target checks the build and the extraction again. The plan's budgets are estimates for the whole library, and a step that is not built yet has no time.

| step | budget on 2 cores | measured |
|---|---|---|
| packages | 4 min with the build | 0 s |
| tool build (CMake, 2 jobs) | | 89 s |
| layouts and extraction (the cell and its kit cell) | 2 min | 2 s |
| characterisation, `make` (one cell at tt, ss and ff, two at a time, 7 x 7 grids) | 11 min | 69 s |
| unit and layout tests (ctest, 265 tests) | 1 min | 10 s |
| bin sweep, `make devices` (six corners, two at a time) | | 27 s |
| footer penalty at one point, `make footer-point` (tt and ss) | | 17 s |
| footer penalty over the grid at tt with one point again, `make footer-check` | | 29 s |
| second simulation of the figures signoff does not simulate, `make second-check` (tt and ss) | | 34 s |
| leakage cross-check, `make crosscheck` (two `signoff sim` runs and three second decks) | 3 min with the studies | 20 s |
| signoff run, whole (one cell, Liberty at three corners, benches leakage and footer_delay at tt and ss, no faults) | 20 min | 22 s |
| block flow | 8 min | not built |
| studies (leakage, sneak) | 3 min | not built |
| total | 49 min | 309 s |

The packages were already on the machine in this run, so 0 s covers only the check that each package of scripts/debian-packages is present. A fresh machine also downloads and installs them, which this run did not measure. Each ngspice run loads the kit's models in about 6 s, which sets most of the middle steps. The characteriser runs about 170 transients and 4 operating points per cell and corner, 23 s of one core at tt. All three corners are characterised with the full 7 x 7 grid, so no corner or point was cut. At that rate the plan's twelve cells would take about 7 minutes on 2 cores, inside the 11 minutes the plan gives, though cells with more inputs have more arcs and take longer. Bench footer_delay runs two ngspice processes of 49 transients for each corner, 15 s at tt and 13 s at ss in `signoff sim` pinned the same way, and `make check` skips characterisation when its inputs have not changed since `make`.

`make parity-chain` came after that run. It needs the extracted netlist and the tt Liberty of rc_xor2f_1, which the build does not make until the cell's layout is drawn, so it has no time from `.ci/run` yet. Its command alone, on the schematic of rc_xor2f_1 at commit 53dfae6 pinned to two cores (taskset -c 4,5), took 27 s, with one ngspice process for tt and one for ss side by side and one OpenSTA run. Its unit tests add about 10 s to one ctest slot, for the case where ngspice stops on a missing model.
