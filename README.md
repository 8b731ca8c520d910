# rung-clamp

rung-clamp is a SKY130 standard-cell library that puts the sleep transistor inside each gate, after the distributed MTCMOS method of "A Leakage Reduction Methodology for Distributed MTCMOS" (Sections II and III). The cells are drawn in 2.72 um rows on the unithd site and abut sky130_fd_sc_hd, so a power-gated region is a set of rung-clamp cells placed among hd cells on the same rails.

Gated logic uses nfet_01v8_lvt and pfet_01v8 for speed, with an nfet_01v8 footer between the cell's own virtual ground and VGND. The footer is driven by SLEEP_B, which is high while the region is awake. Asleep, rc_invf_1 still pulls its output high when its pfet conducts and leaves it floating otherwise. rc_xor2f_1 holds its output at VPWR in every state asleep through a pfet clamp gated by SLEEP_B, because its inner NOR output would otherwise keep X driven for some inputs and not others. rc_mux2fh_1 has a pfet_01v8_hvt header beside its footer, driven by SLEEP (high while asleep), and its output floats in every state asleep. The Verilog model and the Liberty function say exactly what each cell does.

## Cells

| cell | function (awake) | asleep | sleep device | nearest kit cell | area |
|---|---|---|---|---|---|
| rc_invf_1 | Y = !A | Y high for A = 0, floating for A = 1 | nfet_01v8 footer, five fingers of 0.42/0.18 um | sky130_fd_sc_hd__inv_1 (3.75 um2) | 11.26 um2, 9 sites |
| rc_xor2f_1 | X = A ^ B | X held high by a clamp | nfet_01v8 footer, nine fingers of 0.42/0.15 um | sky130_fd_sc_hd__xor2_1 (8.76 um2) | 23.77 um2, 19 sites |
| rc_mux2fh_1 | X = S ? A1 : A0 | X floating | nfet_01v8 footer, seven fingers of 0.42/0.15 um, and pfet_01v8_hvt header, six fingers of 0.84/0.25 um | sky130_fd_sc_hd__mux2_1 (11.26 um2) | 28.78 um2, 23 sites |

Areas are the figure CELL.area_um2 of `signoff run`. Every device sits at a point of the bin sweep (doc/device_bins.md), and every footer at a sleep point. doc/cells.md is the datasheet: each cell's delay, energy, leakage asleep and awake, wake-up and footer penalty beside its kit cell from the same decks, and the rules a user must keep. The other cells of the plan are listed in signoff/pending until they are drawn.

| port | meaning |
|---|---|
| VPWR, VGND | met1 row rails, as in hd |
| VPB, VNB | nwell and substrate bias |
| SLEEP_B | footer gate (and rc_xor2f_1's clamp gate), high while awake (Liberty's switch_pin) |
| SLEEP | rc_mux2fh_1's header gate, high while asleep, always the complement of SLEEP_B (a switch_pin too) |
| A, B, A0, A1, S, X, Y | data in and out, li1 pins on the kit's li1 tracks |

The A0 and S inputs of rc_mux2fh_1 drive always-on high-Vt inverters, so they must come from always-on logic or through an isolation cell, never straight from a sleeping region.

## Building

On a fresh Debian machine of the project's kind (the SKY130 kit in $PDK_ROOT, Magic, Netgen, KLayout with $PYTHON_EXE, ngspice and `signoff` on the PATH), build the library with

```
make
```

and run the tests and the whole sign-off with

```
make check
```

`make` first installs whatever Debian packages of scripts/debian-packages are missing (as root; another user gets the apt-get line to run) and checks the tools that come with the machine, as .ci/run does with the same list. It then builds the `rungclamp` tool with CMake, draws every cell into build/gds, build/mag and build/lef, extracts the cells and their kit cells into build/extracted with `signoff extract`, and characterises them into build/lib (Liberty at tt, ss and ff) and build/verilog (models with delays from the tt tables). The C++ reads the limits file with toml++ (Debian's libtomlplusplus-dev). `make views` copies the rebuilt LEF, Liberty and Verilog into lef/, lib/ and verilog/, where sign-off holds each equal to the rebuilt one.

`make check` runs the unit and layout tests with ctest, the bin sweep (`make devices`), the footer penalty at one point (`make footer-point`, tt and ss side by side), the parity chain of rc_xor2f_1 with its footers against shorted ones and timed again by OpenSTA (`make parity-chain`), the second simulation of the Liberty figures that signoff does not simulate (`make second-check`, rc_invf_1 and rc_mux2fh_1), the held-state arcs of rc_xor2f_1 against the committed tt library (`make held-state`), prints the open items of signoff/pending, and runs `signoff run signoff/rung_clamp.toml`. It then reads the bench runs that signoff leaves in build/signoff/rung_clamp/spec: the grid's footer penalty at one point against the one-point deck (`make footer-check`), the leakage cross-check (`make crosscheck`) and the second simulation of bench mux2_leak's Rule 1 state at tt (`make mux2-crosscheck`, doc/characterisation.md). Each step prints its wall and CPU time (scripts/lap), and so does each step of .ci/run, which does the same on a clean clone. doc/ci_budget.md keeps the figures of one such run.

Every ngspice deck we write sets `num_threads=1` at the top of its control block, because ngspice takes its thread count from that variable (default 2) and ignores OMP_NUM_THREADS, and the runner refuses a deck without it, or with any other count later in the deck. signoff's own runs already take one thread (its run folders' .spiceinit, as in build/signoff/rung_clamp/spice, sets it).

## Device bins

The kit's models are binned by width and length, and off current jumps from one bin to the next. `make devices` sweeps nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_hvt over W = 0.42 to 1.0 um and L = 0.15, 0.18, 0.2 and 0.25 um with their 5 nm neighbours, at all six corners, one ngspice run per corner. It writes off current per um, on current per um at 0.1 V and at vdd, and junction leakage per um2 and per um of drain edge, and fails when the committed doc/device_bins.md differs from the new table (`make device-doc` copies it in).

A sleep device, one that is off while its cell sleeps (an nfet gated by SLEEP_B or a pfet gated by SLEEP), must sit at a sleep point. A point is judged by the worst off current of itself and its neighbours 5 nm away in L and at the next swept width, and at every corner that figure must lie below the off current per um of every low-Vt logic point of its polarity that the schematics draw. Footers (nfet_01v8) are judged against the nfet_01v8_lvt points and headers (pfet_01v8_hvt) against the pfet_01v8 points. A low-Vt device that is on asleep, such as rc_xor2f_1's clamp, is a logic point. Only low-Vt points set the bars. Any other nfet_01v8 or pfet_01v8_hvt, such as the always-on A0 inverter of rc_mux2fh_1, sets none and is held below the bar of its polarity in the same way. `make devices` fails when a drawn sleep device is not at a sleep point, when another high-Vt device is over its bar, and when a polarity with a sleep device or another high-Vt device has no low-Vt logic point. Note that the least leaky logic point of a polarity sets the bar for every cell, so a new low-Vt device at a low-leakage point can take sleep points of that polarity off the list. rc_mux2fh_1's pfet_01v8 fingers of 0.65/0.25 um did so: only pfet_01v8_hvt 0.84/0.25 and 1.00/0.25 um remain header points.

The table names the commit of the run that made it, and `make devices` leaves that line out when it compares a new run with the committed table.

Each schematic's header states the smallest width of each device type with its length, for example

```
* smallest widths: nfet_01v8 0.42 um at L 0.18 um, nfet_01v8_lvt 0.42 um at L 0.18 um, pfet_01v8 0.5 um at L 0.25 um
```

A type drawn at more than one L at its smallest width is named once for each L (rc_mux2fh_1 states nfet_01v8 0.42 um at L 0.15 um for its footer and at L 0.18 um for its A0 inverter). The width test holds every device to 0.42 um and L to at least 0.15 um, the start of every model bin. It also runs one ngspice operating point for each (type, W, L) that a schematic uses, because ngspice stops on a size that has no model.

## Characterisation

`rungclamp characterise` reads each extracted netlist and writes a whole Liberty library per corner, with one ngspice process per cell and corner running every grid point, and the cells and corners side by side. Each run is kept in build/characterise/CORNER/CELL with a copy of its netlist, and the benches that need a footed cell's grid read it from there instead of simulating it again. doc/characterisation.md gives the 7 x 7 grid, the measurements, how each transient's step follows its grid point, the sleep attributes (three_state, switch_cell_type fine_grain, the virtual ground as an internal_ground pg_pin) and how the Verilog delays are chosen. Each Verilog model's comments name the table entry of each delay.

`make step-check` characterises every cell again at tt and ss with the fine fixed steps of the first release and lists every table entry that moved by 1% or more (delays and transitions also by 0.5 ps or more). It costs as much as the old characterisation, so CI does not run it. `make step-doc` copies its last list of misses to doc/step_check.txt, and doc/characterisation.md sums it up.

## Footer penalty

Bench footer_delay (`build/cmake/rungclamp footer-delay rc_invf_1 rc_xor2f_1 rc_mux2fh_1 --characterised build/characterise`, run by signoff) compares each footed cell's awake arcs with the same extracted netlist with its sleep devices shorted, over the characterisation grid at tt and ss, and prints the largest penalty (the row's slowest transition) and the mean over every grid point and side state where the reference delay is at least 20 ps. The footed grid is read from the characteriser's run, which must be of the same deck and of a netlist whose subcircuit equals the one signoff extracted, and only the shorted copy is simulated. Both therefore use the characteriser's model lines rather than signoff's header, and the bench fails unless signoff's corner has the limits file's process, vdd and temperature. Any other line that signoff puts in its header, such as an option, is not seen by this bench (design review B7). Each cell prints its two figures under its own name and under the names of the rows, so signoff judges one value per cell. The reference is derived by one rule: every sleep device, an nfet gated by SLEEP_B or a pfet gated by SLEEP, is replaced by a 1 mOhm resistor from drain to source. A device that is on while the cell sleeps stays, such as the output clamp of rc_xor2f_1.

`make footer-point` times the same two netlists and the nearest kit cell of every footed cell in one deck, at tt and ss, with 7.1 fF on the output and straight input edges of 53 ps from 20% to 80%. Every data input rises and falls with the other inputs held at each value that lets the output move, which gives rc_invf_1 two edges and rc_xor2f_1 eight (A with B low and high, B with A low and high). The run prints the delay, output slew and internal energy of each edge, the energy of each input cycle (one rise and one fall together) and their mean, and the slowest edge each way of the output. Each edge gets 2 ns plus the ramp plus 50 ps per fF of load, and each pair of edges runs in a transient of its own from the operating point of its held inputs. The fall then runs once more from the operating point with the pin high, and the slower of its two runs counts, as in the grid. The run fails when an output has not come within 10% of a rail at the end of an edge's window, or when the penalty at this point is already over a row. `make footer-check` reads the tt grids, the footed one from the characteriser and the shorted one from bench footer_delay's run of the last `signoff run`, and the one-point deck that `make footer-point` ran at tt, which simulates the grid's point at 53 ps and 7.1 fF again. It requires, for every edge, the grid's delays there within 2% of the one-point deck's, the footed energy within 10% or 0.2 fJ, and the footed output slew within 10% or 3 ps. Nothing is simulated again, and a run that is missing or not of the same deck fails.

## Second check of the three-state figures

Signoff's arcs check simulates the awake and enable arcs again, but not the disable arcs, the energies of the enable and disable edges or the capacitance of Y with the driver off. `make second-check` characterises rc_invf_1 at tt and ss on a one-point grid (53 ps, 7.1 fF, grid entry (3, 4)) and compares those figures with a deck of our own, written separately from the characteriser:

| figure | second deck |
|---|---|
| disable delay and transition (SLEEP_B falling with A = 1, A rising with SLEEP_B = 0) | Y held at 10% of vdd off its rail by a plain source. From its printed current, taken in the sense it had at the edge, the time that it last falls under 10% of its value there, less the input's 50% crossing, and the time from its last fall under 90% |
| enable and disable energy | Y precharged to the rail the enable leaves by an initial condition, then the enable and the disable edge one window apart. Energy from VPWR and VPB (each on its own source) over the window, less the leakage of the window's last 50 ps, and less the load's C V^2 when Y is charged high |
| Y capacitance, SLEEP_B = 0 and A = 1 | AC at 1 MHz with Y biased at 21 points across the rail, averaged over the swing |

It takes each figure by the characteriser's definition (doc/characterisation.md), so it catches a slip in the characteriser's deck or in reading its output, not a definition that is wrong. A delay must agree within 5% or 2 ps, a transition within 10% or 3 ps, an energy within 15% or 0.1 fJ and the capacitance within 10%, so a factor of 2 or a swapped edge fails. A missing figure, a failed run or an unreadable waveform fails too. Note that the capacitance depends on time scale. At 1 MHz the virtual ground follows Y through the logic nfet further up than in the characteriser's ramp, so the deck reads 6% (tt) to 9% (ss) more, and at 100 MHz within 1%. Most of a SLEEP_B edge's energy flows in VPB, which the characteriser ties to VPWR as the taps do, and the check prints that part for each edge.

rc_mux2fh_1 gets the same check at tt. Its sleep pair (SLEEP and SLEEP_B, one edge with mirrored ramps) wakes and sleeps in two data states that differ in S alone, A0 = 0 and A1 = 1, so X goes to 0 in one and to 1 in the other:

| figure | second deck |
|---|---|
| disable delay and transition, X from 0 and from 1 to Z | X held at 10% or 90% of vdd, read as for rc_invf_1 |
| enable delay and transition, X from Z to 0 and to 1 | the cell awake, asleep at 0.5 ns, X pulled to the other rail through a switch from 1 ns and let go at the edge at 3 ns, 7.1 fF, first crossings after the edge |
| enable and disable energy of both states | as for rc_invf_1, over the wake-up and the sleep edge one window apart |
| X rise and fall capacitance with the driver off, the largest state of each | X driven by an ideal source up and down with 100 ps edges in each of the eight states asleep, charge over each swing |

X of the MUX2 shares charge with a virtual rail asleep, so its wake-up depends on the sleep and the pull before the edge, and the second deck repeats the characteriser's sequence with sources and a switch of its own. From an initial condition on X alone, the wake-up to X low came out 7% slower. X's capacitance is taken as a swing rather than by AC, because the virtual rail behind the output device keeps its charge, so the rising and falling charges differ (8.05 fF and 5.42 fF at tt) and neither equals the small-signal figure. On the drawn cell at tt the wake-up delays are 72.2 ps to 0 and 217.2 ps to 1, so a swapped edge fails by far, and so do the two capacitances swapped. The two wake-up energies (31.2 fJ and 30.1 fJ) lie within 4% of each other, so a swap of those alone would pass.

## Held-state arcs

A state held for a microsecond is ordinary in use, and a node that floats in it drifts for that long, so the characteriser times each return edge from the operating point of its state as well (doc/characterisation.md). `rungclamp held-state` checks this with a deck of its own. It times chosen edges of one cell at one slew and load, each in a transient that starts from the DC operating point of the inputs before the edge, with a fixed step of at most 1 ps. An edge is written as the moving pin, rise or fall, and every other input at 0 or 1 (`"B fall A=1 SLEEP_B=1"`). The partner of a sleep pair is not named, because it moves the other way with its pin. The tool finds the edge's timing group by its `when`, as the characteriser groups the toggles, and reads the entry of that group's delay and transition tables at the slew and load, which must lie on the table's grid. It reads the Liberty file itself and stops on a file in other units than 1 ns and 1 pF or of another corner. Delay and transition must each agree within 5% or 2 ps of the simulated value, and a missing table or measure, a failed run or an output that has not come within 10% of its rail by the end of the window fails too.

`make held-state` runs the two edges of rc_xor2f_1 where this matters, at tt, 10 ps and 0.5 fF, on the extracted netlist against lib/rung_clamp__tt.lib. With A = B = 1 held, the node between the AOI21's parallel pfets and its series pfet leaks down to 0.37 V, and X cannot rise until the pfets have charged it again.

| edge | X rise delay, library | X rise delay, held state |
|---|---|---|
| B falls with A = 1 | 167.2 ps | 167.3 ps |
| A falls with B = 1 | 207.2 ps | 207.3 ps |

The transitions agree within 0.1 ps.

## Sign-off

The project needs the `signoff` command, which judges what we build: DRC with the kit's KLayout deck and Magic's full rules, abutment with kit cells, LVS, extraction, LEF, originality, the logic of the Verilog model, our own benches against the specification rows, and the Liberty models, which it reads with OpenSTA and Yosys and simulates again at sample points. Only a last line of SIGNOFF PASS is signed off. While signoff/pending holds a row the last line is SIGNOFF OPEN, which exits 0 but is not a sign-off, and no release is cut.

signoff/rung_clamp.limits.toml holds the corners and every specification row of the library, and doc/design_review.rst keeps the design review with the test or run that covers each case.

## Leakage bench

Bench leakage (benches/leakage.sp) puts every cell with a sleep device through every input state, asleep (SLEEP_B = 0, and SLEEP = 1 where the cell has it) and awake, beside every input state of its nearest kit cell, in one operating point. Each state is its own instance with its own VPWR and VPB sources, and its leakage is vdd times the current out of both. A sleeping output has no load, so it floats unless a clamp holds it. The bench prints every state in pW, the voltages of the output and the virtual ground (vgndv) in each sleep state, and the figures of the leakage rows once for each cell, so signoff judges each cell's value:

| figure | meaning |
|---|---|
| leakage.sleep_kit_ratio | worst sleep state over the kit cell's worst state |
| leakage.awake_kit_ratio | worst awake state over the kit cell's worst state |
| leakage.active_sleep_ratio | mean awake over mean sleep, every input state |

Each cell has its own block of instances and lines in the deck, and a new cell adds one. rc_invf_1 stands beside sky130_fd_sc_hd__inv_1 in states a0 and a1, rc_xor2f_1 beside sky130_fd_sc_hd__xor2_1 in states a0b0 to a1b1, and rc_mux2fh_1 beside sky130_fd_sc_hd__mux2_1 in its eight data states, asleep with SLEEP high and SLEEP_B low and awake the other way round. rc_xor2f_1 also prints its NOR output in each sleep state, and its X sits at VPWR there, held by the clamp. The unit test LeakageBench fails when a cell with a sleep device lacks any of its input states, asleep or awake, in the deck. `signoff sim signoff/rung_clamp.toml leakage --corner tt` runs the bench alone.

`make crosscheck` holds the bench's runs from the last `signoff run` (build/signoff/rung_clamp/spec/leakage/CORNER/run.log), where each row is judged at its own corners, against a second simulation of bare devices in three states. The cells of the bench's netlist (cells.spice beside the log) must equal the extracted ones, so a run left from before the last extraction fails. With A = 1 asleep at ss, the second deck holds each footer finger of rc_invf_1 (w and l only, with the speck of diffusion that the bin sweep gives bare devices) at the V(vgndv) that the bench found, and the area and sidewall junction of every n diffusion on Y and vgndv at its node's voltage. A diffusion is simulated as its own device's model with drain, gate and source at that voltage and the body at 0 V, less the same device with no diffusion. The subtraction also removes the junction along the gate edge, which each footer finger keeps in its bare device. The logic nfet has no bare device in the deck, so the junctions along its two gate edges are left out. A one-off measurement at ss put them at 0.11 pW beside the 6.03 pW of the deck.

With A = 0 at ss, the nfet of sky130_fd_sc_hd__inv_1 is off with Y at vdd. The second deck holds that nfet bare with vdd across and the n junction of its drain on Y at vdd, built as above. Its pfet is on, and the pfet's drain on Y sits at vdd like the n-well, so the pfet is left out. With A = 1 awake at tt, the second deck holds the bare pfets of rc_invf_1 with the full supply across. The bench figure must lie within a factor of 1.5 of the second one either way, with both edges passing, so a bench figure off by a factor of 2 fails.

Before any deck runs, `rungclamp crosscheck` recomputes every summary line of the bench log from the states printed beside it: the worst and mean of the sleep states and of the awake states of every cell in the log, the worst state of the kit cell, and the three ratios. The kit cell must show exactly the input states of the cell. Each ratio must be printed once for each cell in the log, and one of those values must agree with the states of rc_invf_1 and inv_1. A line that is missing or differs by more than one part in 1e9 fails.

## Row template

Cells are 2.72 um high on the unithd site, with met1 rails 0.48 um wide centred on y = 0 (VGND) and y = 2.72 um (VPWR), li1 rails under them, and the nwell from y = 1.305 to 2.91 um, 0.19 um past each side, as in hd. Pins are li1, centred on the kit's li1 tracks (x = 0.23 + 0.46k, y = 0.17 + 0.34k um).

hd cells carry hvtp from y = 1.25 um to their top edge, so that the flipped row above completes the band. Our gated cells use pfet_01v8 for speed, which must stay 0.18 um clear of hvtp. We keep the band only over the top 0.38 um, across the whole cell, and end every pfet_01v8 below y = 2.16 um. A slot in the band that reaches the top edge fails against flipped cells in the row above at some placements, so there is none. lvtn stays 0.19 um inside every cell edge and 0.38 um from any hvtp, including the band of the cells beside, above and below. The kit's decks do not check these implant rules, so the generators' pre-check does.

## Layout tool

`rungclamp` is C++17 with Boost.Polygon for merges and GoogleTest for unit tests. Coordinates are integer nanometres.

| folder | contents |
|---|---|
| src/geometry | rectangles, cells, Boost.Polygon regions and the width, spacing, cut and grid pre-checks |
| src/kit | SKY130 layer map, Magic types, the row template, rule values for the pre-checks |
| src/devices | MOS stacks, contacts, rails and well bands |
| src/cells | one generator per cell |
| src/writers | GDS, Magic .mag and LEF writers |
| src/spice | flat SPICE reader |
| src/characterise | the characteriser: corners, decks, ngspice runs, Liberty and Verilog writers, a Liberty reader |
| src/benches | the benches and studies: bin sweep, schematic widths, footer penalty and footer point, parity chain and its OpenSTA run, leakage cross-check, second check, held-state arcs, step check |

```
build/cmake/rungclamp layout rc_invf_1 --out build
```

writes build/gds/rc_invf_1.gds, build/mag/rc_invf_1.mag and build/lef/rc_invf_1.lef. The pre-checks stop a generator early and are not sign-off.
