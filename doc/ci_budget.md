# CI budget

CI must finish within 60 minutes on 2 cores. The figures below come from one run of `.ci/run` on a clean clone of commit ee9ede4, pinned with `CI=true taskset -c 0,1 bash .ci/run`, using the step times that .ci/run prints. The plan's budgets are estimates for the whole library, and a step that is not built yet has no time.

| step | budget on 2 cores | measured |
|---|---|---|
| packages | 4 min with the build | 5 s |
| tool build (CMake, 2 jobs) | | 65 s |
| layouts and extraction | 2 min | 3 s |
| unit and layout tests (ctest, 105 tests) | 1 min | 3 s |
| signoff run, whole (one cell, no Liberty, no benches, no faults) | 20 min | 17 s |
| characterisation | 11 min | not built |
| block flow | 8 min | not built |
| studies (leakage, sneak) | 3 min | not built |
| total | 49 min | 93 s |

The packages were already on the machine in this run, so 5 s covers only `apt-get update` and the check that each package is present. A fresh machine also downloads and installs cmake, g++, make, libboost-dev and libgtest-dev, which this run did not measure. The signoff figure is the rest of `make check` after ctest, and includes the drawn checks of rc_invf_1 and its logic check at six corners.

The leakage cross-check came after that run. `make crosscheck` took 16 s on its own, pinned the same way at commit f41e2cc with the tool already built. That covers the layout and extraction check, two `signoff sim` runs of bench leakage and two second decks, each of which loads the kit's models. `make check` runs it between ctest and the signoff run, and the signoff run now also runs bench leakage at tt and ss.
