# Cells

Each gated cell sits beside its nearest kit cell in every figure below. The kit cell is extracted the same way by `signoff extract` and simulated in the same deck. Delay and energy come from `make footer-point` at grid entry (3, 4) of the characterisation, 7.1 fF with a 53 ps input edge (20% to 80%), and the energy is the internal energy of one rise and one fall of the input together. Leakage is the worst input state, from bench leakage. The wake-up is the Liberty delay from SLEEP_B rising to the output falling at the same entry, and the footer penalty comes from bench footer_delay over the whole grid.

## rc_invf_1

Y = !A while SLEEP_B is high. Asleep, the pfet still pulls Y high for A = 0, and Y floats for A = 1.

The n strip carries the five footer fingers and the 0.42/0.18 um nfet_01v8_lvt, whose source is the first footer drain, and the two pfet_01v8 fingers of 0.5/0.25 um share their drain straight above Y's n drain. The figures come from `.ci/run` on a clean clone of commit 4c1fd0d.

| figure | rc_invf_1, tt | inv_1, tt | rc_invf_1, ss | inv_1, ss |
|---|---|---|---|---|
| area | 11.26 um2, 9 sites | 3.75 um2, 3 sites | | |
| leakage asleep | 0.047 pW | | 6.14 pW | |
| leakage awake | 7.10 pW | 2.71 pW | 43.5 pW | 6.55 pW |
| Y falling | 70.2 ps | 51.5 ps | 110.9 ps | 70.8 ps |
| Y rising | 120.2 ps | 93.9 ps | 143.4 ps | 124.1 ps |
| energy per input cycle | 5.18 fJ | 6.27 fJ | 4.45 fJ | 5.37 fJ |
| wake-up, SLEEP_B rising to Y falling | 63.5 ps | | 105.9 ps | |
| footer penalty, slowest and mean over the grid | 15.5%, 4.6% | | 15.1%, 5.2% | |

Asleep, rc_invf_1 leaks 0.017 times inv_1 awake at tt and 0.937 times at ss, where the junctions of Y and the virtual ground, which float high, carry almost all of it. Hot sleep leakage is the limit that binds the cell. A wider footer or logic nfet would add diffusion to those nodes. The logic nfet is 0.18 um long because at 0.15 um the footer cost 20.9% at tt with the slowest input edge (1.5 ns) and 7.1 fF, where the crowbar current through the footer lifts the virtual ground while the input crosses.

## rc_xor2f_1

X = A ^ B while SLEEP_B is high. It is the XOR2 of the parity checker in "A Leakage Reduction Methodology for Distributed MTCMOS" (Section II): a NOR2 whose output (nor) drives an AOI21, X = !((A & B) | nor), with every logic nfet on one virtual ground behind the footer, so the footer gates every transition.

| device | type, W/L um | job |
|---|---|---|
| NOR2 nfets, AOI21 nfets | nfet_01v8_lvt 0.42/0.18 | pull-down of nor and X, each source on the virtual ground |
| NOR2 and AOI21 pfets | pfet_01v8 0.5/0.25 | pull-up, two in series on every path |
| footer | nfet_01v8 0.42/0.15, nine fingers | virtual ground to VGND while SLEEP_B is high |
| clamp | pfet_01v8 0.5/0.25 | VPWR to X while SLEEP_B is low |

Asleep, the footer is off and the clamp holds X at VPWR in every input state.

| A | B | X awake | X asleep |
|---|---|---|---|
| 0 | 0 | 0 | 1, held by the clamp |
| 0 | 1 | 1 | 1, held by the clamp |
| 1 | 0 | 1 | 1, held by the clamp |
| 1 | 1 | 0 | 1, held by the clamp |

Liberty and Verilog therefore give X = (A ^ B) | !SLEEP_B with no three_state, and SLEEP_B has ordinary arcs to X where A = B. The clamp is there because a footed NOR2 and AOI21 cannot float X cleanly. With A != B asleep, nor floats low and keeps the AOI21 pull-up on, so X would stay driven for some states and float for others, and a pull-up on nor instead left X pulled towards VPWR through the NOR nfets and the virtual ground. A downstream gate, always-on or gated, sees a full 1 from a sleeping rc_xor2f_1.

The clamp also sets two rules for SLEEP_B. It must be glitch-free while the region is awake, because a dip drives X high (a 200 ps dip to 0 V takes X to 0.77 V with A = B = 0 at tt and 7.1 fF). And its edges should stay within the slew index (1.5 ns), because while SLEEP_B sits between 0.58 and 0.96 V the clamp and the footer conduct together. A 10 ns SLEEP_B edge draws 4.7 fC from VPWR in each cell. These figures come from the independent review of the clamp, recorded in the design review.

The n strip carries the nine footer fingers on the left and the five logic nfets on the right. The p strip above the logic holds the clamp and four pfets, and the fifth pfet stands on an island of its own so that the nor diffusion stays 0.28 um wide, because nor and the virtual ground float high asleep and their junctions set the hot sleep leakage.

The figures come from `.ci/run` on a clean clone of commit 4c1fd0d, with xor2_1 in the same decks. Each delay is the slowest edge of its direction over the eight single-input toggles of `make footer-point` (A with B low and high, B with A low and high), and the energy is the mean over the four input cycles.

| figure | rc_xor2f_1, tt | xor2_1, tt | rc_xor2f_1, ss | xor2_1, ss |
|---|---|---|---|---|
| area | 23.77 um2, 19 sites | 8.76 um2, 7 sites | | |
| leakage asleep, worst state | 0.457 pW | | 16.15 pW | |
| leakage awake, worst state | 8.56 pW | 3.13 pW | 68.9 pW | 17.32 pW |
| X rising, slowest edge | 524.8 ps (A falling, B high) | 222.3 ps | 653.6 ps | 319.6 ps |
| X falling, slowest edge | 321.4 ps (A falling, B low) | 187.2 ps | 451.5 ps | 278.9 ps |
| energy per input cycle, mean | 14.75 fJ | 22.34 fJ | 11.70 fJ | 18.43 fJ |
| wake-up, SLEEP_B rising to X falling (A = B = 0, and A = B = 1) | 75.1 ps, 100.1 ps | | 125.8 ps, 180.0 ps | |
| sleep entry, SLEEP_B falling to X rising through the clamp (same states) | 345.4 ps, 386.7 ps | | 425.3 ps, 460.0 ps | |
| footer penalty over the grid, slowest and mean | 18.8%, 1.3% | | 5.3%, 1.4% | |
| footer penalty of the eight-gate parity chain, slowest and mean | 1.3%, 0.7% | | 1.6%, 0.9% | |

Asleep, rc_xor2f_1 leaks 0.146 times xor2_1 awake at tt and 0.933 times at ss. At tt the nine footer fingers of 0.42/0.15 um carry most of it. At ss it is the junctions of the nodes that sit high asleep, X, nor and the virtual ground. The slowest footer penalty over the grid is at tt, where A rises over 1.5 ns with B high into 1.2 fF, and X falls in 30.4 ps against 25.6 ps with the footer shorted, because X's discharge through the footer lifts the virtual ground while the input is still crossing. In the parity chain every stage sees the edge of the stage before and the load of the next gate, and the penalty there stays under 2%. doc/characterisation.md gives the chain's method.

X rises through two pfets of 0.5/0.25 um in series, about a third of xor2_1's pull-up, so the cell is slow on its rising edges and into large loads. Into 100 fF it rises in 4.70 ns against 1.63 ns for xor2_1 at tt. Liberty's max_capacitance on X is therefore the load where an output transition reaches the largest slew index, 22.6 fF at tt and 17.7 fF at ss, against 100 fF for rc_invf_1 at tt. A doubled AOI21 pull-up is the next drawing of the cell.

| port | meaning |
|---|---|
| A, B | data in, li1 pins on the kit's li1 tracks |
| X | data out, held at VPWR asleep |
| SLEEP_B | footer and clamp gate, high while awake (Liberty's switch_pin) |
| VPWR, VGND, VPB, VNB | rails and wells, as in hd |

## rc_mux2fh_1

X = S ? A1 : A0 while SLEEP is low and SLEEP_B high. It is the multiplexer of the first sneak path in "A Leakage Reduction Methodology for Distributed MTCMOS" (Section IV and Rule 1). A1 is the fast path through an inverter on the virtual rails, A0 the slow path through an always-on high-Vt inverter, and low-Vt transmission gates join the two onto m, which drives an output inverter on the same virtual rails. The select inverter is high-Vt and always on too, so both gates keep their state while the cell sleeps.

| device | type, W/L um | job |
|---|---|---|
| A1 and output inverter nfets, transmission gate nfets | nfet_01v8_lvt 0.42/0.18 | pull-down onto the virtual ground, and the nfet half of each transmission gate |
| A1 and output inverter pfets, transmission gate pfets | pfet_01v8 0.65/0.25 | pull-up from the virtual supply, and the pfet half of each transmission gate |
| A0 and select inverters | nfet_01v8 0.42/0.18, pfet_01v8_hvt 0.84/0.25 | always on, between VPWR and VGND |
| footer | nfet_01v8 0.42/0.15, seven fingers | virtual ground to VGND while SLEEP_B is high |
| header | pfet_01v8_hvt 0.84/0.25, six fingers | VPWR to the virtual supply while SLEEP is low |

Rule 1 is why the header is there. The A1 inverter shares m with the high-Vt A0 inverter through the transmission gates, so with A1 = 0 and A0 = 1 asleep there is a path from VPWR through the A1 inverter's pfet, both gates and the A0 inverter's nfet to VGND in which the only device turned off is a low-Vt gate. The header puts a high-Vt device into that path. The logic pfets are 0.65 um wide because the off gate's pfet has S or sb high on its gate and both ends low in those states, and at 0.5 um its gate-induced drain leakage alone made the cell leak 0.68 times mux2_1 asleep at tt. At 0.65 um it leaks a fifth of that, and the narrower header points no longer pass the device sweep, so the header and the always-on pfets are 0.84 um.

Asleep, header and footer are off and X floats in every input state. Liberty gives X the function (S & A1) | (!S & A0) with three_state !SLEEP_B, and the Verilog model drives z whenever SLEEP is high or SLEEP_B low. SLEEP and SLEEP_B are declared complementary (legal "SLEEP ^ SLEEP_B") and must switch together.

A user must keep these rules:

- A0 and S drive always-on inverters, so they must come from always-on logic or through an isolation cell. With the cell asleep, S floating at mid-rail draws up to 2.26 uA at tt, and an awake cell draws several times more, as it would with an S from a region that sleeps while the MUX2 does not. An S taken from the X of another sleeping MUX2 floated to between 0.48 and 1.01 V and drew 12 to 152 nA. Both figures come from the independent review of this cell.
- X is valid only once it has settled after a wake-up. With A0 = 0, A1 = 1 and S = 1 at ss, X sits at 1.56 V asleep, dips to 0.53 V after SLEEP_B rises and is back at vdd 356 ps after the edge, because m floats high with n1 and the footer pulls X down through the output nfet before n1 falls. Isolation downstream should be released about 0.4 ns after the wake-up at ss.
- With 50 ps sleep edges and 2 fF on X, X overshoots to 2.14 V at tt (1.91 V at ss) as it is let go, and undershoots to -0.17 V where it was low, because SLEEP and SLEEP_B couple onto the floating virtual rails that X follows. The review did not run this at ff, where VPWR is 1.95 V.

The cell has four islands. The select inverter stands alone on the left, then the output inverter with its virtual rail contacts. The seven footers and six headers follow, with the A1 inverter on their shared right ends. The transmission gates come next, with their p strip mirrored so that both gate columns are whole, and n1 and n0 cross over it on li1 and met1. The A0 inverter stands alone on the right. The header strip is 0.84 um high and sits above the logic p strip, which leaves room for the SLEEP_B contact under it, and m, S and sb run on met1 between the virtual rail straps.

The figures come from `.ci/run` on a clean clone of commit 4c1fd0d (`make footer-point`, `make second-check` and `signoff run` with its benches), with mux2_1 in the same decks. Each delay is the slowest edge of its direction over the twelve data toggles of `make footer-point`, and the energy is the mean over the six input cycles. The wake-up and sleep figures are the characteriser's at 53 ps and 7.1 fF as `make second-check` prints them, and its second deck matched each within 0.5%.

| figure | rc_mux2fh_1, tt | mux2_1, tt | rc_mux2fh_1, ss | mux2_1, ss |
|---|---|---|---|---|
| area | 28.78 um2, 23 sites | 11.26 um2, 9 sites | | |
| leakage asleep, worst state | 1.56 pW | | 25.0 pW | |
| leakage awake, worst state | 3.88 pW | 12.37 pW | 60.0 pW | 15.10 pW |
| X rising, slowest edge | 393.0 ps (S falling, A0 high, A1 low) | 248.9 ps | 572.5 ps | 402.3 ps |
| X falling, slowest edge | 328.2 ps (A1 falling, A0 low, S high) | 355.5 ps | 506.8 ps | 604.9 ps |
| energy per input cycle, mean | 36.11 fJ | 26.54 fJ | 29.47 fJ | 21.43 fJ |
| wake-up to X low and to X high (A0 = 0, A1 = 1, S = 0 and S = 1) | 72.2 ps, 217.2 ps | | | |
| sleep entry from X low and from X high (same states) | 71.0 ps, 201.1 ps | | | |
| penalty of footer and header over the grid, slowest and mean | 13.8%, 5.5% | | 15.5%, 6.0% | |
| header cut, Rule 1 states against the header shorted | 0.687 | | 0.637 | |

Asleep, rc_mux2fh_1 leaks 0.126 times mux2_1 awake at tt, within the 0.5 of row sleep_leakage, and 1.66 times at ss, over the 1.0 of row sleep_leakage_hot. At ss the junctions of the nodes that float asleep carry almost all of it. The header cut misses its row at both corners, because with the header shorted the Rule 1 states draw only 1.09 pA at tt and about 0.7 pA of that enters beyond the header as gate-induced drain leakage of the off transmission gate and the always-on pfets. Both rows stay open (design review M3 and M4). Awake, the cell leaks 0.31 times mux2_1 at tt and 3.98 times at ss. The slowest footer penalty over the grid is at the fastest input edge (10 ps) and the largest load (100 fF), with A0 rising at tt and S rising at ss.

| port | meaning |
|---|---|
| A0 | slow data in, from always-on or isolated nets only |
| A1 | fast data in |
| S | select, high picks A1, from always-on or isolated nets only |
| X | data out, floating asleep |
| SLEEP | header gate, high while asleep |
| SLEEP_B | footer gate, high while awake (Liberty's switch_pin, with SLEEP) |
| VPWR, VGND, VPB, VNB | rails and wells, as in hd |
