# rung-clamp

rung-clamp is a SKY130 standard-cell library that puts the sleep transistor inside each gate, after the distributed MTCMOS method of "A Leakage Reduction Methodology for Distributed MTCMOS" (Sections II and III). The cells are drawn in 2.72 um rows on the unithd site and abut sky130_fd_sc_hd, so a power-gated region is a set of rung-clamp cells placed among hd cells on the same rails.

Gated logic uses nfet_01v8_lvt and pfet_01v8 for speed, with an nfet_01v8 footer between the cell's own virtual ground and VGND. The footer is driven by SLEEP_B, which is high while the region is awake. Asleep, a footed gate still pulls its output high when its pull-up conducts and leaves it floating otherwise, and the Verilog model says exactly that.

## Cells

| cell | function (awake) | sleep device | nearest kit cell | area |
|---|---|---|---|---|
| rc_invf_1 | Y = !A | nfet_01v8 footer, four fingers of 0.65 um | sky130_fd_sc_hd__inv_1 (3.75 um2) | 8.76 um2, 7 sites |

Areas are the figure CELL.area_um2 of `signoff run`. rc_invf_1 is 2.3 times the kit's inverter, mostly because its footer is four fingers (2.6 um, five times the 0.515 um logic nfet) on the same strip. Its pfet_01v8 is 0.675 um and its logic nfet_01v8_lvt 0.515 um, against 1.0 um pfet_01v8_hvt and 0.65 um nfet_01v8 in inv_1.

The other cells of the plan are listed in signoff/pending until they are drawn.

| port | meaning |
|---|---|
| VPWR, VGND | met1 row rails, as in hd |
| VPB, VNB | nwell and substrate bias |
| SLEEP_B | footer gate, high while awake |
| A, Y | data in and out, li1 pins on the kit's li1 tracks |

## Building

On a fresh Debian machine of the project's kind (the SKY130 kit in $PDK_ROOT, Magic, Netgen, KLayout with $PYTHON_EXE, ngspice and `signoff` on the PATH), install the build packages and build the library:

```
apt-get install cmake g++ make libboost-dev libgtest-dev
make
```

`make` builds the `rungclamp` tool with CMake, draws every cell into build/gds, build/mag and build/lef, and extracts them into build/extracted with `signoff extract`. `make views` copies the rebuilt LEF into lef/, where sign-off holds it equal to the rebuilt one.

To run the tests and the whole sign-off:

```
make check
```

This runs the unit and layout tests with ctest and the leakage cross-check (`make crosscheck`, below), prints the open items of signoff/pending, and then runs `signoff run signoff/rung_clamp.toml`. .ci/run does the same on a clean clone.

## Sign-off

The project needs the `signoff` command, which judges what we build: DRC with the kit's KLayout deck and Magic's full rules, abutment with kit cells, LVS, extraction, LEF, originality, and later the models and the specification rows. Only a last line of SIGNOFF PASS is signed off. While signoff/pending holds a row the last line is SIGNOFF OPEN, which exits 0 but is not a sign-off, and no release is cut.

signoff/rung_clamp.limits.toml holds the corners and every specification row of the library, and doc/design_review.rst keeps the design review with the test or run that covers each case.

## Leakage bench

Bench leakage (benches/leakage.sp) puts every cell with a sleep device through every input state, asleep (SLEEP_B = 0) and awake, beside every input state of its nearest kit cell, in one operating point. Each state is its own instance with its own VPWR and VPB sources, and its leakage is vdd times the current out of both. A sleeping output has no load and floats. The bench prints every state in pW, the voltages of the output and the virtual ground (vgndv) in each sleep state, and the figures of the leakage rows:

| figure | meaning |
|---|---|
| leakage.sleep_kit_ratio | worst sleep state over the kit cell's worst state |
| leakage.awake_kit_ratio | worst awake state over the kit cell's worst state |
| leakage.active_sleep_ratio | mean awake over mean sleep, every input state |

Each cell has its own block of instances and lines in the deck, and a new cell adds one. `signoff sim signoff/rung_clamp.toml leakage --corner tt` runs the bench alone.

`make crosscheck` holds the bench against a second simulation of the bare devices of rc_invf_1. With A = 1 asleep at ss, the second deck holds each footer finger (w and l only) at the V(vgndv) that the bench found, and every n diffusion on Y and vgndv at its node's voltage. A diffusion is simulated as its own device's model with drain, gate and source at that voltage and the body at 0 V, less the same device with no diffusion, which leaves the drain junction alone. With A = 1 awake at tt, it holds the bare pfets with the full supply across. The bench figure must lie within a factor of 1.5 of the second one either way, so a bench figure off by a factor of 2 fails.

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
| src/sneak | flat SPICE reader and the schematic width check |

```
build/cmake/rungclamp layout rc_invf_1 --out build
```

writes build/gds/rc_invf_1.gds, build/mag/rc_invf_1.mag and build/lef/rc_invf_1.lef. The pre-checks stop a generator early and are not sign-off.
