# CI budget

CI must finish within 60 minutes on 2 cores, and the plan's budget for the whole library is 49 minutes. The figures below come from one run of `.ci/run` on a clean clone of commit a34b4df, pinned with `CI=true taskset -c 0,1 bash .ci/run`, which took 509 s (8.5 min). Each step of .ci/run and of `make check` prints its wall time and the CPU time of all it ran (scripts/lap), so CPU seconds are core-seconds and a step that keeps both cores busy shows about twice its wall time.

| step | wall, s | CPU, s |
|---|---|---|
| packages (already installed, so only the check that each is present) | 0 | 0 |
| tool build (CMake, 2 jobs) | 150 | 291 |
| layouts and extraction (two cells and their kit cells) | 3 | 5 |
| characterisation (`make`, two cells at tt, ss and ff, two at a time) | 103 | 177 |
| unit and layout tests (334) | 24 | 39 |
| bin sweep (`make devices`, six corners) | 40 | 79 |
| footer point (`make footer-point`, two cells at tt and ss) | 34 | 60 |
| parity chain and its OpenSTA run (tt and ss) | 23 | 43 |
| second check (rc_invf_1 at tt and ss) | 30 | 58 |
| `signoff run`, drawn checks, models at tt, ss and ff, benches leakage and footer_delay at tt and ss | 63 | 116 |
| footer check (reads only) | 5 | 6 |
| leakage cross-check (three decks) | 28 | 30 |
| total, with make's own steps | 509 | 909 |

The same command took 2008 s on a clean clone of commit 4bebb3a (characterisation 646 s, `make check` 1189 s), and 1362 s on one of commit ee3f6b1 with other runs sharing the machine (tool build 121 s, characterisation 482 s, `make check` 753 s).

## Characterisation per cell and corner

Each characterisation prints the CPU time of its ngspice run.

| cell | tt, s | ss, s | ff, s |
|---|---|---|---|
| rc_invf_1 | 17.2 | 16.3 | 15.1 |
| rc_xor2f_1 | 42.4 | 38.6 | 41.9 |

rc_xor2f_1 at tt took 312 s of CPU with the tool of commit ee3f6b1 and 59.6 s with the tool of commit 68ed589, whose steps are those of this run, run side by side on two cores of an idle machine, so a cell at a corner now costs about a fifth of what it did. CPU time on this machine varies by about 20% from run to run (rc_xor2f_1 at tt read 50.1 s, 61.6 s and 42.1 s in three earlier pinned runs), so the figures are good to that.

A cell's cost is close to 6 s to load the models and a number of seconds for each load run, one input toggled with its other inputs held at one state over the 49 grid points. rc_xor2f_1 has six load runs and twelve capacitance runs, so 6 s a load run covers both. rc_invf_1 has three load runs and two held runs at under 4 s each.

## Benches

| bench | where it runs | CPU, s |
|---|---|---|
| footer_delay, the shorted copy of rc_invf_1 (tt, ss) | signoff | 7, 8 |
| footer_delay, the shorted copy of rc_xor2f_1 (tt, ss) | signoff | 20, 20 |
| leakage, every cell and kit cell in one operating point (tt, ss) | signoff | part of the 61 s below |
| drawn checks, logic, Liberty and arcs of both cells at three corners | signoff | 61 with the leakage bench |
| footer point, both cells at tt and ss | `make check` | 60 |
| parity chain | `make check` | 43 |
| second check | `make check` | 58 |
| bin sweep | `make check` | 79 |
| leakage cross-check | `make check` | 30 |

The footed grids are the characteriser's own, read back, so no bench simulates them again, and `make footer-check` reads all it compares. Signoff printed its checks' wall times in this run as drc 12 s, abutment 40 s, spec (its benches) 43 s, logic 54 s and arcs 57 s, running side by side.

## Projection for the whole library

The plan has twelve cells, the routed block and four faults. Each line below scales a figure of this run by what the plan adds. Where nothing is built yet to measure, the line says what it rests on.

| step | basis | wall on 2 cores, s |
|---|---|---|
| packages on a fresh machine | seven Debian packages, not measured | 60 |
| tool build | this run, and 15% more for ten more generators and their tests | 175 |
| layouts and extraction | 1 s a cell, twelve cells and nine kit cells | 20 |
| characterisation | 54 load runs at three corners at 6 s each, and 6 s to load the models for each cell and corner, 1188 s of CPU | 594 |
| unit and layout tests | this run and half again | 35 |
| bin sweep, parity chain, second check, cross-check | this run, none grows with the cells | 121 |
| footer point | 6 s of CPU a pair of edges and corner, 18 pairs at two corners side by side | 108 |
| footer check | this run, for five footed cells | 13 |
| signoff: drawn checks, logic, Liberty, arcs, leakage | 30.5 s of CPU a cell, twelve cells | 183 |
| signoff: bench footer_delay | 4 s of CPU a data run, 18 runs at tt and ss, and 6 s to load the models for each of five cells and two corners, 204 s of CPU | 102 |
| signoff: benches isolo, isohi, lsbuf, lsiso, swf, swf_shared and mux2_leak | about 46 runs of about 8 s each, mostly the model load, not measured | 184 |
| signoff: mismatch rows of the two shifters | 30 samples each at 8 s a sample, not measured | 240 |
| signoff: four faults | a fresh build of the tool alone (81 s on 2 cores, 158 s of CPU, measured on a clean clone), with layouts, extraction and the one check each fails, about 200 s of CPU each | 400 |
| signoff: routed block, DRC and LVS | not measured | 120 |
| block flow | OpenROAD-flow-scripts took 281 s, pinned to 2 cores, on its own small design gcd (222 hd cells after synthesis); our block has fewer cells and adds the VDDH strap | 300 |
| studies, leakage and sneak paths | the leakage study is one run at tt and ss like bench leakage, the checker is our C++, not measured | 60 |
| total | | 2715 s, 45.3 min |

The load runs of the cells to come are counted from their logic as the characteriser plans them: rc_mux2fh_1 14 (six data runs and eight sleep runs, one for each input state), rc_a21oif_1 15, rc_nand2f_1 5, rc_isolo_1, rc_isohi_1 and rc_lsiso_lh_1 2 each, rc_nand2v_1 2, rc_lsbuf_lh_1, rc_invv_1 and rc_swf_4 1 each, with rc_invf_1's 3 and rc_xor2f_1's 6. The footed cells' data runs, which bench footer_delay shorts, are 1, 4, 6, 2 and 5 for rc_invf_1, rc_xor2f_1, rc_mux2fh_1, rc_nand2f_1 and rc_a21oif_1, and their one-point edge pairs are the same counts.

The projection is under 50 minutes, and six of its lines rest on no run of ours or on one of another design: the packages, the benches and mismatch rows still to come, the routed block's checks, its flow and the studies. The faults are measured only as far as their build, and they are the largest lever left. Each configures a fresh CMake tree in its copy, which compiles every source again for the one generator it patches, and compiling through ccache would bring each build down to that one file. The budget is redone when the first of those parts lands.
