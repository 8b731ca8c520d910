#include <gtest/gtest.h>

#include <filesystem>
#include <string>
#include <vector>

#include "benches/step_check.h"
#include "cells/rc_invf_1.h"
#include "characterise/characterise.h"
#include "characterise/ngspice.h"
#include "spice/spice.h"
#include "support/expect.h"
#include "support/invf_setup.h"
#include "support/scratch.h"

using namespace rungclamp;
using namespace rungclamp::test_support;
namespace fs = std::filesystem;

namespace {

// A folder as run_cell_deck leaves it, with the log of tests/cases
void lay_run(const fs::path& folder, const std::string& deck, const std::string& netlist, bool finished) {
  fs::create_directories(folder);
  write_text(folder / "deck.sp", deck);
  write_text(folder / "ngspice.log", read_text(case_path("characterise/invf_tt.out")));
  write_text(folder / cell_netlist_name, read_text(netlist));
  if (finished) write_text(folder / "ngspice.done", "exit 0\n");
}

Table table_of(std::vector<std::vector<double>> values) {
  Table table;
  for (std::size_t i = 0; i < values.size(); ++i) table.index_1.push_back(0.01 * static_cast<double>(i + 1));
  for (std::size_t j = 0; j < values.front().size(); ++j) table.index_2.push_back(0.001 * static_cast<double>(j + 1));
  table.values = std::move(values);
  return table;
}

CellModel one_arc_model(double delay_ns, double slew_ns, double energy_pj, double capacitance_pf) {
  CellModel model;
  model.name = "cell";
  PinModel input;
  input.name = "A";
  input.rise_capacitance = capacitance_pf;
  input.fall_capacitance = capacitance_pf;
  PinModel output;
  output.name = "Y";
  output.output = true;
  TimingArc arc;
  arc.related_pin = "A";
  arc.cell_fall = table_of({{delay_ns}});
  arc.fall_transition = table_of({{slew_ns}});
  output.timing.push_back(arc);
  InternalPower power;
  power.related_pin = "A";
  power.fall_power = table_of({{energy_pj}});
  output.power.push_back(power);
  model.pins = {input, output};
  return model;
}

std::size_t misses(const std::vector<EntryMove>& moves) {
  std::size_t count = 0;
  for (const EntryMove& move : moves) count += move.miss() ? 1 : 0;
  return count;
}

}  // namespace

// One thread in every deck

TEST(OneThread, SetBeforeTheFirstAnalysisPasses) {
  EXPECT_NO_THROW(check_one_thread("* title\n" + control_block() + "op\n.endc\n", "deck"));
  EXPECT_NO_THROW(check_one_thread("* title\n.CONTROL\n  set num_threads = 1\ntran 1p 1n\n.endc\n", "deck"));
}

TEST(OneThread, MissingLateOrOtherCountFails) {
  expect_error<NgspiceError>([] { check_one_thread("* title\nV1 a 0 1\n.end\n", "deck"); }, "deck: no control block");
  expect_error<NgspiceError>([] { check_one_thread("* t\n.control\nop\nset num_threads=1\n.endc\n", "deck"); },
                             "reaches \"op\" before");
  expect_error<NgspiceError>([] { check_one_thread("* t\n.control\nset num_threads=2\ntran 1p 1n\n.endc\n", "deck"); },
                             "\"set num_threads=2\" where one thread is wanted");
  expect_error<NgspiceError>([] { check_one_thread("* t\n.control\nprint v(a)\n.endc\n", "deck"); },
                             "reaches \".endc\" before");
  expect_error<NgspiceError>([] { check_one_thread("* t\n.control\nprint v(a)\n", "deck"); },
                             "never sets num_threads=1");
}

TEST(OneThread, LaterCountsAndSourcedFilesFail) {
  // a second count after the first, in the same block or a later one
  expect_error<NgspiceError>(
      [] { check_one_thread("* t\n.control\nset num_threads=1\nset num_threads=2\ntran 1p 1n\n.endc\n", "deck"); },
      "\"set num_threads=2\" where one thread is wanted");
  expect_error<NgspiceError>(
      [] { check_one_thread("* t\n.control\nset num_threads=1\n.endc\n.control\nunset num_threads\nop\n.endc\n", "d"); },
      "\"unset num_threads\" where one thread is wanted");
  // a sourced file or an optran could run before the count is set
  expect_error<NgspiceError>([] { check_one_thread("* t\n.control\nsource other.sp\nset num_threads=1\n.endc\n", "d"); },
                             "reaches \"source other.sp\" before");
  expect_error<NgspiceError>([] { check_one_thread("* t\n.control\noptran 0 0 0 1p 1n 0\nset num_threads=1\n.endc\n", "d"); },
                             "before set num_threads=1");
  // the count outside a control block is a line ngspice does not run
  expect_error<NgspiceError>([] { check_one_thread("* t\nset num_threads=1\n.control\nop\n.endc\n", "d"); },
                             "outside a control block");
}

TEST(OneThread, RunRefusesADeckWithout) {
  ScratchFolder folder;
  expect_error<NgspiceError>([&] { run_ngspice(folder.path(), "* t\n.control\nop\n.endc\n.end\n"); },
                             "before set num_threads=1");
  EXPECT_FALSE(fs::exists(folder / "ngspice.log"));
}

TEST(OneThread, CharacteriseDeckSetsIt) {
  PdkRoot pdk;
  for (const StepRule rule : {StepRule::following, StepRule::fine}) {
    SimSetup setup = invf_setup();
    setup.steps = rule;
    EXPECT_NO_THROW(check_one_thread(characterise_deck(rc_invf_1_logic(), setup), "characterise"));
  }
}

TEST(OneThread, EveryBenchDeckSetsIt) {
  std::size_t decks = 0;
  for (const auto& file : fs::directory_iterator(fs::path(RUNGCLAMP_SOURCE_DIR) / "benches")) {
    if (file.path().extension() != ".sp") continue;
    EXPECT_NO_THROW(check_one_thread(read_text(file.path()), file.path().string()));
    ++decks;
  }
  EXPECT_GT(decks, 0u);
}

// Transient settings

TEST(EdgeTiming, FineIsTheFirstRelease) {
  const EdgeTiming fast = edge_timing(10, 0.5, StepRule::fine);
  EXPECT_DOUBLE_EQ(fast.first_edge_ps, 1000);
  EXPECT_DOUBLE_EQ(fast.window_ps, 2000 + 10 / 0.6 + 75);
  EXPECT_DOUBLE_EQ(fast.step_ps, 1);
  EXPECT_DOUBLE_EQ(edge_timing(1500, 100, StepRule::fine).step_ps, 50);
}

TEST(EdgeTiming, StepIsAThirdOfTheFastestEdgeAndAtLeastTenPicoseconds) {
  // 17 fF: (5 + 68) / 3 = 24.3 ps; 7.1 fF: 33.4 / 3 = 11.1 ps, just over 10 ps
  EXPECT_NEAR(edge_timing(10, 17, StepRule::following).step_ps, 73.0 / 3, 1e-9);
  EXPECT_NEAR(edge_timing(10, 7.1, StepRule::following).step_ps, 33.4 / 3, 1e-9);
  // 5.5 fF: 27 / 3 = 9 ps is under 10 ps, and two thirds of 27 ps is over it
  EXPECT_DOUBLE_EQ(edge_timing(10, 5.5, StepRule::following).step_ps, 10);
  // 0.5 fF: two thirds of 7 ps, under 10 ps
  EXPECT_NEAR(edge_timing(10, 0.5, StepRule::following).step_ps, 7.0 / 1.5, 1e-9);
}

TEST(EdgeTiming, SlowRampTakesOverAndTheStepStaysUnderAHundredPicoseconds) {
  // 1500 ps: 2500 / 150 = 16.7 ps over 4.7 ps at 0.5 fF, and under 24.3 ps at 17 fF
  EXPECT_NEAR(edge_timing(1500, 0.5, StepRule::following).step_ps, 2500.0 / 150, 1e-9);
  EXPECT_NEAR(edge_timing(1500, 17, StepRule::following).step_ps, 73.0 / 3, 1e-9);
  // 73 fF: (5 + 292) / 3 = 99 ps, just under the cap; 100 fF's 135 ps is capped
  EXPECT_NEAR(edge_timing(10, 73, StepRule::following).step_ps, 297.0 / 3, 1e-9);
  EXPECT_DOUBLE_EQ(edge_timing(10, 100, StepRule::following).step_ps, 100);
  // the window is the first release's, the lead shorter
  const EdgeTiming point = edge_timing(53, 7.1, StepRule::following);
  EXPECT_DOUBLE_EQ(point.window_ps, edge_timing(53, 7.1, StepRule::fine).window_ps);
  EXPECT_DOUBLE_EQ(point.first_edge_ps, 200);
}

TEST(EdgeTiming, DeckWritesTheLargestStepAndTheTighterErrorControl) {
  PdkRoot pdk;
  const std::string deck = characterise_deck(rc_invf_1_logic(), invf_setup());
  // slew 50 ps, load 7.1 fF: (5 + 28.4) / 3 = 11.13 ps, and 200 + 2 x (2000 + 83.3 + 1065) ps in all
  EXPECT_NE(deck.find("tran 1p 6496.6667p 0 11.133333p\n"), std::string::npos) << deck;
  EXPECT_NE(deck.find(".option chgtol=1e-18 trtol=1\n.include netlist.spice\n"), std::string::npos) << deck;
  // the leakage at a window's end is a mean, not one sample
  EXPECT_NE(deck.find("_idle avg i(vvpwr) from="), std::string::npos);

  SimSetup fine = invf_setup();
  fine.steps = StepRule::fine;
  const std::string first = characterise_deck(rc_invf_1_logic(), fine);
  EXPECT_NE(first.find("tran 1.6666667p 7296.6667p\n"), std::string::npos) << first;
  EXPECT_EQ(first.find("chgtol"), std::string::npos);
}

TEST(ReturnEdge, RunsAgainFromTheOperatingPointOfItsState) {
  PdkRoot pdk;
  const std::string deck = characterise_deck(rc_invf_1_logic(), invf_setup());
  // A falls awake from its held high level, one edge in a window of its own
  const std::size_t run = deck.find("* A back from the operating point, slew 50 ps, load 7.1 fF\n");
  ASSERT_NE(run, std::string::npos) << deck;
  const std::string body = deck.substr(run, deck.find("destroy all", run) - run);
  EXPECT_NE(body.find("alter @v_sleep_b[pwl] = [ 0p 1.8 ]\n"), std::string::npos) << body;
  EXPECT_NE(body.find("alter @v_a[pwl] = [ 0p 1.8 200p 1.8 283.33333p 0 ]\ntran 1p 3348.3333p 0 11.133333p\n"),
            std::string::npos)
      << body;
  EXPECT_NE(body.find("meas tran l1_0_1_e1_op_delay trig v(in_a) val=0.9 td=200p fall=1 targ v(out_y) val=0.9 "
                      "td=200p rise=1\n"),
            std::string::npos)
      << body;
  // one such run a load, none for the first edges or the enable runs, whose
  // return edge leaves Y floating
  std::size_t runs = 0;
  for (std::size_t at = deck.find("back from the operating point"); at != std::string::npos;
       at = deck.find("back from the operating point", at + 1)) {
    ++runs;
  }
  EXPECT_EQ(runs, 2u);
  EXPECT_EQ(deck.find("_e0_op_"), std::string::npos);
}

// Reading back a finished run

TEST(ReadFinishedRun, TheSameDeckReads) {
  ScratchFolder folder;
  lay_run(folder.path(), "deck text\n", case_path("characterise/invf.spice"), true);
  EXPECT_NO_THROW(read_finished_run(folder.path(), "deck text\n"));
}

TEST(ReadFinishedRun, OtherDeckUnfinishedOrMissingFails) {
  ScratchFolder folder;
  lay_run(folder / "other", "deck text\n", case_path("characterise/invf.spice"), true);
  expect_error<NgspiceError>([&] { read_finished_run(folder / "other", "deck text 2\n"); }, "not the deck");
  lay_run(folder / "cut", "deck text\n", case_path("characterise/invf.spice"), false);
  expect_error<NgspiceError>([&] { read_finished_run(folder / "cut", "deck text\n"); }, "did not finish");
  expect_error<NgspiceError>([&] { read_finished_run(folder / "none", "deck text\n"); }, "no run");
}

TEST(ReadFinishedRun, GarbledLogFails) {
  ScratchFolder folder;
  lay_run(folder.path(), "deck text\n", case_path("characterise/invf.spice"), true);
  write_text(folder / "ngspice.log", read_text(case_path("characterise/invf_garbled.out")));
  EXPECT_THROW(read_finished_run(folder.path(), "deck text\n"), NgspiceError);
}

TEST(ReadCellDeck, ReadsTheCharacterisersRunOfTheSameNetlist) {
  PdkRoot pdk;
  ScratchFolder folder;
  const SimSetup setup = invf_setup();
  lay_run(folder.path(), characterise_deck(rc_invf_1_logic(), setup), setup.netlist, true);
  const NgspiceOutput output = read_cell_deck(rc_invf_1_logic(), setup, folder.path());
  EXPECT_NO_THROW(read_cell_model(rc_invf_1_logic(), 1, setup, output));
}

TEST(ReadCellDeck, OtherStepsOrOtherDevicesFail) {
  PdkRoot pdk;
  ScratchFolder folder;
  SimSetup setup = invf_setup();
  lay_run(folder.path(), characterise_deck(rc_invf_1_logic(), setup), setup.netlist, true);

  SimSetup fine = setup;
  fine.steps = StepRule::fine;
  expect_error<NgspiceError>([&] { read_cell_deck(rc_invf_1_logic(), fine, folder.path()); }, "not the deck");

  // the same ports with a wider footer give the same deck but not the same cell
  const std::string text = read_text(setup.netlist);
  const std::string wider = text.substr(0, text.find("w=2.1")) + "w=2.52" + text.substr(text.find("w=2.1") + 5);
  write_text(folder / "wider.spice", wider);
  setup.netlist = (folder / "wider.spice").string();
  expect_error<CharacteriseError>([&] { read_cell_deck(rc_invf_1_logic(), setup, folder.path()); }, "differs from");
}

TEST(SubcktText, FromItsLineToItsEnds) {
  const std::string text = subckt_text(case_path("characterise/invf.spice"), "RC_INVF_1");
  EXPECT_EQ(text.rfind(".subckt rc_invf_1 A SLEEP_B", 0), 0u) << text;
  EXPECT_EQ(text.substr(text.size() - 6), ".ends\n");
  EXPECT_THROW(subckt_text(case_path("characterise/invf.spice"), "nocell"), SpiceError);
  EXPECT_THROW(subckt_text(case_path("characterise/none.spice"), "rc_invf_1"), SpiceError);
}

TEST(SubcktText, SameSubcircuitOrNot) {
  ScratchFolder folder;
  const std::string text = read_text(case_path("characterise/invf.spice"));
  write_text(folder / "copy.spice", "* a copy\n" + text);
  write_text(folder / "wider.spice", text.substr(0, text.find("w=2.1")) + "w=2.52" + text.substr(text.find("w=2.1") + 5));
  const std::string copy = (folder / "copy.spice").string();
  EXPECT_NO_THROW(require_same_subckt(copy, case_path("characterise/invf.spice"), "rc_invf_1"));
  expect_error<SpiceError>([&] { require_same_subckt((folder / "wider.spice").string(), copy, "rc_invf_1"); },
                           "wider.spice: rc_invf_1 differs from");
  expect_error<SpiceError>([&] { require_same_subckt(copy, case_path("characterise/none.spice"), "rc_invf_1"); },
                           "cannot open file");
}

// Step check

TEST(StepCheck, DelayMovesByLessThanOnePercentOrHalfAPicosecond) {
  // 200 ps: 1% is 2 ps, so 1.9 ps passes and 2.1 ps does not
  EXPECT_FALSE((EntryMove{"d", FigureKind::delay, 0.2, 0.2019}).miss());
  EXPECT_TRUE((EntryMove{"d", FigureKind::delay, 0.2, 0.2021}).miss());
  EXPECT_TRUE((EntryMove{"d", FigureKind::delay, 0.2021, 0.2}).miss());
  // 20 ps: 0.5 ps is more than 1%, so 0.49 ps passes and 0.51 ps does not
  EXPECT_FALSE((EntryMove{"t", FigureKind::transition, 0.02, 0.02049}).miss());
  EXPECT_TRUE((EntryMove{"t", FigureKind::transition, 0.02, 0.02051}).miss());
  EXPECT_TRUE((EntryMove{"t", FigureKind::transition, 0.02051, 0.02}).miss());
}

TEST(StepCheck, EnergyAndCapacitanceMoveByLessThanOnePercent) {
  // no absolute floor: 0.99% of 1 fJ passes, 1.01% does not, either way round
  EXPECT_FALSE((EntryMove{"e", FigureKind::energy, 0.001, 0.0010099}).miss());
  EXPECT_TRUE((EntryMove{"e", FigureKind::energy, 0.001, 0.0010101}).miss());
  EXPECT_TRUE((EntryMove{"e", FigureKind::energy, -0.001, -0.0009899}).miss());
  EXPECT_FALSE((EntryMove{"c", FigureKind::capacitance, 0.002, 0.0019801}).miss());
  EXPECT_TRUE((EntryMove{"c", FigureKind::capacitance, 0.002, 0.0019799}).miss());
}

TEST(StepCheck, NoMoveIsNoMissAtZero) {
  EXPECT_FALSE((EntryMove{"e", FigureKind::energy, 0, 0}).miss());
  EXPECT_TRUE((EntryMove{"e", FigureKind::energy, 0, 1e-9}).miss());
  EXPECT_FALSE((EntryMove{"d", FigureKind::delay, 0, 0}).miss());
}

TEST(StepCheck, ComparesEveryTableAndInputCapacitance) {
  const auto moves = compare_models(one_arc_model(0.2, 0.05, 0.001, 0.002), one_arc_model(0.21, 0.05, 0.001, 0.0021));
  ASSERT_EQ(moves.size(), 5u);
  EXPECT_EQ(misses(moves), 3u);
  EXPECT_EQ(moves[2].where, "cell Y cell_fall from A [0][0]");
  std::ostringstream out;
  EXPECT_EQ(report_moves("cell tt: ", moves, out), 3u);
  EXPECT_NE(out.str().find("cell tt: miss: cell Y cell_fall from A [0][0]: 200 ps fine, 210 ps following (5%)"),
            std::string::npos)
      << out.str();
  EXPECT_NE(out.str().find("cell tt: 3 of 5 entries moved"), std::string::npos) << out.str();
}

TEST(StepCheck, ModelsOfOtherShapeFail) {
  const CellModel model = one_arc_model(0.2, 0.05, 0.001, 0.002);
  CellModel other = model;
  other.pins[1].timing[0].cell_fall = table_of({{0.2, 0.3}});
  expect_error<StepCheckError>([&] { compare_models(model, other); }, "tables of different shapes");
  other = model;
  other.pins[1].timing[0].cell_rise = table_of({{0.2}});
  expect_error<StepCheckError>([&] { compare_models(model, other); }, "a table only one model has");
  other = model;
  other.pins[1].timing[0].when = "B";
  expect_error<StepCheckError>([&] { compare_models(model, other); }, "arc 0 differs");
  other = model;
  other.pins.pop_back();
  expect_error<StepCheckError>([&] { compare_models(model, other); }, "pins differ");
}

// CPU time of a run

TEST(ChildCpuSeconds, ReadsTheChildrensLine) {
  EXPECT_NEAR(child_cpu_seconds("0m0.010s 0m0.002s\n1m23.500000s 0m1.250000s\n", "times"), 84.75, 1e-9);
}

TEST(ChildCpuSeconds, MissingOrGarbledLineFails) {
  expect_error<NgspiceError>([] { child_cpu_seconds("0m0.010s 0m0.002s\n", "times"); }, "times: no child CPU time");
  expect_error<NgspiceError>([] { child_cpu_seconds("0m0.010s 0m0.002s\n1m23.5s\n", "times"); }, "no child CPU time");
  expect_error<NgspiceError>([] { child_cpu_seconds("", "times"); }, "no child CPU time");
}
