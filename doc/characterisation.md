# Characterisation

`rungclamp characterise` turns each extracted netlist (build/extracted/CELL.spice, from `signoff extract`) into Liberty at tt, ss and ff and a Verilog model with delays. Every cell and corner is one ngspice process with gmin = 1e-15, and every grid point of that cell is a `tran` inside one control block, so the models load once. The control block starts with `set num_threads=1`, because ngspice otherwise runs two threads whatever OMP_NUM_THREADS says. The processes run side by side, as many as `--jobs` (the Makefile's JOBS), each in build/characterise/CORNER/CELL with a copy of its netlist, which the deck includes by a name in that folder. The benches that need a footed cell's grid read that run back, and they accept it only when its deck is the one they would write and its copy of the cell's subcircuit equals their own netlist's. No library is written unless every cell has characterised at every corner asked for, and a run first removes the libraries it will write (and with tt the Verilog), so nothing stale or partial is left in build/lib or build/verilog.

The arcs come from the cell's logic, which its generator states as Liberty expressions (src/cells). For rc_invf_1 that is function "!A" and three_state "!SLEEP_B & A". Every input edge that changes the output, with the other inputs held at each legal state, is a toggle, and toggles are grouped into timing groups by pin, type (combinational, three_state_enable, three_state_disable) and sense. A group's `when` is what its side states share. rc_invf_1 has five groups:

| related pin | type | sense | when | tables |
|---|---|---|---|---|
| A | combinational | negative | SLEEP_B | cell_rise, cell_fall, both transitions |
| A | three_state_enable | negative | !SLEEP_B | cell_rise, rise_transition (Y from Z to 1) |
| A | three_state_disable | positive | !SLEEP_B | cell_fall, fall_transition (Y from 1 to Z) |
| SLEEP_B | three_state_enable | positive | A | cell_fall, fall_transition (the wake-up, Y from Z to 0) |
| SLEEP_B | three_state_disable | negative | A | cell_rise, rise_transition (Y from 0 to Z) |

Where a `when` allows more than one side state, each table entry takes the side state with the largest delay at that grid point, and the slew and energy of that entry come from the same state.

### Legal pairs

Two inputs that the cell's `legal` holds at complements in every state switch as one edge. rc_mux2fh_1 has SLEEP on its header and SLEEP_B on its footer, with legal "SLEEP ^ SLEEP_B", so every deck that moves SLEEP_B moves SLEEP the other way with the same ramp. A pair's edges are named after the footer's switch pin (or, in a pair without one, the pin first in port order), so the arcs are related to SLEEP_B, their `when` leaves SLEEP out, and no arc is related to SLEEP. A toggle of one pin of a pair alone, or one that starts or ends in a state that `legal` refuses, is an error.

An enable or disable group is split by the rail the output is driven to, so that its power group holds one wake-up and one sleep edge. X of rc_mux2fh_1 floats in every state asleep, and the enables that drive it to one rail share no literal, so the MUX2 has an enable and a disable group for each of its eight data states beside its four awake groups:

| related pin | type | sense | when | tables |
|---|---|---|---|---|
| A0 | combinational | positive | !S&!SLEEP&SLEEP_B | both edges, the slowest of A1 = 0 and 1 |
| A1 | combinational | positive | S&!SLEEP&SLEEP_B | both edges, the slowest of A0 = 0 and 1 |
| S | combinational | positive | !A0&A1&!SLEEP&SLEEP_B | both edges |
| S | combinational | negative | A0&!A1&!SLEEP&SLEEP_B | both edges |
| SLEEP_B | three_state_enable | positive | each data state, such as !A0&A1&!S | cell_fall (X from Z to 0) where X = 0 awake, else cell_rise |
| SLEEP_B | three_state_disable | negative | each data state | cell_rise (0 to Z) where X = 0 awake, else cell_fall (1 to Z) |

Signoff's liberty and arcs checks take the pair in this form. With the cell's `legal` in its configuration it moves SLEEP with SLEEP_B, and it asks for no arc from SLEEP (a scratch configuration of kind models on the schematic, `signoff run --only logic,liberty,arcs` at tt, ss and ff on the Liberty of commit 379d81d).

## Grid

| index | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| input slew, ps | 10 | 23 | 53 | 122 | 282 | 650 | 1500 |
| load, fF | 0.5 | 1.2 | 2.9 | 7.1 | 17 | 41 | 100 |

The slews are the kit's own index, because a cell in a row is driven by hd cells as often as by ours. The loads are spaced by a factor of 2.42 from 0.5 fF up to the load at which rc_invf_1's output rises in about 1.5 ns from 20% to 80% at tt, the kit's max_transition (1.46 ns at 100 fF with a 10 ps input in lib/rung_clamp__tt.lib), which is also the max_capacitance that Liberty gives Y. A drive-2 cell will get the same slews and twice the loads.

## Measurements

Thresholds are the kit's: delay from the input's 50% to the output's 50%, slew from 20% to 80%. The input is a straight ramp whose full swing takes the slew divided by 0.6. The first edge comes at 200 ps, after the operating point, and each edge gets a window of 2 ns plus the ramp plus 150 ps per fF of load, so the window follows both the input edge and the slowest output edge we draw (rc_xor2f_1's series pull-up). The output must lie within 10% of its rail at the end of the window, or the run fails.

Each load run toggles its input twice, so the second edge comes one window after the edge that set its state, and a node that floats in that state may not have settled by then. So the second edge runs once more at every grid point, alone in a transient that starts from the operating point of the state before it, as after a state held for any length of time. The table takes the slower of the two runs, with the slew and energy of that run. The first edge of a run already starts from an operating point. An enable run's second edge leaves the output floating and is not run again.

The held run matters for rc_xor2f_1. With A = B = 1 both AOI21 pull-ups are off, and the node between them and the series pfet (q in the schematic) leaks down towards X through that pfet, from 0.84 V just after the edge to 0.37 V at the operating point at tt. When A or B then falls, q must charge again before X rises, so X rises 12% later at 10 ps and 0.5 fF at tt than one window after the edge. At larger loads the held run matters less, and from 7.1 fF on it adds under 5% to any delay of the three libraries of commit 4c1fd0d. `make held-state` times both edges again from the operating point in a deck of its own and holds them to the tt library (README).

The largest time step of each transient follows its grid point. Let the fastest edge be (5 + 4 C) ps, where C is the load in fF. The step is a third of it, but at least 10 ps and at most two thirds of it, or a 150th of the ramp where that is longer, and never over 100 ps:

| load, fF | 0.5 | 1.2 | 2.9 | 7.1 | 17 | 41 | 100 |
|---|---|---|---|---|---|---|---|
| largest step at 10 ps to 282 ps, ps | 4.7 | 6.5 | 10 | 11.1 | 24.3 | 56.3 | 100 |
| largest step at 650 ps, ps | 7.2 | 7.2 | 10 | 11.1 | 24.3 | 56.3 | 100 |
| largest step at 1500 ps, ps | 16.7 | 16.7 | 16.7 | 16.7 | 24.3 | 56.3 | 100 |

(5 + 4 C) ps lies a little under the fastest 20% to 80% edge that any of our drive-1 outputs makes at that load (6.7 ps at 0.5 fF and 472 ps at 100 fF in the ff library). On a short edge half a picosecond is allowed and two thirds of it is step enough, while on a long edge 1% is allowed, and rc_invf_1's enable edge at 17 fF and 41 fF needed a third (a step of two thirds moved it by 2% against the reference run of the step check). With a slow input the output follows the input instead, and its edge takes about 2% of the ramp (58 ps for a 1500 ps slew into 0.5 fF on rc_xor2f_1). The largest step only bounds the quiet parts of a window. Where the cell's nodes move, ngspice's own error control takes smaller steps, and the deck tightens it with `.option chgtol=1e-18 trtol=1`. The default charge tolerance of 1e-14 C is five times a full swing on 1 fF, so that control otherwise passes any step on a cell's own nodes, and only a small fixed step kept the first release's timing right. The first release used a fiftieth of the ramp everywhere, 1 ps at the fast slews whatever the load, and 50 ps at the slowest slew, which is too coarse there (see the step check below).

Internal energy is the energy drawn from VPWR and VPB (one source, as the taps tie them) over the edge's window, less the leakage current at the window's end times the window, and less C V^2 of the load where the supply charges it from low to high. The leakage current is the mean over the window's last 100 ps, or over its last three largest steps where those are longer, because ngspice's mean needs points inside its span. A single sample, as the first release took, catches the trapezoidal rule's ringing in the supply current. In rc_xor2f_1's tt deck of commit ee3f6b1 it read up to 67 nA at the end of windows whose mean was under 1 nA, which moved an energy by up to 0.37 fJ. An input rise of rc_invf_1 gives back about 2.7 fJ through the pfet gates' coupling to VPWR, so fall_power of A is negative.

An input's capacitance is the charge into it over each edge of a 100 ps input slew divided by vdd, the largest over the side states. A pin of a pair is measured on its own source while its partner moves the other way. A three-state output's capacitance is taken the same way with the driver off (Y of rc_invf_1 with SLEEP_B = 0 and A = 1, X of rc_mux2fh_1 in each of its eight states asleep), the ramp driven into the output through the switch, and each edge takes its largest state. X of the MUX2 reaches a floating virtual rail through whichever output device is on, and that rail keeps its charge, so its two edges differ (8.05 fF rising and 5.42 fF falling at tt, the largest states, as `make second-check` prints them on commit 1f41925). Leakage is an operating point in every legal input state, asleep and awake, with its `when`, as the power drawn from VPWR and VPB.

### Wake-up of rc_mux2fh_1

An enable run drives the output to the rail it will reach, puts the cell to sleep at 0.5 ns, pulls the output to the other rail through a 1 ohm switch from 1.0 ns and lets it go 10 ps before the edge, which comes at 3 ns (design review C2). Delay and transition are taken from the first crossings after the release. A floating X of the MUX2 is tied through the output device that is on to a virtual rail, which the pull charges through it and which keeps that charge when X is let go. So its wake-up depends on what came before the edge, and not only on where X starts. The first enable runs let X go 490 ps before the edge, and with A0 = 1, A1 = 0 and S = 1 at tt X drifted from 1.8 V to 1.07 V in that time, so the table's transition measured the drift (627 ps at 53 ps and 0.5 fF). Letting go at the edge brought every enable arc within signoff's arcs check but one, the wake-up transition of that state at tt and 7.1 fF (53.16 ps in Liberty, 56.21 ps in signoff's run, design review C10). Starting the run asleep from its operating point instead moved ten enable figures outside the check, rc_invf_1's among them. The second check wakes the MUX2 after the same sleep and pull in a deck of its own, because from an initial condition on X alone its wake-up to X low came out 7% slower.

The drawn MUX2 takes 222 s to 249 s of ngspice CPU a corner (`make characterise JOBS=7` on commit 1d5ea8e, three cells and three corners side by side on an 8-core machine), against 63 s to 66 s for rc_xor2f_1 in the same run. It has fourteen load runs, eight of them enable runs of 3 ns more than a data run, eight held runs, 40 capacitance runs, eight of X with the driver off and sixteen leakage states. doc/ci_budget.md gives its share of a CI run on 2 cores.

## Step check

`make step-check` characterises each cell again at tt and ss with the first release's settings (the first edge at 1 ns, a fixed step of a fiftieth of the ramp and ngspice's default error control), reads the characteriser's own runs back, and compares every entry of every delay, transition and energy table and every input capacitance of the two models. A delay or transition may move by less than 1% or less than 0.5 ps, and an energy or capacitance by less than 1%. Every other entry is a miss, and `make step-doc` keeps the last run's list of misses in doc/step_check.txt.

`make step-check` on commit 0eccb59, whose settings are the ones above, moved 392 of 4980 entries past the tolerance:

| cell | corner | entries | delays | transitions | energies | capacitances |
|---|---|---|---|---|---|---|
| rc_invf_1 | tt | 720 | 7 | 26 | 7 | 0 |
| rc_invf_1 | ss | 720 | 4 | 22 | 5 | 0 |
| rc_xor2f_1 | tt | 1770 | 16 | 62 | 111 | 0 |
| rc_xor2f_1 | ss | 1770 | 0 | 46 | 86 | 0 |

Every delay that moved is at the two slowest slews (650 ps and 1500 ps), where the first release stepped 22 ps and 50 ps. The largest is 4.1 ps on rc_xor2f_1's A to X rise at 1500 ps and 0.5 fF (140.1 ps against 136.0 ps). Of the 156 transitions that moved, 145 are at those slews too, up to 13.9 ps (X falling from A at 1500 ps and 1.2 fF at tt, 80.3 ps against 66.4 ps). The other eleven are at the fast slews and move by 0.5 ps to 1.6 ps. Energies move by at most 1.6 fJ (the A to X rise of rc_xor2f_1 at 650 ps and 100 fF at ss, -35.7 fJ against -37.3 fJ). Their misses fall on internal energies that are small beside the edge's supply energy, such as a rising X into 100 fF, whose load takes 324 fJ of the 310 fJ to 350 fJ drawn at tt.

To tell which side is right, the tt decks of both cells were run once more with the first release's window and a step of at most a 50th of (5 + 4 C) ps, the first release's step where that is smaller, and never under 0.2 ps (the reference run, 1023 s of CPU for rc_xor2f_1). Against it, counting each edge and side state at each grid point before the slowest side state is taken:

| cell | edges | first release, delays, transitions, energies off | these settings, delays, transitions, energies off |
|---|---|---|---|
| rc_invf_1 | 294 | 7, 31, 7 | 0, 3, 1 |
| rc_xor2f_1 | 588 | 16, 70, 42 | 0, 0, 34 |

So the delays and transitions that moved in the step check moved towards the reference, and these settings are the closer of the two. The energies off the reference by 1% or more are small ones, none over 0.04 fJ away with these settings. The reference run's decks are not kept in the repository.

## Liberty and Verilog

Each library (build/lib/rung_clamp__CORNER.lib) has the kit's units and thresholds, one operating condition from the corner in signoff/rung_clamp.limits.toml, and pg_pin groups VPWR, VGND, VPB and VNB. A footed cell is a fine-grain switch cell: switch_cell_type fine_grain, switch_pin on SLEEP_B, and its virtual ground as pg_pin VGNDV of pg_type internal_ground with switch_function "!SLEEP_B". Its outputs name VGNDV as their related ground pin. A cell with a header also has its virtual supply as pg_pin VPWRV of pg_type internal_power with switch_function "SLEEP", switch_pin on SLEEP, and VPWRV as its outputs' related power pin. Inputs keep VPWR and VGND. The characteriser and the Liberty writer refuse a header pin without a virtual power, a virtual power without a header pin, and the same for the footer. OpenSTA 3.1 and Yosys read the libraries with no warning, a disable arc included, once it has a transition table beside its delay table. An output's max_capacitance is the load at which one of its transition tables, at any input slew, reaches the largest slew index (1.5 ns), interpolated between grid loads, or the largest grid load when none does, so a timer never reads a table beyond its index. A disable arc's transition is the fall of a held current and does not count. For rc_xor2f_1, whose X rises through two small pfets in series, that is 22.6 fF at tt and 17.7 fF at ss (the libraries of commit 4c1fd0d).

The three libraries are the corners tt (1.80 V, 25 C), ss (1.60 V, 100 C) and ff (1.95 V, -40 C), so no slow corner is characterised below 100 C. At a slow corner the cells' rising outputs are slower cold than at 100 C, so the ss library does not bound their delay at cold slow corners such as sf_cold (sf, 1.80 V, -40 C) or ss at -40 C.

Y of rc_invf_1 and X of rc_mux2fh_1 are three-state, and their Liberty capacitance is taken with the driver off. OpenSTA adds that capacitance to the load of every net they drive, although the delay tables already hold the drain it stands for, and in max analysis it also gives X the slew of the three_state_disable arcs. A timer therefore reads paths through these outputs slower than they run, in min analysis as well as max, so a hold check through them is optimistic.

build/verilog/CELL.v is the hand-written model of cells/CELL/CELL.v with a specify block from the tt tables at slew 122 ps and load 7.1 fF (entry 4, 4). Each path's comment names the table and entry of each delay, and a six-value path (01, 10, 0z, z1, 1z, z0) fills a slot that no arc of its condition makes with a delay of the same path. Delays are written to the picosecond, so a rebuild elsewhere writes the same file. `make views` copies both into lib/ and verilog/, and signoff's [[rebuilt]] holds them to the rebuilt ones.

## Footer penalty

Bench footer_delay compares each footed cell's awake data arcs with the same extracted netlist with its sleep devices shorted, over the same grid, at tt and ss. The footed grid is the characteriser's own run, read back, so it is simulated once per corner, and only the shorted copy is simulated by the bench, with the characteriser's deck and model lines rather than signoff's header (design review B7). The shorted copy is derived by one rule: every sleep device (an nfet gated by SLEEP_B or a pfet gated by SLEEP) becomes a 1 mOhm resistor from its drain to its source, and a device that is on asleep, such as the output clamp of rc_xor2f_1, is kept. At every grid point and side state where the shorted cell's delay is at least 20 ps, the penalty is the footed delay over the shorted one, less one. The bench prints the largest (the slowest transition) and the mean for each cell.

`make footer-point` puts the footed cell, its shorted copy and the nearest kit cell in one deck at entry (3, 4), 53 ps and 7.1 fF. The edges are the awake toggles of the cell's logic with the sleep pin high, a rise and then a fall of one data input for each value of the other inputs that lets the output move. rc_xor2f_1 therefore runs eight edges in four pairs. Each pair is a transient of its own that starts from the operating point of its held inputs, as a load run of the grid does, because a node that floats in one state (the stack node between X and the virtual ground) would otherwise carry charge from the pair before and move an edge's energy by 10%. Each edge is timed from its own start, the output slew from 20% to 80% in the sense the logic gives, and the energy as in the characteriser, less C V^2 of the load where the output rises. A cell that the tool does not register is taken as one inverting data input.

rc_mux2fh_1 has a footer and a header, and both become resistors in its reference, so the penalty prices the two together. Its A0 inverter is high-Vt but gated by A0, not by SLEEP, so it stays as it is.

`make footer-check` reads both grids at tt, the footed one from the characteriser and the shorted one from the bench's run in the last `signoff run`, and compares entry (3, 4) with the one-point deck that `make footer-point` ran at tt. For every edge, matched to the grid by pin, held inputs and sense, the delays must agree within 2%, the footed energy within 10% or 0.2 fJ and the footed output slew within 10% or 3 ps.

## MUX2 sleep current

rc_mux2fh_1 carries the paper's first sneak path ("A Leakage Reduction Methodology for Distributed MTCMOS", Section IV and Rule 1). With A1 = 0 and A0 = 1, the A1 inverter pulls n1 up and the always-on A0 inverter pulls n0 down, and one of the low-Vt transmission gates onto m is off between them. The header is what keeps that gate from seeing the full supply asleep. Bench mux2_leak (`rungclamp mux2-leak`, a command bench of signoff) measures how well it does, at tt and ss.

We call the sleep supply current the current that the cell draws from VPWR and VPB together, its rail and its n-well tie. SLEEP is high and SLEEP_B low, VGND and VNB are at 0 V, and A0, A1 and S are each held at a rail by a source. The source on A0 stands for the always-on driver that the datasheet asks for. The same current returns through VGND and VNB, less what the inputs carry, which is nothing in these models. Bench leakage sums the same two pins and multiplies by vdd. Every instance has its own VPWR and VPB sources, and all of them sit in one operating point.

| instance | netlist | states |
|---|---|---|
| xsleep_STATE | rc_mux2fh_1 as signoff gives it | all eight |
| xkit_STATE | sky130_fd_sc_hd__mux2_1 from build/extracted (`signoff extract`) | all eight |
| xshorted_STATE | rc_mux2fh_1 with its header shorted | Rule 1 (A0 1, A1 0, S 0 and S 1) |
| xprobed_STATE | rc_mux2fh_1 with its header probed | Rule 1 |

States are named as in bench leakage, so a01a10s1 is A0 = 1, A1 = 0, S = 1. The bench prints every state of both cells, and these figures for signoff:

| figure | meaning | row |
|---|---|---|
| leakage_kit_ratio | worst state of rc_mux2fh_1 over the worst state of mux2_1 | mux2_sleep_leakage, at most 2 |
| header_cut_ratio | the larger of the two Rule 1 states' currents, each over the same state of the shorted copy | mux2_header_cut, at most 0.25 |
| sleep_worst_pa, kit_worst_pa | the two worst currents in pA | none |

A header is every pfet gated by SLEEP, and each must lie from VPWR to one virtual supply with its body on VPB. In the shorted copy the header fingers are taken out and one 0 V source ties the virtual supply to VPWR. We do not short them with 1 mOhm resistors, as footer_delay does, because a resistor that small carries a femtoamp as a femtovolt, which is below the rounding of a node at 1.8 V. It moved the shorted Rule 1 current of the schematic at tt from 3.16 pA to 4.28 pA. A netlist with no header, or with a pfet gated by SLEEP anywhere else, fails the bench. The deck sets itl1 = 2000, because a shorted copy whose select node floated (the first drawing, with the select inverter on the virtual rails) needed more than 500 Newton iterations to settle.

The probed copy feeds the headers' VPWR terminals through the 0 V source vheader_channel and their bodies through vheader_body, so the bench prints the header's channel current and body current beside the cell's supply current in each Rule 1 state, and what the rest of the cell draws. The probed copy must draw the cell's current within 1%. A missing or garbled netlist, a failed ngspice run (a warning that gmin or source stepping failed counts), a figure missing, printed twice or not a number, and a sleep, kit or shorted current that is not above 0 all fail the bench. Given `--netlist` and `--corner`, the command also judges both rows and exits 1 on a miss. Under signoff it leaves them to signoff.

`make mux2-crosscheck` checks the bench's run at tt in the state A0 1, A1 0, S 0 against a second simulation. From the node voltages that the bench printed, it finds the supply side of each instance: VPWR and VPB, and every node that an on device (more than vdd / 2 of overdrive) or a short joins to them. Every device with a terminal on each side is placed alone, each terminal on its own source at the bench's voltage, and the currents into its supply-side terminals are added up. Each device whose channel crosses the cut must be off by a margin (under vdd / 4 of overdrive), so the sum does not hang on the last digits of a voltage. The cell with its header, the header's channel and body currents, the shorted copy and mux2_1 in its worst state must each agree with the bench within 5%. The check also holds the run's copies to the extracted netlists, the printed figures to the run's states, the temperature to the corner's and the shorted copy's virtual supply to VPWR. The first version of the bench, with resistors for the short, failed this check by a third at tt.

### Results on the drawn cell

These figures are from `.ci/run` on a clean clone of commit 1f41925, on the netlists that `signoff extract` gives, and `make mux2-crosscheck` passed on the same run in the state A0 1, A1 0, S 0 at tt.

| figure | tt | ss |
|---|---|---|
| rc_mux2fh_1 worst asleep | 0.869 pA (A0 1, A1 1, S 1) | 15.6 pA (A0 1, A1 0, S 1) |
| mux2_1 worst | 6.87 pA (A0 1, A1 1, S 1) | 9.44 pA (A0 0, A1 1, S 1) |
| leakage_kit_ratio | 0.126 | 1.66 |
| A0 1, A1 0, S 0: with the header, shorted | 0.726 pA, 1.09 pA | 14.8 pA, 23.2 pA |
| A0 1, A1 0, S 1: with the header, shorted | 0.852 pA, 1.24 pA | 15.6 pA, 26.6 pA |
| header_cut_ratio | 0.687 (S 1), over the row | 0.637 (S 0), over the row |
| header channel and body, S 0 | 0.0003 pA, 0.045 pA | 0.071 pA, 3.53 pA |
| virtual supply, S 0 | 0.344 V | 1.48 V |

The header passes little of the sleep current, and almost all of that from its body. The rest of the cell draws 0.68 pA at tt in the state A0 1, A1 0, S 0 whether the header is there or shorted. A one-off deck on the same netlist, reading each device's currents, put 0.53 pA of it in the gate-induced drain leakage of the off transmission gate's pfet, which has sb high on its gate and m low, and 0.13 pA in the always-on A0 pfet. Both flow from VPB into the path beyond the header, so the header-cut row at tt is bound by them and not by the header. At ss the junctions of the floating nodes add 11 pA on both sides of the ratio (design review M3 and M4). An earlier drawing, with the select inverter on the virtual rails, met the row at tt (0.188), because its shorted copy half opened a transmission gate through the floating select node.

## Parity chain

"A Leakage Reduction Methodology for Distributed MTCMOS" (Section II, Figs. 3 to 5) tests local sleep devices on the critical path of a 32-bit parity checker. The second input of every XOR on that path is 0, so the path is a buffer chain, and each gate's sleep device is sized so that its slowest transition is less than 20% slower and the mean about 10%. `rungclamp parity-chain` (`make parity-chain`) builds the same path from rc_xor2f_1: eight gates in a chain, each with B at 0 and SLEEP_B high, and the last one loaded by the A input of a ninth gate, as the next level of the tree would load it. The same chain of the copy with every sleep device shorted (the rule of the footer penalty) sits in the same deck on the same input source.

The input is an ideal ramp of 53 ps from 20% to 80% (the grid's third slew). It rises at 1 ns and falls one window later, and each edge gets a window of 2 ns plus the ramp plus 600 ps a stage. Every node of both chains, the ninth gate's output included, must lie within 10% of its new rail at the end of the window, or the run fails. A stage's delay runs from its input's 50% crossing to its output's, and the chain delay is the sum over the eight stages. The penalty of an edge is the footed chain delay over the shorted one, less one. The command prints both chains for both edges with their stage delays, the slowest transition (the edge with the larger penalty) and the mean of the two edges, and it fails when either is over the footer penalty rows of the limits file (20% and 10% at tt and ss). The largest time step is 5 ps. At 10 ps the chain delays moved by less than 0.1%.

With `--liberty` the footed chain is also timed by OpenSTA from our Liberty at one corner, and `make parity-chain` does this with build/lib/rung_clamp__tt.lib at tt. The nine gates are written as structural Verilog, B and SLEEP_B are held by case analysis, the 53 ps edge is the input transition, and there is no wire load. OpenSTA reads a copy of the library with two changes to the chain cell, and the tables themselves are kept as they are.

| change | reason |
|---|---|
| X's capacitance set to 0 | A three-state X carries its capacitance with the driver off, and OpenSTA adds a driver's own pin capacitance to the net it drives, which counts X twice, because its tables already include it. rc_xor2f_1's X is not three-state and has no capacitance, so this change leaves it as it is. |
| only the timing group from A whose `when` holds with B low and SLEEP_B high is kept | OpenSTA honours a `when` under case analysis when it searches for paths, but it still takes the slew of every arc into X as X's slew, the arc from A with B high and the arcs from SLEEP_B included. |

Both mattered for the first drawing of the cell, whose X was three-state. On that schematic's tt library (X at 1.8 fF rising and 53.8 fF falling, and the SLEEP_B enable at 606 ps of X transition), OpenSTA gave 2.15 ns for the rising chain and 5.64 ns for the falling one when it read the library as it stood (a one-off run of the same script at commit 53dfae6). The chain delay of each edge must agree with OpenSTA's within 10%, and so must the 20% to 80% transition at the eighth gate's output. A missing or cut report, a stage that OpenSTA times on the other edge, or an error or warning from OpenSTA fails the check.

The tolerance covers what a table model leaves out. OpenSTA loads each stage with the A capacitance of Liberty (3.83 fF at tt, the charge over a 100 ps edge). In the chain, the next gate's nor node falls while its A rises, so its A input takes more charge on a rising edge and less on a falling one. On the schematic of the first drawing, one gate loaded by a plain 4.38 fF (a one-off run of the tt deck cut down to that gate, commit 53dfae6) came within 0.7% of OpenSTA's first stage, so most of the difference is that load. A factor of 2 fails by far. The two edges' chain delays differ by only 16% at tt, so a swapped edge could pass on delay alone, but their transitions differ by a factor of 4.7, so it fails on the transition.

### Results

The figures come from `.ci/run` on a clean clone of commit 4c1fd0d (`make parity-chain` at tt and ss, and OpenSTA at tt on the Liberty of the same run).

| corner | input edge | footed | shorted | penalty |
|---|---|---|---|---|
| tt | rise | 2708.7 ps | 2708.0 ps | 0.03% |
| tt | fall | 2332.3 ps | 2302.8 ps | 1.28% |
| ss | rise | 3820.4 ps | 3812.3 ps | 0.21% |
| ss | fall | 3334.8 ps | 3283.5 ps | 1.56% |

The slowest transition is the falling edge at both corners, 1.28% at tt and 1.56% at ss, and the mean is 0.65% at tt and 0.89% at ss, far inside the paper's 20% and 10%. A single rc_xor2f_1 over the characterisation grid costs more, 18.8% at its slowest at tt and 1.3% on the mean (bench footer_delay in the same run). The grid's worst point has a 1.5 ns input edge and 1.2 fF, where a small rise of the virtual ground moves the switching point of a slowly crossing input by several picoseconds of a 25 ps delay. In the chain each stage sees the edge of the stage before, 70 to 330 ps, and the next gate's load, so the chain shows less penalty than the single gate's worst, and about the same mean. From the second stage on each edge has one delay, equal within 0.1 ps down the chain.

| corner | input edge | stage 1, footed and shorted | stages 2 to 8, footed and shorted |
|---|---|---|---|
| tt | rise | 306.1 ps, 310.0 ps | 343.2 ps, 342.6 ps |
| tt | fall | 284.0 ps, 281.2 ps | 292.6 ps, 288.8 ps |
| ss | rise | 392.1 ps, 396.4 ps | 489.8 ps, 488.0 ps |
| ss | fall | 395.8 ps, 390.7 ps | 419.9 ps, 413.3 ps |

On a rising edge the footer carries only the fall of nor, whose load is inside the cell, and X rises through the pull-up, so the footed first stage even rises 1.3% sooner. On a falling edge X itself falls through the footer with the next gate on it, which costs 1.3% a stage at tt and 1.6% at ss.

OpenSTA at tt, from the same run:

| input edge | chain | OpenSTA | difference | last transition, chain and OpenSTA |
|---|---|---|---|---|
| rise | 2708.7 ps | 2649.3 ps | +2.24% | 330.4 ps, 317.4 ps (+4.11%) |
| fall | 2332.3 ps | 2379.5 ps | -1.98% | 70.8 ps, 70.7 ps (+0.20%) |
