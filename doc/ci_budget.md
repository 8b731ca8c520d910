# CI budget

CI must finish within 60 minutes on 2 cores. The whole of `.ci/run` on a clean clone of commit 4bebb3a, pinned with `CI=true taskset -c 0,1 bash .ci/run`, took 2008 s (33 min). The table gives the laps that .ci/run prints. This time `make check` was not split into its targets and timed one at a time, so its parts have no figures of their own. The plan's budgets are estimates for the whole library, and a step that is not built yet has no time.

| step | budget on 2 cores | measured |
|---|---|---|
| packages | 4 min with the build | 1 s |
| tool build (CMake, 2 jobs) | | 168 s |
| layouts and extraction (two cells and their kit cells) | 2 min | 4 s |
| characterisation, `make` (two cells at tt, ss and ff, two at a time, 7 x 7 grids) | 11 min | 646 s |
| `make check`: unit and layout tests (307), `make devices`, footer-point, footer-check, parity-chain, crosscheck, second-check, and the whole signoff run with benches leakage and footer_delay at tt and ss for both cells | 24 min for the tests, the studies and signoff together | 1189 s |
| block flow | 8 min | not built |
| studies (leakage, sneak) | 3 min | not built |
| total | 49 min | 2008 s |

The packages were already on the machine in this run, so the first lap covers only the check that each package of scripts/debian-packages is present. A fresh machine also downloads and installs them, which this run did not measure.

rc_xor2f_1 dominates the time. It has eight data toggles, two SLEEP_B arcs and slow rising edges, and the characterisation window of 150 ps per fF that its pull-up needs into 100 fF makes each of its transients longer. The characterisation went from 69 s for rc_invf_1 alone (commit bbf1b74) to 646 s for both cells, and bench footer_delay and `make footer-check` each characterise rc_xor2f_1 and its shorted copy again over the grid at tt (and footer_delay at ss too). At this rate the plan's twelve cells would pass the 11 minutes given to characterisation. A cell's grid or window may need to follow its drive before the core set is drawn, and the next budget redoes this table.
