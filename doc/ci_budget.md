# CI budget

CI must finish within 60 minutes on 2 cores, and the plan's budget for the whole library is 49 minutes. The figures below come from one run of `.ci/run` on a clean clone of commit 7dc452b, pinned with `CI=true taskset -c 0,1 bash .ci/run`, which took 1468 s (24.5 min). Each step of .ci/run and of `make check` prints its wall time and the CPU time of all it ran (scripts/lap), so CPU seconds are core-seconds and a step that keeps both cores busy shows about twice its wall time.

| step | wall, s | CPU, s |
|---|---|---|
| packages (already installed, so only the check that each is present) | 0 | 0 |
| tool build (CMake, 2 jobs) | 245 | 474 |
| layouts and extraction (three cells and their kit cells) | 5 | 8 |
| characterisation (`make`, three cells at tt, ss and ff, two at a time, the MUX2 first) | 449 | 875 |
| unit and layout tests (404) | 57 | 94 |
| bin sweep (`make devices`, six corners) | 46 | 88 |
| footer point (`make footer-point`, three cells at tt and ss) | 73 | 136 |
| parity chain and its OpenSTA run (tt and ss) | 36 | 67 |
| second check (rc_invf_1 at tt and ss, rc_mux2fh_1 at tt) | 152 | 191 |
| `signoff run`, drawn checks, models at tt, ss and ff, benches leakage, footer_delay and mux2_leak at tt and ss, fault mux2_select_swapped | 341 | 647 |
| footer check (reads only) | 8 | 10 |
| leakage cross-check (three decks) | 36 | 38 |
| MUX2 cross-check (one deck) | 14 | 16 |
| total, with make's own steps | 1468 | |

The same command took 1529 s on a clean clone of commit 1f41925, the commit before, whose characteriser ran the cells in the order given and left the last MUX2 corner running alone (characterisation 567 s). It took 509 s on commit a34b4df, before the MUX2.

## Characterisation per cell and corner

Each characterisation prints the CPU time of its ngspice run.

| cell | tt, s | ss, s | ff, s |
|---|---|---|---|
| rc_invf_1 | 23.4 | 22.2 | 20.4 |
| rc_xor2f_1 | 61.3 | 53.5 | 53.2 |
| rc_mux2fh_1 | 208.7 | 201.9 | 219.2 |

CPU time on this machine varies by about 20% from run to run, so the figures are good to that. A cell's cost is close to 6 s to load the models and a number of seconds for each load run, one input toggled with its other inputs held at one state over the 49 grid points. rc_xor2f_1 has six load runs and twelve capacitance runs, about 8 s a load run with its share of the rest. rc_mux2fh_1 has fourteen load runs, eight of them enable runs of 3 ns more, eight held runs, 40 capacitance runs and sixteen leakage states, about 14.6 s a load run, on a netlist of 25 devices.

## Benches

| bench | where it runs | CPU, s |
|---|---|---|
| footer_delay, the shorted copies of rc_invf_1, rc_xor2f_1 and rc_mux2fh_1 (tt; ss) | signoff | 11, 31, 48; 12, 34, 50 |
| mux2_leak, one operating point (tt, ss) | signoff | 3, 2 |
| leakage, every cell and kit cell in one operating point (tt, ss) | signoff | part of signoff's 647 s |
| fault mux2_select_swapped, a fresh tool build in signoff's copy, the layout and lvs | signoff | 142 s wall |
| footer point, three cells at tt and ss | `make check` | 136 |
| second check | `make check` | 191 |

The footed grids are the characteriser's own, read back, so no bench simulates them again, and `make footer-check` reads all it compares. Signoff printed its checks' wall times in this run as drc 14 s, abutment 120 s, spec (its benches) 136 s, faults 142 s, arcs 189 s and logic 190 s, running side by side.

## Projection for the whole library

The plan has twelve cells, the routed block and four faults. Each line below scales a figure of this run by what the plan adds. Where nothing is built yet to measure, the line says what it rests on.

| step | basis | wall on 2 cores, s |
|---|---|---|
| packages on a fresh machine | seven Debian packages, not measured | 60 |
| tool build | this run, and 15% more for nine more generators and their tests | 280 |
| layouts and extraction | 1 s a cell, twelve cells and nine kit cells | 20 |
| characterisation | this run's 288 s of CPU a corner for three cells, and 8.3 s a load run and 6 s a cell for the nine to come (42 load runs), 602 s a corner and 1806 s at three corners | 903 |
| unit and layout tests | this run and a third again | 75 |
| bin sweep, parity chain, cross-checks | this run, none grows with the cells, and a little for the isolation and shifter benches' checks | 150 |
| second check | this run | 152 |
| footer point | this run's 22 edges, 36 edges for five footed cells | 120 |
| footer check | this run, for five footed cells | 13 |
| signoff: drawn checks, logic, Liberty, arcs, leakage, footer_delay, mux2_leak | this run's 647 s of CPU less the fault's, scaled by the characterisation CPU (2.1 times) | 390 |
| signoff: benches isolo, isohi, lsbuf, lsiso, swf and swf_shared | about 40 runs of about 8 s each, mostly the model load, not measured | 160 |
| signoff: mismatch rows of the two shifters | 30 samples each at 8 s a sample, not measured | 240 |
| signoff: four faults | this run's fault, 142 s of wall each, most of it a fresh build of the tool | 570 |
| signoff: routed block, DRC and LVS | not measured | 120 |
| block flow | OpenROAD-flow-scripts took 281 s, pinned to 2 cores, on its own small design gcd (222 hd cells after synthesis); our block has fewer cells and adds the VDDH strap | 300 |
| studies, leakage and sneak paths | the leakage study is one run at tt and ss like bench leakage, the checker is our C++, not measured | 60 |
| total | | 3613 s, 60.2 min |

The projection has grown from 45.3 to 60.2 minutes, past the plan's 49 and at the 60 that CI allows, because the MUX2 costs 2.3 times a corner what the projection allowed it (210 s against 90 s of CPU) and a fault costs 142 s of wall rather than 100. Six lines rest on no run of ours or on one of another design: the packages, the benches and mismatch rows still to come, the routed block's checks, its flow and the studies. Signoff's abutment took 120 s for three cells and will grow with the pairs of cells, which no line above counts. The levers, largest first: the faults, which each compile every source again for the one generator they patch and could compile through ccache; the MUX2's 40 capacitance runs and eight enable runs of 3 ns; and the abutment pairs. The budget is redone when the next of these parts lands.
