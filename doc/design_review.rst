Design review
=============

Before design work started, the rung-clamp architecture was examined for the ways each of its parts could fail, and every case found is kept here with its fix and the test or run that covers it. Where that test is not built yet, the row gives the key that keeps it open in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single-height shifter with its VDDH island in the usual nwell band comes within 0.385 um of the flipped row above, whose nwell reaches down to y = 2.53 um. nwell.2a asks for 1.27 um, and an island that reaches higher merges with that well and shorts VDDH to VPWR.
     - high
     - The island stays between y = -0.035 um and 1.26 um and at least 1.46 um in from each side. The nfets move to the upper half, and each side piece of VPWR nwell gets its own ntap. If the contention devices do not fit, the shifters go double height on unithddbl.
     - A geometry unit test places each shifter beside inv_1 in both flips and under a flipped fill_1, followed by signoff abutment and the routed block's DRC and LVS. The shifters are not drawn yet (plan:cell:rc_lsbuf_lh_1, plan:cell:rc_lsiso_lh_1).
   * - R2
     - A sleeping rc_invf_1 leaves its output at 1.49 V (tt), 0.84 V (sf) or 0.79 V (ff, -40 C). A minimum always-on inverter on that net then draws 23 pA, 0.46 uA and 4.1 uA, where 4 pA is normal. Region outputs went straight into rc_lsbuf_lh_1.
     - high
     - An always-on input stage takes a net from a sleeping region only through an isolation input. rc_lsbuf_lh_1 and the A0 input of rc_mux2fh_1 take only always-on or isolated nets, and the sneak-path checker reports any other case.
     - A sneak-path test in which an hd inverter driven by a sleeping rc_invf_1 must be reported, and a block netlist that passes every region output through isolation. Neither is built yet (plan:tool:sneak_checker, plan:block:routed).
   * - R3
     - rc_lsiso_lh_1 clamped only after the level shift. With ISO high and A swept from 0 to VDDL, VDDH drew 12.8 uA at tt and 66.6 uA at ss 100 C, against about 20 pA for the kit pair.
     - medium
     - ISO, at VDDH level, gates the VDDL input stage and each pull-down leg, and an ISO pull-down sets the latch.
     - Row lsiso_swept_current at every corner, open until the cell and bench lsiso exist (rung_clamp:spec:lsiso_swept_current).
   * - R4
     - The sneak-path checker enumerated SLEEP_B like data, so every clean footer cell was reported (SLEEP_B = 1 with A = 1 leaves one low-Vt device off). Buffered sleep nets in a block were left free and mid-rail inputs were never tried, so the MUX2 fault would also have failed on the clean copy.
     - medium
     - The checker looks at sleep mode only. Sleep values are pushed through the netlist by 0/1/X evaluation first, a device with a floating gate may be on in either polarity, and only the remaining data states are enumerated.
     - Clean rc_invf_1 and rc_mux2fh_1 give no report, the MUX2 without its header gives exactly one Rule 1 report, and the clean routed block gives none. Not written yet (plan:tool:sneak_checker, plan:fault:mux2_no_header_sneak).
   * - R5
     - OpenROAD-flow-scripts could pick ``rc_`` cells as ordinary logic (rc_invv_1 with VGNDV open, rc_lsbuf_lh_1 as a buffer). Its port buffering put VPWR hd buffers on ISO and on the shifter outputs, so VDDH-domain nets swung only to VDDL while DRC and LVS still passed.
     - medium
     - Every ``rc_`` cell is in DONT_USE_CELLS, the region is dont_touch before floorplan, DONT_BUFFER_PORTS = 1, and ISO of rc_lsiso_lh_1 comes from a VDDH-domain port.
     - Our check on 6_final.odb that VDDH-domain nets reach only VDDH-domain pins and that no ``rc_`` instance lies outside the region, with a planted buffer that must fail it. Not written yet (plan:block:vddh_domain_check).
   * - R6
     - signoff plants each fault in a copy of the project and its build folder. A copied CMake tree stops on its cache or rebuilds the original sources, so the patched generator never runs and the fault is silently absent.
     - medium
     - Each fault build configures a fresh tree inside the copy (cmake -S . -B build/fault) with relative paths only. The missing MUX2 header gets two entries, one for each check it must fail.
     - ``signoff run --only faults`` on commit 0179936 catches mux2_select_swapped in 127 s: the copy's lvs fails with ports S and A0 exchanged. The 478 files of the original build folder outside build/signoff had the same SHA-256 before and after that run. The patch applied to a fresh clone of the same commit and built in its own tree gives a GDS whose shapes equal the clean one under KLayout's strmxor, and strmcmp finds only the S and A0 labels on 67/5 exchanged. The other three faults wait for their parts (plan:fault:mux2_no_header_sneak, plan:fault:mux2_no_header_leakage, plan:fault:iso_enable_inverted).
   * - R7
     - With Liberty at every corner, about 3,400 transients a corner on 7 x 7 grids take 2.7 to 3.7 min a corner on 2 cores, and the signoff line had no itemised basis, so CI could run past 60 minutes. 300 mismatch samples on two shifters cost about 600 model loads, or 32 minutes on 2 cores.
     - medium
     - Liberty is characterised at tt, ss and ff only. Each step is measured on 2 cores, and the 300-sample run stays out of CI.
     - The CI budget, measured on a run pinned with taskset -c 0,1 and redone when a corner or cell is added. The corner question is settled. ``signoff validate`` accepts the limits with no Liberty on any corner, and ``signoff run --only spec`` on a scratch copy ran a bench at tt, ss, ff, sf, fs and sf_cold although none of them had Liberty. With Liberty at tt alone, the liberty check judged tt and only noted the other corners as having none. With Liberty at no corner, liberty and arcs fail ("no [[corner]] has a lib"), so tt, ss and ff are declared now and stay open until the characteriser writes their Liberty (rung_clamp:liberty, rung_clamp:arcs). sf, fs and sf_cold need no Liberty, so the 7 minutes for characterising sf and fs drop out. Note that the logic check runs at every declared corner, not only at those with Liberty.
   * - R8
     - At ngspice's default gmin of 1e-12, a 1 um nfet_01v8 at tt reads 2.05 pA instead of 0.25 pA, so a footed inverter's active-to-sleep ratio came out at 52 instead of about 243. The kit's Liberty leakage is no reference either (3.8 nA at ss 100 C against about 1.5 pA simulated).
     - medium
     - gmin = 1e-15 in the characteriser, the studies and signoff's [spice] options. Every bound that names a kit cell simulates that cell in the same deck.
     - The signoff [spice] options carry gmin = 1e-15 now. A study test reads a bare 1 um nfet_01v8 at tt as 0.25 pA within 30% and compares one kit-cell state with its tt Liberty value. Not written yet (plan:study:leakage).
   * - R9
     - On the kit's tt_mm section, ngspice draws new mismatch at every ``reset``. One seed gave 133.6 uA and then 149.6 uA after a further reset, so a listed failing seed would not reproduce.
     - medium
     - Each sample gets one ``reset``, right after its ``setseed``, or the run uses ``signoff sim --samples``, which holds a sample fixed.
     - Two listed failing seeds rerun alone give the same figures. make mismatch is not written yet (plan:study:mismatch_300).
   * - R10
     - With two circuits loaded in one ngspice session, ``setcirc 1`` is the one loaded last, so tt and ss swap, and a cross-check in the same session inherits the swap.
     - low
     - Each circuit is selected by its title and its temperature is checked before measuring. The bare-device cross-check is a separate single-corner run.
     - Decks loaded in both orders give the labels of single-corner runs. Not written yet (plan:study:leakage).
   * - S1
     - rc_invv_1 and rc_nand2v_1 have no sleep device inside, so the footer penalty rows do not bind them, and nothing limited how many gates share one rc_swf_4 or said where VGNDV sits during characterisation. With Liberty taken at VGNDV = 0 V and eight bus inverters on one switch, VGNDV rises with eight gates' current when they all fall, the real delay is far above Liberty's, and static timing passes a chip that fails setup.
     - high
     - One rc_swf_4 serves at most 2.6 um of logic nfet width with a source on VGNDV (four rc_invv_1). Rows shared_penalty_slowest (20%) and shared_penalty_mean (10%) bound rc_invv_1 and rc_nand2v_1 behind a switch loaded that far with every gate switching together, and row shared_load_width holds the bench to that load. The footless cells are characterised behind the same loaded switch.
     - Bench swf_shared at tt and ss. The cells, the bench and the characteriser are not built yet (rung_clamp:spec:shared_load_width, rung_clamp:spec:shared_penalty_slowest, rung_clamp:spec:shared_penalty_mean, plan:case:S1_shared_footer_load).
   * - S2
     - With VDDL = 1.20 V and VDDH = 1.95 V, a shifter nfet with 1.20 V on its gate must overpower a pfet with 1.95 V across it, which is hardest with a slow nfet, a fast pfet and cold. No corner had that (sf ran at 25 C, ss hot, the cold corner was ff), and mismatch was gated at tt only, where 30 samples pass a 1% failure rate 74% of the time (0.99^30).
     - high
     - Corner sf_cold (sf, 1.80 V, -40 C) joins every row that runs at every corner, the shifter rows included. The 30-sample mismatch rows run at tt and sf_cold with VDDL = 1.20 V and VDDH = 1.95 V, and the 300-seed run at both corners must list no failing sample before a release.
     - Rows lsbuf_delay, lsiso_delay, lsbuf_mismatch and lsiso_mismatch at sf_cold, and make mismatch with 300 seeds. Not built yet (rung_clamp:spec:lsbuf_mismatch, rung_clamp:spec:lsiso_mismatch, plan:study:mismatch_300, plan:case:S2_shifter_cold_sf).

Row template
------------

Drawing rc_invf_1 and an independent review of the result turned up the cases below. The review placed the cell beside and under kit cells and other rung-clamp cells in every flip, ran the kit's KLayout deck and Magic's full rules on the placements, and simulated the extracted netlists in one-thread ngspice decks. Its scratch scripts and decks are not part of the repository, so figures quoted from them name that run as the template review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A gated cell uses pfet_01v8 and first drew no hvtp. Every sky130_fd_sc_hd cell draws hvtp from y = 1.25 um to its top edge, so beside our cell the kit's band met the flipped row's band only at a corner, and signoff abutment reported hvtp.1 and hvtp.2.
     - high
     - Every row cell covers the top 0.38 um of its full width with hvtp.
     - Pre-check tests RowImplants.TopBandAtAndJustUnder and RowImplants.BandMissingAtEitherSide, and signoff abutment.
   * - T2
     - An hvtp slot over the pfet that reaches the top edge fails against flipped cells in the row above. With slot edges off the site grid, edges landed 50 nm apart (signoff abutment). With edges on site boundaries, two rc_invf_1 offset by five sites still touch corner to corner, an offset that signoff's sample array does not place, so abutment passed.
     - high
     - No slot reaches the top edge (T1's band is closed across the cell), and a pfet_01v8 gate ends 0.18 um below it, so one pfet finger is at most 0.675 um wide. rc_invf_1 now has two pfet fingers of 0.5 um.
     - The pre-check's top-band rule. A one-off sweep of rc_invf_1 over rc_invf_1 at offsets of -8 to +8 sites in both flips, through the kit's KLayout deck, gave no marker on the seven-site layout and 16 hvtp markers on the slotted one. The sweep was not run again on the nine-site redraw, whose band is the same full-width band.
   * - T3
     - Neither the kit's KLayout deck (width and spacing only) nor Magic (rules on device types) checks hvtp and lvtn against gates or against each other. In the template review, a pfet_01v8 gate 0.13 um from hvtp and lvtn 0.185 um from hvtp both passed signoff drc and abutment.
     - high
     - The pre-check holds hvtp.3, hvtp.4, lvtn.3a, lvtn.4b and lvtn.9 and the 0.265 um2 area of hvtp and lvtn pieces, against the cell's own implants and against the kit's band modelled beside, above and below the cell.
     - Pre-check tests RowImplants.PfetGateToHvtp, HvtGateEnclosure, LvtGateEnclosureAndSpacing, LvtnToOwnHvtp, LvtnToNeighbourBand and SmallPiecesFail.
   * - T4
     - lvtn drawn as Magic grows it from the gate (0.18 um) reached y = 0.055 um, so a mirrored rung-clamp cell in the row below put its lvtn 0.11 um away (lvtn.2).
     - medium
     - lvtn stays 0.19 um inside every cell edge, so an lvt gate's diffusion starts at y = 0.37 um or higher. rc_invf_1's n strip runs from y = 0.37 to 0.79 um.
     - RowImplants.LvtnMarginAtAndJustUnder, and the .mag round trip, which needs the drawn lvtn to hold Magic's.
   * - T5
     - lvtn 0.19 um from a side edge and reaching above y = 0.87 um comes within 0.38 um of a neighbour's hvtp band (lvtn.9), and neither deck sees it.
     - medium
     - lvtn.9 is checked against the modelled neighbour band.
     - RowImplants.LvtnToNeighbourBand, with the Euclidean corner case on both sides of the limit.
   * - T6
     - hvtp near the bottom edge, as a single-height shifter's VDDH island would draw it, meets the mirrored cell in the row below within 0.38 um, or touches a different shifter corner to corner in a column. The full-width top band also lies over a shifter's upper-half nfets, and no kit cell puts an nfet gate under hvtp.
     - medium
     - hvtp stays 0.19 um above the bottom edge, and the pre-check refuses an nfet gate under hvtp. The shifters must keep their nfets below the band or go double height on unithddbl, which the design review will record when they are drawn.
     - RowImplants.HvtpOutsideOrNearTheBottomFails and RowImplants.NfetUnderHvtpFails. The shifters are not drawn yet (plan:cell:rc_lsbuf_lh_1, plan:cell:rc_lsiso_lh_1).
   * - T7
     - rc_invf_1's poly contact for A sat 0.21 um from the pfet's diffusion, under Magic's licon.9 + psdm.5a limit of 0.235 um.
     - medium
     - Between n-diffusion ending at y = 0.79 um and p-diffusion starting at y = 1.485 um, a poly licon lies at y = 1.075 to 1.245 um, and the li1 pin around it is still centred on the track at y = 1.19 um. Both of rc_invf_1's gate contacts sit in that row.
     - signoff drc.
   * - T8
     - The footer penalty rows named no domain. Over a characterisation grid, slow input edges with tiny loads give reference delays near zero or below it, and the template review found a ratio of 104% on inv_1's index at tt (0.5 fF, 650 ps), where the two delays differ by about 5 ps.
     - medium
     - The rows are taken over the characterisation grid at points where the reference delay is at least 20 ps.
     - Bench footer_delay for rows footer_penalty_slowest and footer_penalty_mean. At tt it leaves out 6 of the 98 points of rc_invf_1 (see C1 for the figures).
   * - T9
     - rc_invf_1 is slower than inv_1 both ways. Its 0.42 um lvt nfet and the footer replace inv_1's 0.65 um nfet_01v8, and its two 0.5 um pfet_01v8 fingers at L = 0.25 um replace inv_1's 1.0 um pfet_01v8_hvt. In `make footer-point` at grid entry (3, 4) (extracted netlists, 7.1 fF, a 53 ps input edge from 20% to 80%, inv_1 in the same deck) the output falls in 70.2 ps against 51.5 ps at tt and 110.9 ps against 70.8 ps at ss, and rises in 120.2 ps against 93.9 ps at tt and 143.4 ps against 124.1 ps at ss. A wider lvt nfet needs a wider footer, whose junctions break sleep_leakage_hot (D8), and a leakier pfet would stop the footer from being a sleep point (D6).
     - low
     - None. Liberty carries both edges over the whole grid at tt, ss and ff, and the README gives the entry above beside inv_1.
     - `make footer-point` and signoff arcs.
   * - T10
     - rc_invf_1 takes 9 sites (11.26 um2 against 3.75 um2), and its virtual-ground strap blocks the met1 tracks at y = 0.51 and 0.85 um over x = 0.78 to 2.91 um. The n strip of five footer fingers and the lvt nfet is 3.22 um long, and the pfet pair must sit with its shared drain over Y's n drain, because Y's li1 cannot bend past A's contact. Eight sites would need Y on met1.
     - low
     - None now. In the template review, five seven-site rc_invf_1 with three inv_1 routed in OpenROAD with no detailed-route violation. The nine-site cell has not been routed.
     - The routed block (plan:block:routed).
   * - T11
     - The implant pre-check read the kit's hvtp and lvtn rules without testing that they exist.
     - low
     - A kit without those rules fails the check.
     - No unit test, because sky130 is the only kit that can be built.

Device sizes
------------

rc_invf_1 as first drawn signed off but did not leak less than the kit cell it replaces. The cases below come from measuring it and from redrawing it. Each device is now chosen from the bin sweep of `make devices` (the generated table is doc/device_bins.md), and the sleep leakage rows are locked. Unless a row says otherwise, figures are from `.ci/run` on a clean clone of commit 9bd204c, pinned with `taskset -c 0,1`: bench leakage in its `signoff run`, `make footer-point` and `make crosscheck`. Figures named as the sizing run come from schematic decks with estimated diffusion, which are not part of the repository.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - rc_invf_1 as first drawn had a footer of four nfet_01v8 fingers of 0.65/0.15 um and a pfet_01v8 of 0.675/0.15 um, both in leaky bins. Extracted and simulated beside inv_1, it leaked 22.9 pW asleep at ss against 6.55 pW for inv_1 (3.49 times), and 229 pW awake at tt against 2.71 pW (84 times).
     - high
     - Every device comes from the bin sweep. The footer is five nfet_01v8 fingers of 0.42/0.18 um, a sleep point, with a 0.42/0.18 um nfet_01v8_lvt (0.42/0.15 um until C1) and two pfet_01v8 fingers of 0.5/0.25 um. Rows sleep_leakage (0.5 times the kit cell at tt) and sleep_leakage_hot (1.0 times at ss) bind every cell with a sleep device.
     - Bench leakage, in the run of commit bbf1b74 with the logic nfet of C1. Asleep, rc_invf_1 leaks 0.047 pW at tt (0.017 times inv_1's 2.71 pW) and 6.14 pW at ss (0.937 times inv_1's 6.55 pW). Awake, its worst state leaks 7.10 pW at tt (2.62 times) and 43.5 pW at ss (6.64 times), with A = 1 in both. Mean awake over mean asleep is 134 at tt and 5.04 at ss. At 9bd204c, with the logic nfet at L = 0.15 um, the figures were 0.049 pW, 6.15 pW, the same awake figures, and ratios of 141 and 5.09.
   * - D1
     - inv_1's own netlist has no diffusion areas, so it has no junction leakage, while our extracted cell does. Asleep, Y and vgndv float high (1.59 V and 1.40 V at ss with A = 1), and their n diffusions leak to the substrate whatever the footer does. In the second deck of `make crosscheck` for the redrawn cell at ss with A = 1, these junctions carry 3.53 pA and the five footer channels 0.25 pA, against 3.84 pA from the supplies in the bench.
     - high
     - Both cells are extracted by `signoff extract` and simulated in one deck, and the hot bound is 1.0 times the kit cell. The layout keeps the diffusion on Y and vgndv small. The logic nfet's source is the first footer drain, each other vgndv region is shared by two fingers, so five fingers need three vgndv regions, and Y's n drain is one end region of 0.285 um. The sweep gives junction leakage per um2 and per um of edge.
     - Rows sleep_leakage and sleep_leakage_hot, and `make crosscheck`. Its second deck of bare footer fingers and junctions at the voltages the bench found gives 6.03 pW at ss against the bench's 6.15 pW (ratio 1.02, allowed 0.67 to 1.5). The logic nfet's gate-edge junctions are left out of that deck, 0.11 pW in a one-off measurement at ss. inv_1's worst state at ss (A = 0) is held the same way against its bare nfet and drain junction, 6.554 pW both. The kit's worst state at tt (A = 1) has no second deck. The junction columns of doc/device_bins.md.
   * - D2
     - Every model bin of the four device types starts at W = 0.42 um. A 0.36 um nfet_01v8 is legal to draw, passed the old width test and stops ngspice with "could not find a valid modelname".
     - medium
     - 0.42 um is the smallest width of all four types, L is at least 0.15 um, and each schematic header gives the length beside the smallest width. `rungclamp widths` runs one ngspice operating point for each (type, W, L) a schematic uses.
     - TemplateWidths.NfetOf036FailsThoughTheRulesAllowIt and the rest of TemplateWidths and WidthPoints, ctest widths_ngspice_cells on every schematic, and widths_ngspice_catches_nfet_036, which needs ngspice's own error for a 0.36 um nfet_01v8.
   * - D3
     - rc_swf_4 has a sleep device but no kit cell, and rc_invv_1 and rc_nand2v_1 have none inside, so the shared footer would never be bounded asleep.
     - medium
     - The footless gates are measured as a group in bench leakage, four rc_invv_1 on one rc_swf_4 against four inv_1, and the same for rc_nand2v_1 against nand2_1.
     - Bench leakage when the core set lands. Not built yet (plan:case:D3_shared_footer_leakage).
   * - D4
     - Bin minima are sharp. A footer at a point whose neighbours leak far more would count as high-Vt to the sneak-path checker and leak like low-Vt once drawn a little off.
     - medium
     - Sleep devices use only sleep points. Each is judged by the largest off current of itself, of L 5 nm either side and of the next smaller and larger swept width, and at every corner that must lie strictly below every logic point the schematics draw. `make devices` fails when a drawn sleep device is not at a sleep point, and when the committed table differs from a new run.
     - DeviceBins.SleepFigureMustBeStrictlyBelowTheBar (equal fails), WorstNeighbourJudgesAPoint (L 5 nm shorter and longer, then the narrower and wider width, each the worse one in turn), LeastLogicPointIsTheBar, DrawnSleepDeviceOffASleepPointFails and BadSweepLogsFail, and `make devices` in CI.
   * - D5
     - The figures quoted in the plan do not come out of the kit's combined models, which signoff and our benches load. nfet_01v8 at 0.42/0.18 um leaks 0.134 pA per um at ss there, not 0.033, and 0.42/0.185 um leaks 0.253 pA per um.
     - low
     - doc/device_bins.md is the reference, and no figure is taken from the plan.
     - `make devices`.
   * - D6
     - The least leaky logic point sets the bar for every sleep point. A pfet_01v8 of 0.65/0.25 um leaks 0.743 pA per um at sf, below the 1.26 pA per um of nfet_01v8 at 0.50/0.18 um, the width neighbour of the 0.42/0.18 um footer, so with that pfet no footer of 0.42 um is a sleep point. Any later logic device at a low-leakage point moves the bar for every cell, and no pfet_01v8_hvt point is a sleep point at all while the ff bar stands at 0.103 pA per um.
     - medium
     - rc_invf_1's pfet fingers are 0.5/0.25 um (3.69 pA per um at sf), which sets the sf bar at 3.69 and leaves 0.42/0.18 um a sleep point. No header is possible yet. At ff the bar is 0.0754 pA per um (0.103 before C1), set by the lvt nfet, and every pfet_01v8_hvt point has itself or a neighbour above it (1.00/0.25 um leaks 0.0568 pA per um, but 1.00/0.245 um leaks 0.116). rc_mux2fh_1 cannot be drawn under the locked rule as it stands, which needs a decision of the plan, for example judging a header against the pfet logic points only.
     - `make devices`, which now judges footers against the nfet_01v8_lvt points and headers against the pfet_01v8 points of every schematic (rows H1 and H2). That closes the header question: in the run of 4297cf3 the pfet_01v8_hvt points of 0.65 um and wider are sleep points, and the 18 footer points are the ones the first rule gave. Still open: within a polarity the least leaky low-Vt logic point sets the bar for every cell, so a later low-Vt device at a low-leakage point can take sleep points of that polarity off the list, and rc_mux2fh_1 is not finished (plan:cell:rc_mux2fh_1).
   * - D7
     - Magic's full rules ask for 0.415 um of diffusion between an lvt gate and a standard gate on the same strip (lvtn.3b), which the kit's KLayout deck does not check. The first redraw shared a 0.37 um vgndv region between the last footer finger and the lvt nfet.
     - medium
     - The shared region is 0.415 um, and A's poly contact sits above it.
     - signoff drc and abutment.
   * - D8
     - Sleep leakage at ss binds rc_invf_1 against the footer penalty. Five fingers give 0.937 times inv_1 asleep at ss. In the sizing run, four fingers left about 0.75 times and an 18% penalty at one point, too close to 20% before the whole grid is run, and three fingers 24%.
     - medium
     - Five fingers. The hot sleep figure has 6% margin, and a later change that adds diffusion to Y or vgndv will show in sleep_leakage_hot first.
     - Row sleep_leakage_hot, and bench footer_delay over the grid, which gives a slowest penalty of 16.2% (mean 4.6%) at tt and 15.2% (mean 5.2%) at ss.
   * - D9
     - ngspice gives a drain or source with neither area nor perimeter a junction of 1e-14 A whatever the model says. That is more than an nfet_01v8 of 0.42 um leaks at tt, so a bare device in a deck reads high, and the kit's n diode (sky130_fd_pr__diode_pw2nd_05v5) does not match the MOS models' own junctions. In a one-off deck at ss and 1.4 V, not kept, it gave 1.30 pA per um2 and 1.71 pA per um of edge against 3.00 and 0.65 for nfet_01v8, which put a junction-heavy cross-check at 0.64.
     - medium
     - Bare devices in the sweep and the cross-check carry a diffusion of 1e-6 um2. The cross-check takes each junction from its own device's model, less a twin with no diffusion.
     - DeviceBins.DeckHasOneOpAndEveryDevice and CrosscheckDeck.SleepDeckBiasesEachElement, which hold the decks to those lines.

Characterisation
----------------

Building the characteriser and running it against signoff's models checks turned up the cases below. Unless a row says otherwise, figures are from `.ci/run` on a clean clone of commit bbf1b74, pinned with `taskset -c 0,1`.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the logic nfet at L = 0.15 um, bench footer_delay (one `signoff sim` run before the change) gave a slowest penalty of 20.9% at tt, at the slowest input edge (1.5 ns) with 7.1 fF, where the shorted cell takes 82.8 ps. While the input crosses slowly, the crowbar current through the pfet and the footer lifts vgndv and moves the switching point up. A wider footer breaks sleep_leakage_hot (D8), and a narrower pfet (0.42 um) left the penalty at 21.0% in a one-off run on an edited netlist.
     - high
     - The logic nfet is nfet_01v8_lvt 0.42/0.18 um, a logic point whose off current per um stays above every sleep point's (doc/device_bins.md). The slowest penalty falls to 16.2% at tt and 15.2% at ss, and the shorted cell's delay at that point rises to 106.3 ps.
     - Bench footer_delay at tt and ss, and `make devices` for the sleep points.
   * - C2
     - A wake-up started from an operating point with Y held at the other rail puts vgndv of rc_invf_1 near VPWR. Signoff's own run starts from a cell that was driven, put to sleep and pulled for a while, and in a `signoff run --only arcs` before the fix its wake-up at ff (650 ps, 1.2 fF) came 8.5 ps earlier (-49.4 ps against -40.8 ps), past the 2 ps allowed.
     - medium
     - An enable run starts with the output driven to its final rail, floats it, pulls it to the other rail through a 1 ohm switch from 1.0 ns and lets go, at first at 2.5 ns and since C10 at 2.99 ns, and the edge comes at 3 ns. The same point gave -49.1 ps with the release at 2.5 ns.
     - signoff arcs at tt, ss and ff (the delay and slew items of SLEEP_B to Y).
   * - C3
     - A three_state_disable arc with a delay table and no transition table draws warning 1210 from OpenSTA, which fails signoff's liberty check. The kit writes a scalar 0 there, which the same check refuses as a slew of zero or less.
     - medium
     - A disable arc's transition is the time the held output's current takes from its last fall under 90% to its last fall under 10%.
     - LibertyWriter.DisableArcMustCarryItsTransition, and signoff liberty at tt, ss and ff.
   * - C4
     - Signoff does not simulate disable arcs, the energies of enable and disable edges or the capacitance of a three-state output, so a factor of 2 or a swapped edge in those would pass.
     - medium
     - `rungclamp second-check` measures them again at one grid point in decks of its own, for rc_invf_1 and for the sleep pair of rc_mux2fh_1. It takes the characteriser's definitions, so it can catch a slip in the deck or in reading it but not a wrong definition (C8).
     - `make second-check`, rc_invf_1 at tt and ss and rc_mux2fh_1 at tt once it is in the Makefile's cells, and SecondCheckMux2.CatchesAFactorOfTwoOrASwappedEdge.
   * - C5
     - With Y held 0.18 V under VPWR, the pfet's current falls under 10% before A reaches 50% when A rises slowly, so the disable delay of A asleep is negative from a 282 ps input slew up (-11 ps at 282 ps and -124 ps at 1.5 ns at tt).
     - low
     - None. The disable time is when Y stops being driven, and doc/characterisation.md says so.
     - `make second-check`.
   * - C6
     - The shorted copy of the footer bench kept `.ends rc_invf_1`, which signoff's extracted netlists write with the name, so the copy closed the wrong subcircuit and the bench stopped.
     - low
     - The copy's `.ends` carries its new name.
     - FooterShort.NamedEndsTakesTheNewName.
   * - C7
     - Verilog delays written with ten figures would differ in the last digits between machines, and [[rebuilt]] compares Verilog as text.
     - low
     - Delays are written to the picosecond.
     - signoff rebuilt.
   * - C8
     - The disable time first took the size of the held current. Asleep, rc_invf_1's logic nfet draws charge from Y into the floating vgndv as A rises, which reverses that current (-12.5 uA against +27.1 uA before the edge at 122 ps, tt), so the charge counted as drive. In the Liberty of the characteriser before the fix, the disable of A read 80 ps at 10 ps, 266 ps at 282 ps and -45 ps at 650 ps, and the second check agreed, because it took the same definition. An independent review of the characteriser found it, and its reversed-current figures come from its own decks, which are not kept.
     - high
     - The current is taken in the sense it had before the edge, and the run fails when it is still 10% or more at the window's end. The same row now reads 3.8, 5.0, 5.4, 2.1, -10.9, -45.0 and -124.0 ps at tt.
     - SecondCheck.HeldReleaseCountsOnlyCurrentInItsOwnSense, CharacteriseRead.DisabledOutputMustBeReleasedByTheEndOfItsWindow, and `make second-check`.
   * - C9
     - The characteriser toggles one input at a time. rc_mux2fh_1 declares SLEEP and SLEEP_B complementary (legal "SLEEP ^ SLEEP_B"), so neither can toggle alone, the run stops with "input SLEEP cannot toggle in any legal state", and no wake-up or sleep arc could be found. Liberty also has room for one switch pin and one virtual rail, and the MUX2 has a footer and a header.
     - medium
     - Two inputs that `legal` holds at complements switch as one edge, named after the footer's switch pin, and the other pin moves the other way in the same deck with the same ramp. The cell model takes a header pin and a virtual power beside the switch pin and virtual ground, and Liberty writes VPWRV as an internal_power pin with switch_function "SLEEP" and switch_pin on both sleep pins. On the schematic, signoff's liberty and logic checks pass at tt, ss and ff (`signoff run --only logic,liberty,arcs` of a scratch configuration of kind models, on the Liberty of commit 379d81d). Its arcs check fails as C10 says, and at three points between grid entries of data arcs (S at tt and ff, A0 at ff, 5.7% to 12.9% off), which only kind models checks.
     - Toggles.MuxSleepPinsNeverToggleAlone, ArcGroups.LoneToggleOfAPairIsRefused, PairDeck.SleepAndSleepBAreComplementsAtEveryInstant, LibertyWriter.HeadedCellHasBothSwitchesAndVirtualRails, TimedVerilog.PairSwitchesAfterItsTableDelay, and `signoff run` on the drawn cell, where liberty passes 60 of 60 items, logic 28 of 28 and arcs 267 of 268 (C10).
   * - C10
     - Asleep, X of rc_mux2fh_1 is tied through its output inverter to a floating virtual rail, so it does not stay at the rail an enable run pulls it to. The first enable runs let X go 490 ps before the wake-up. With A0 = 1, A1 = 0 and S = 1 at tt, X fell from 1.8 V to 1.07 V in that time, so the table's transition (627.1 ps at 53 ps and 0.5 fF) measured the drift, against 281.6 ps in signoff's run, and signoff's arcs check failed it at tt, ss and ff (the run of C9).
     - medium
     - An enable run now holds the output at the other rail until the edge starts. Signoff's arcs check then passes every enable arc but one, the wake-up transition of the same state at tt, where the table gives 53.16 ps and signoff's run 56.21 ps (5.4%, over 5%). In that state X shares charge with the virtual ground asleep, so the figure depends on the sleep before the edge, and the characteriser and signoff set it differently. Starting the run asleep from its operating point instead failed ten items, rc_invf_1's among them, so the run stays as it is.
     - `signoff run`, arcs, on the views of commit ff4498a (rung_clamp:arcs:rc_mux2fh_1/tt/slew/SLEEP_B-X@A0&!A1&S/fall stays open).
   * - C11
     - rc_xor2f_1's X rise after A = B = 1 was held read 12% slower than Liberty, whose return edge came 2 ns after the state was set.
     - high
     - Each return edge also runs from its state's operating point, and the slower run counts.
     - `make held-state`, and ReturnEdge.RunsAgainFromTheOperatingPointOfItsState.


rc_xor2f_1
----------

Drawing the XOR2 of the paper's parity checker turned up the cases below. The cell is a NOR2 feeding an AOI21, every logic nfet on one virtual ground behind nine nfet_01v8 fingers of 0.42/0.15 um, with a pfet_01v8 clamp from VPWR to X gated by SLEEP_B. The clamp changes the plan's sleep behaviour for this cell (its output is held high asleep and never floats), so the change had an independent review, which worked its cases in one-thread ngspice decks on the extracted netlists of the fifteen-site version of commit 6a1d3f8 and read the code. Its decks are not kept, and its figures name it as the clamp review. Other figures are from `signoff run`, bench footer_delay or one-off decks on the extracted netlist of the commit named in the row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - With no sleep device on the NOR output (nor), asleep with A != B, nor floats low and keeps the AOI21 pull-up on, so X stays at VPWR while nor drifts (schematic operating points: nor 1.43 V at tt and 0.57 V at ff, X at VPWR at every corner). A Liberty with three_state "!SLEEP_B" is then false, and one that drives X high for A != B needs enable arcs with SLEEP_B low that wait on nor discharging into the floating virtual ground.
     - high
     - The clamp holds X at VPWR in every state asleep, and Liberty and Verilog say X = (A ^ B) | !SLEEP_B with no three_state.
     - signoff logic at every corner, 19 items at commit 3aa2e06.
   * - X2
     - A pfet gated by SLEEP_B that held nor high (the first fix tried) left X pulled towards VPWR through it, an NOR nfet, the virtual ground and the output nfet. Against signoff's pull to 0 V, X read 0.427 V at tt, 0.285 V at ss and 0.552 V at ff where the model said z (`signoff run --only logic` at commit 81efe0c with that pull-up).
     - high
     - Replaced by the output clamp (X1).
     - signoff logic.
   * - X3
     - The bin sweep took every device with SLEEP_B or SLEEP on its gate as a sleep device, so the clamp, a pfet_01v8, would need a sleep point and none exists. The footer bench's reference replaced it with 1 mOhm too, which ties X to VPWR.
     - medium
     - A sleep device is one that is off asleep, an nfet gated by SLEEP_B or a pfet gated by SLEEP. The clamp is a logic point at 0.5/0.25 um, an existing one, and stays in the reference.
     - DeviceBins.ReadsDrawnDevicesAndSleepGates, FooterShort.KeepsAPullUpThatIsOnWhileAsleep, `make devices`.
   * - X4
     - With five footer fingers of 0.42/0.18 um, bench footer_delay gave 36.9% at tt (A rising with B high, 1.5 ns input edge, 1.2 fF: 34.6 ps footed against 25.3 ps shorted, `signoff run` at commit 4d36b42). X discharges through the footer while the input crosses slowly and lifts the virtual ground by about 11 mV, which moves the switching point. Six and seven fingers gave 30.8% and 26.4%, and the stack at L = 0.25 um 27.6% with the worst edge moving to B (bench footer_delay on edited netlists). More fingers add drain junction on the virtual ground, and the hot sleep row had 5% left.
     - high
     - Nine fingers of 0.42/0.15 um, a listed sleep point with 13% more current per um, and the nor diffusion narrowed from 1.09 to 0.28 um by moving C5's pfet to an island of its own. The slowest penalty is 18.5% at tt and 5.3% at ss, and sleep leakage at ss 0.933 times xor2_1 (commit 3aa2e06).
     - Bench footer_delay and bench leakage at tt and ss.
   * - X5
     - X rises through two pfets of 0.5/0.25 um in series, about a third of xor2_1's pull-up. Into 100 fF it rises in 4.69 ns against 1.63 ns at tt (2.9 times), its 20% to 80% slew reaches 6.1 ns (7.8 ns at ss) while the slew index ends at 1.5 ns, and the characteriser's window of 2 ns plus 50 ps per fF left X short of its rail at 100 fF (clamp review, and `rungclamp characterise` at commit 6a1d3f8). Pfets of 0.5/0.18 um rose 1.5 times slower than xor2_1 at 7.1 fF but leaked 22 pW awake at tt and 413 pW at ss, 7 and 24 times xor2_1 (one-off operating point on the extracted netlist of commit 81efe0c).
     - medium
     - The pfets stay at 0.5/0.25 um, rc_invf_1's logic point. Windows are 150 ps per fF. max_capacitance is now the load at which an output transition reaches the largest slew index, so a timer never extrapolates a table. The weak pull-up itself is not fixed in this release. A doubled AOI21 pull-up is the next drawing of the cell.
     - The characteriser's settle check, LoadWithinSlew, and the datasheet in doc/cells.md.
   * - X6
     - A SLEEP_B glitch while awake drives X high through the clamp. With A = B = 0 and 7.1 fF at tt, a 200 ps dip to 0 V takes X to 0.77 V, a 500 ps dip to 1.68 V, and a 2 ns dip to 0.6 V to 1.25 V, where without the clamp X stays at 0.017 V (clamp review).
     - medium
     - None in the cell short of removing the clamp. doc/cells.md says that SLEEP_B must be glitch-free, and signal-integrity checks must treat it as a data input.
     - The datasheet note. No bench bounds it yet.
   * - X7
     - A slow or mid-rail SLEEP_B turns the clamp and the footer on together. Per cell, 4.6 uA flows at SLEEP_B = 0.70 V at tt (7.3 uA at ff), above 10% of that from 0.58 to 0.96 V, and a 10 ns SLEEP_B edge draws 4.7 fC from VPWR against 1.4 fC without the clamp. The wake-up delay goes negative at slow edges (-32 ps at 1.5 ns and 0.5 fF at tt) (clamp review).
     - low
     - SLEEP_B's max_transition is the largest slew index, 1.5 ns, and doc/cells.md gives the crowbar charge.
     - The datasheet note.
   * - X8
     - Counting the clamp as a logic point keeps a low-leakage clamp out. A pfet_01v8_hvt 0.65/0.25 um clamp would cut the awake leakage from 2.74 to 1.93 times xor2_1 at tt, but as a logic point it sets the bar at 0.345 pA per um at ss and no footer finger is then a sleep point (clamp review).
     - low
     - None in this release. A device that is on asleep could be left out of both lists and bounded by the awake row, which is a change of the plan's bin rule.
     - None yet.
   * - X9
     - X's related_ground_pin is the virtual ground, which is off asleep while the function drives X to VPWR, so a power-aware tool may read X as corrupted asleep. The plan's "Sleep behaviour and views" still says that footed outputs float (clamp review).
     - low
     - The README and doc/cells.md state the clamp. The plan section is not ours to edit and is listed in the closing note of this work.
     - None.
   * - X10
     - The one-point deck of `make footer-point` ran all eight edges of rc_xor2f_1 in one transient, so the stack node between X and the virtual ground, which floats with A = B = 0, carried charge from the pair before. `make footer-check` then found B rising with A low at 461.9 ps and 3.64 fJ in that deck against 469.2 ps and 4.01 fJ in the grid, 10% apart in energy (`make check` at commit 5e0d4da).
     - medium
     - Each pair of edges runs in a transient of its own from the operating point of its held inputs, as a load run of the grid does. The same edge now reads 469.1 ps and 3.91 fJ.
     - FooterPointDeck.EachPairOfEdgesRunsFromItsOwnOperatingPoint and `make footer-check`.
   * - X11
     - The parity chain's operating point needed true gmin stepping at gmin = 1e-15, whose warning the ngspice reader takes as a failure, and its window of 250 ps a stage left the eighth stage of the slow rc_xor2f_1 at 1.21 V of 1.6 V at ss (`make parity-chain` at commit 4d36b42).
     - low
     - Every stage's output is set low for the operating point with .nodeset, and the window is 600 ps a stage.
     - ParityChain.DeckHasBothChainsWithTheirLoads and `make parity-chain`.
   * - X12
     - The paper sizes each XOR's sleep device so that its slowest transition is less than 20% slower and the mean about 10%, and measures the parity checker's critical path. Over the grid a single rc_xor2f_1 costs 18.5% at its slowest and 1.3% on the mean at tt, and 5.3% and 1.4% at ss (bench footer_delay). The eight-gate chain costs 1.28% on its slowest edge and 0.65% on the mean at tt, and 1.56% and 0.89% at ss (`make parity-chain`). Both from `.ci/run` at commit 4bebb3a.
     - low
     - None needed. The chain shows less than the single gate's worst, because the grid's worst point has a 1.5 ns input edge and 1.2 fF, and each stage of the chain sees the 70 to 330 ps edge of the stage before and the next gate's load. The means agree within 1.3 points.
     - `make parity-chain` at tt and ss, timed again by OpenSTA within 10%.

CI time
-------

Making each cell cheaper to characterise, so that the whole library fits the CI budget, turned up the cases below. The step figures come from one-off decks of rc_xor2f_1 at tt on the extracted netlist of commit ee3f6b1, each run with the characteriser's deck and only its transient and option lines changed, beside a reference run with the first release's window and a largest step of the first release's or a 50th of (5 + 4 C) ps, whichever is smaller, and at least 0.2 ps.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - ngspice takes its thread count from its variable num_threads, default 2, and ignores OMP_NUM_THREADS. Our decks relied on a .spiceinit in the run folder, so the same deck run by hand took two threads (a one-off transient of rc_xor2f_1 used 115 s of CPU in 63 s). signoff's own runs set the count in their .spiceinit.
     - medium
     - Every control block we write starts with `set num_threads=1`, and the ngspice runner refuses a deck without it, with another count anywhere, or with a sourced file or analysis before it.
     - OneThread tests, and the deck tests of every deck kind.
   * - B2
     - The footed grid of each cell was simulated two or three times in one CI run: by the characteriser, by bench footer_delay at tt and ss, and again at tt by `make footer-check`.
     - medium
     - The characteriser keeps each run with a copy of its netlist. Bench footer_delay reads the footed grid back and simulates only the shorted copy, and `make footer-check` reads both grids and the one-point deck that `make footer-point` ran at tt. A run is read only when its deck is the one the reader would write and its copy of the cell's subcircuit equals the reader's netlist.
     - ReadFinishedRun and ReadCellDeck tests, and `make check`.
   * - B3
     - A fixed step of a fiftieth of the ramp spent 1 ps steps on windows of up to 17 ns at the fast slews, and took 50 ps at the slowest slew, too coarse there. At 1500 ps and 1.2 fF, X of rc_xor2f_1 fell in 80.2 ps from 20% to 80% against 66.1 ps in the reference run.
     - medium
     - The largest step follows the point's load and ramp (doc/characterisation.md), and ngspice's error control does the rest.
     - EdgeTiming tests, and `make step-check` against the first release's steps.
   * - B4
     - SPICE's default charge tolerance of 1e-14 C is five times a full swing on 1 fF, so ngspice's error control never refused a step on a cell's own nodes. With the longer steps of B3 alone, the SLEEP_B arcs of rc_xor2f_1 moved by up to 12 ps, 2% of the delay, against the reference run, which the first release's 1 ps steps still matched.
     - medium
     - The following steps run with `.option chgtol=1e-18 trtol=1`. Every delay of the deck then agrees with the reference run within 1% or 0.5 ps.
     - EdgeTiming.DeckWritesTheLargestStepAndTheTighterErrorControl, and `make step-check`.
   * - B5
     - The leakage subtracted from each edge's energy was one sample of the supply current at the window's end, which catches the trapezoidal rule's ringing. In the first release's tt deck of rc_xor2f_1 it read up to 67 nA where the mean over the last 200 ps was under 1 nA, and moved an energy by up to 0.37 fJ.
     - low
     - The leakage is the mean over the window's last 100 ps, or three largest steps where those are longer.
     - EdgeTiming.DeckWritesTheLargestStepAndTheTighterErrorControl.
   * - B6
     - `make crosscheck` ran `signoff sim leakage --corner ss`, which judges the tt-only row sleep_leakage at ss and exits 1, and printed "signoff sim exited 1" on every green run, so a reader could not tell it from a failure.
     - low
     - The cross-check reads the bench logs of the last `signoff run`, which judges each row at its own corners, and no separate simulation of the bench is made.
     - `make check`, whose log prints no failure on a green run.
   * - B7
     - Bench footer_delay reads the characteriser's footed grid, so it simulates the shorted copy with the characteriser's model lines rather than with $SIGNOFF_HEADER, which a command bench is meant to include. It checks signoff's process, vdd and temperature against the limits file's corner, but another option, include or parameter that signoff put in its header would pass unseen. Today the two headers differ in form only, the kit's tt section against its expanded files and a seed (independent review).
     - low
     - None in this release, because the footed grid must come from the characteriser. The README and doc/characterisation.md state the limit.
     - None yet.
   * - B8
     - Three reads could take a run of another netlist. The one-point deck embeds only the shorted copy, whose sleep devices are resistors, so a change of a footer's width alone left its text unchanged and `make footer-check` would read footer-point's old run. `make crosscheck` read the last signoff run's leakage log without looking at the netlists it ran. A characteriser run killed between copying its netlist and starting ngspice could leave the last run's done mark beside the new netlist (independent review).
     - medium
     - The one-point run keeps copies of the cell's and the kit cell's netlists, and a reader compares their subcircuits with its own. The cross-check compares the cells of the bench's netlist with the extracted ones. A run forgets its done mark before it copies anything.
     - FooterPointRead.RunOfAnotherFooterOrNoCopyFails and CrosscheckBench.RunOfOtherNetlistsOrNoneFails.

MUX2 header
-----------

Drawing rc_mux2fh_1, the paper's first sneak path, needs a header beside the footer and an always-on high-Vt inverter on A0, and the first device rule allowed neither. The new rule had an independent review, which read the requirements, the plan and the change and worked a MUX2 drawn from the plan's text in one-thread ngspice decks at the six corners. Its decks are not kept, and its figures name it as the header review. Sweep figures are from `make device-doc` on commit 4297cf3, the run that the Device bins table names, and are off current per um as judged with the neighbours.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The first rule judged every sleep point against the logic points of both polarities, so the lvt nfet set the ff bar at 0.0754 pA per um. A bare pfet_01v8_hvt draws far more at its drain (4.29 pA per um at 0.42/0.18 um at tt and 9.02 at ff), nearly all of it from the body, so no header could pass and rc_mux2fh_1 could not be drawn. Judging channel current instead would have passed every pfet_01v8_hvt point, although in the Rule 1 state the header's body current is almost the whole sneak current (94 of 99 fA at tt with seven 0.42/0.18 um fingers in the header review).
     - high
     - Drain current stays the figure, and only the comparison changes. Footers are judged against the nfet_01v8_lvt points and headers against the pfet_01v8 points, with the neighbours 5 nm away in L and at the next width, at every corner. Against rc_invf_1's and rc_xor2f_1's 0.5/0.25 um pfets the pfet_01v8_hvt points of 0.65 um and wider are sleep points. The MUX2 draws its own pfets at 0.65/0.25 um (M1), which lowers the bar so that only 0.84/0.25 and 1.00/0.25 um remain, and its header is six fingers of 0.84/0.25 um.
     - `make devices`. The header point judges at 0.388, 0.157, 0.675, 0.388, 0.389 and 0.388 pA per um at tt, ss, ff, sf, fs and sf_cold, against the pfet_01v8 bar of 0.791, 12.9, 1.26, 0.743, 1.39 and 0.739, which the MUX2's 0.65/0.25 um pfets set (`make device-doc` on commit 7f6afe4). DeviceBins.HeaderMustBeStrictlyBelowThePfetBar (just under, at and just over the bar), FooterIsJudgedAgainstTheLvtPointsOnly, WorstNeighbourJudgesHeadersAndHighVtDevices (each neighbour the worse in turn) and PolarityWithoutALowVtPointFails.
   * - H2
     - Every device that was not a sleep device counted as a logic point. The MUX2's A0 inverter is high-Vt and always on, and its nfet_01v8 of 0.42/0.18 um leaks 0.0110 pA per um at tt. It would have set the tt bar under the judged figure of every nfet_01v8 point (the least is 0.0274 at 1.00/0.18 um) and removed every footer the library draws.
     - high
     - Only nfet_01v8_lvt and pfet_01v8 points set the bars. Any other nfet_01v8 or pfet_01v8_hvt, always on like the A0 inverter, sets none and is held below the low-Vt bar of its polarity, judged with its neighbours like a sleep point, because the sneak-path checker counts it as high-Vt. A polarity with a sleep device or such a device but no low-Vt logic point fails the sweep.
     - `make devices`. The A0 nfet (0.42/0.18 um) judges at 0.118, 1.46, 0.00989, 1.26, 0.0139 and 0.00946 pA per um against the nfet_01v8_lvt bar of 0.963, 7.59, 0.0754, 12.8, 0.0751 and 0.118. The A0 and select pfets (pfet_01v8_hvt 0.84/0.25 um) judge at 0.388, 0.157, 0.675, 0.388, 0.389 and 0.388 against the pfet_01v8 bar of row H1. At 0.65/0.25 um they judged at 2.57 pA per um at tt, over that bar. DeviceBins.HighVtDeviceSetsNoBar, HighVtDeviceOverItsBarFails (just under, at and just over each bar, and over it at the second corner only), EachPolarityHasItsOwnBar and DevicesTakeTheirRoleFromGateAndType.
   * - H3
     - The MUX2's leakage rows cannot tell a good header from none. With every pfet at 1.0/0.25 um (little body current), the copy without a header was 0.072 times mux2_1 at tt and 0.908 times at ss in the header review, inside the MUX2 leakage row and both sleep rows, so fault mux2_no_header_leakage would not be caught.
     - medium
     - Locked row mux2_header_cut. The sleep supply current in the Rule 1 states (A1 = 0, A0 = 1, both values of S) must be at most 0.25 times that of the same extracted netlist with its header shorted, at tt and ss. The header review gave 0.18 at tt with seven 0.42/0.18 um hvt fingers and under 0.02 with three of 1.0/0.25 um. A netlist with no header to short fails the bench.
     - Bench mux2_leak, which reads 0.687 at tt and 0.637 at ss on the drawn cell (M4, rung_clamp:spec:mux2_header_cut), and fault mux2_no_header_leakage, not planted yet (plan:fault:mux2_no_header_leakage).
   * - H4
     - The sneak-path checker classifies devices by type, as the paper does. At ff and sf_cold the best header cuts the Rule 1 path only 5.9 and 7.8 times (tens of fA) in the header review, and a pfet_01v8 header of the same bin cuts it about as well, so counting a header as high-Vt is not sound there, although every header point passes the sweep at both corners.
     - low
     - The checker's result for header paths is claimed at tt, ss and fs only, and its report says so. Its result for footer paths is claimed at every corner.
     - The sneak-path checker's report line. Not written yet (plan:tool:sneak_checker).


rc_mux2fh_1
-----------

Drawing and signing off the MUX2 turned up rows M1 to M4. Figures are from `signoff run` and its benches on the extracted netlist of the commit named in the row, or from one-off one-thread decks on that netlist, whose scripts are not kept and which the row calls the leakage probe. M1 and M2 change the plan's cell (pfet widths and an always-on select inverter), so the drawn cell had an independent review, which read the plan, the paper, the issue and the cell's files and worked its cases in one-thread ngspice decks at the six corners on the extracted netlist of commit 1d5ea8e. Its decks are not kept, and rows G1 to G6 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With pfet_01v8 fingers of 0.5/0.25 um, as in rc_invf_1 and rc_xor2f_1, the off transmission gate pfet asleep has S high on its gate and both ends low whenever A0 = 1, and its gate-induced drain leakage (1.8 pA from each end at tt) went from VPB through the A0 inverter's nfet to VGND. The cell read 8.4 pW asleep at tt against 12.4 pW for mux2_1, 0.68 times (row sleep_leakage, at most 0.5).
     - high
     - Every pfet_01v8 of the MUX2 is 0.65/0.25 um, whose off current is a fifth of that at 0.5/0.25 um (0.791 against 3.94 pA per um at tt). This lowers the pfet bar for headers (H1), so the header, the A0 pfet and the select pfet are pfet_01v8_hvt 0.84/0.25 um.
     - Bench leakage, row sleep_leakage: 0.146 times mux2_1 at tt (`signoff run --only spec` on commit ff4498a).
   * - M2
     - With the select inverter on the virtual rails, as the plan's text allowed, sb floated asleep. With S = 0 its pfet tied sb to the drifting virtual supply, so the A1 gate's pfet opened and the always-on A0 inverter drove X through m, n1, the A1 inverter's nfet and the virtual ground. Signoff's logic check found X at 0.315 V against a pull to 0 V at sf (0.359 V at fs, 0.285 V at sf_cold), where Liberty and Verilog say it floats.
     - high
     - The select inverter is high-Vt and always on between VPWR and VGND (nfet_01v8 0.42/0.18 um, pfet_01v8_hvt 0.84/0.25 um), like the A0 inverter. Both gates then keep their state asleep, and X reaches only the virtual rails and nodes behind an off gate. S must therefore come from always-on or isolated nets, as A0 must, and the datasheet says so. The change adds a usage rule to the plan and had an independent review (rows G).
     - `signoff run`, logic, 28 of 28 items at every corner on commit ff4498a.
   * - M3
     - Asleep at ss 100 C the MUX2 reads 24.6 pW in its worst state against 15.1 pW for mux2_1 awake, 1.66 times (row sleep_leakage_hot, at most 1.0). It floats up to five nodes (X, m, n1 and the two virtual rails) beside the two that the always-on inverters drive (n0 and sb), and every junction of 0.1 to 0.3 um2 on them leaks 1.0 to 1.7 pA there in the leakage probe, whatever the sleep devices do. mux2_1 has 12 transistors, and the MUX2 has 12 logic transistors and 13 sleep devices.
     - medium
     - Not fixed. Smaller end regions would save at most a fifth, and fewer or narrower sleep devices trade against the footer penalty. The row stays open.
     - Bench leakage, row sleep_leakage_hot (rung_clamp:spec:sleep_leakage_hot).
   * - M4
     - The header cut reads 0.687 at tt and 0.637 at ss (at most 0.25). With the header shorted, the Rule 1 states draw only 1.09 and 1.24 pA at tt, because the off transmission gate is a 0.65 um pfet with a defined gate. About 0.7 pA of it, with or without the header, is gate-induced drain leakage from the body of that gate's pfet (0.52 to 0.53 pA) and of the always-on pfets (0.13 pA each), which enters the path beyond the header. At ss the junctions of M3 add 11 pA. The earlier drawing passed at tt (0.188) only because its floating sb half opened a gate in the shorted copy.
     - medium
     - Not fixed. The row compares the cut path with one whose own floor the header cannot touch, and a leakier gate would pass it by making the cell worse. The row stays open for the next review of the specification.
     - Bench mux2_leak, row mux2_header_cut (rung_clamp:spec:mux2_header_cut), with its second simulation, `make mux2-crosscheck`.
   * - G1
     - Found again by the independent review below: the header cut fails at tt (0.667 and 0.687) and ss (0.612 and 0.579) in its own decks, and the current that stays without any header (0.68 pA at tt) is about twice the Rule 1 path current the header removes (about 0.36 pA), so no header size meets the row.
     - high
     - None in the cell, as for M4. The row goes back to a review of the specification, which may judge the current through the off transmission gate or the header's drain instead.
     - Bench mux2_leak (rung_clamp:spec:mux2_header_cut).
   * - G2
     - Found again by the review: the worst state asleep at ss is 15.41 pA against 9.437 pA for mux2_1 (1.63 times). The same netlist with every ad, as, pd and ps removed draws at most 0.83 pA, so about 95% is junction leakage of the drawn diffusion, which the device sweep's bare devices never see.
     - high
     - None yet, as for M3. Shrinking or sharing the drains of the nodes that sit away from their well asleep is the next drawing's work.
     - Bench leakage, row sleep_leakage_hot (rung_clamp:spec:sleep_leakage_hot).
   * - G3
     - The always-on select inverter makes a sleeping net on S a sneak current. An S taken from the X of another sleeping MUX2 floated to 0.577, 1.008 and 0.480 V in three states at tt, and the cell drew 152, 65 and 12 nA against 0.87 pA. S swept asleep peaks at 2.26 uA at tt and 0.77 uA at ss. The plan names only A0 of the MUX2 and rc_lsbuf_lh_1 as inputs that take always-on nets, and its block says nothing of where the bypass MUX2 takes S from.
     - high
     - S takes only always-on or isolated nets, as A0 does, and the datasheet, the README and the port tables say so. The plan's own text is outside the project's files, so its change is left to the next review of the plan. The routed block must drive S from a port or an isolated net, and the sneak-path checker must report a sleeping S as the interface case.
     - A sneak-path case with a sleeping cell on S and the block's check that S and A0 of every MUX2 come from always-on or isolated nets. Neither is written yet (plan:case:G3_mux2_select_from_sleeping_net).
   * - G4
     - Wake-up glitch at ss with A0 = 0, A1 = 1 and S = 1. X sits at 1.564 V asleep, falls to 0.528 V after SLEEP_B rises and is back at 1.6 V 356 ps after the edge (0.498 V and 235 ps with the footer 150 ps ahead of the header), because m floats high with n1 and the footer pulls X down through the output nfet before n1 falls. At tt it dips to 0.95 V and settles in 161 ps.
     - medium
     - The datasheet says that X is valid only once it has settled, about 0.4 ns after the wake-up at ss, and that isolation downstream is released after that.
     - A wake-up bench from an operating point asleep, all eight states at every corner, counting 50% crossings. Not written yet (plan:case:G4_mux2_wake_glitch).
   * - G5
     - X overshoots when the cell goes to sleep with 50 ps sleep edges and 2 fF on X: 2.137 V at tt and 1.905 V at ss, and -0.169 V where X was low, as SLEEP and SLEEP_B couple onto the floating virtual rails that X follows. The review did not run ff, where VPWR is 1.95 V.
     - low
     - The datasheet gives the figures. A bound on the load or the SLEEP slew waits for the ff figure.
     - A sleep-entry transient at ff with the smallest load. Not run yet (plan:case:G5_mux2_sleep_overshoot).
   * - G6
     - The datasheet section, rows H1 and H2 and the wake-up notes of the characterisation still described the cell before M1 and M2 (0.5/0.25 um pfets, a 0.74/0.25 um header, the select inverter on the virtual rails and the pfet bar of 3.94 pA per um at tt).
     - medium
     - Rewritten against the drawn schematic, and the device tables made again with `make device-doc` on commit 7f6afe4.
     - Reading the three documents against cells/rc_mux2fh_1/rc_mux2fh_1.spice on the commit that lands the cell.

