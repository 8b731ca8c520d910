# CI budget

CI must finish within 60 minutes on 2 cores. The whole of `.ci/run` on a clean clone of commit 9bd204c, pinned with `CI=true taskset -c 0,1 bash .ci/run`, took 126 s. The lines that .ci/run prints give the first three steps. The parts of `make check` were then timed one target at a time in the same clone, pinned the same way, with the tool built, and they add up to a little more than `make check` took as a whole (66 s), because each target checks the build and the extraction again. The plan's budgets are estimates for the whole library, and a step that is not built yet has no time.

| step | budget on 2 cores | measured |
|---|---|---|
| packages | 4 min with the build | 1 s |
| tool build (CMake, 2 jobs) | | 58 s |
| layouts and extraction (the cell and its kit cell) | 2 min | 1 s |
| unit and layout tests (ctest, 189 tests) | 1 min | 8 s |
| bin sweep, `make devices` (six corners, two at a time) | | 22 s |
| footer penalty at one point, `make footer-point` (tt and ss) | | 14 s |
| leakage cross-check, `make crosscheck` (two `signoff sim` runs and three second decks) | 3 min with the studies | 18 s |
| signoff run, whole (one cell, bench leakage at tt and ss, no Liberty, no faults) | 20 min | 9 s |
| characterisation | 11 min | not built |
| block flow | 8 min | not built |
| studies (leakage, sneak) | 3 min | not built |
| total | 49 min | 126 s |

The packages were already on the machine in this run, so 1 s covers only the check that each package of scripts/debian-packages is present. A fresh machine also downloads and installs them, which this run did not measure. Each ngspice run loads the kit's models in about 6 s, which sets most of the three middle steps.
