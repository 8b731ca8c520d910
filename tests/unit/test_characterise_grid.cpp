#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cells/rc_invf_1.h"
#include "cells/registry.h"
#include "characterise/characterise.h"
#include "benches/footer.h"
#include "characterise/ngspice.h"
#include "cli/cli.h"
#include "support/invf_setup.h"
#include "support/scratch.h"

using namespace rungclamp;
using namespace rungclamp::test_support;
namespace fs = std::filesystem;

namespace {

const std::string limits = std::string(RUNGCLAMP_SOURCE_DIR) + "/signoff/rung_clamp.limits.toml";

NgspiceOutput parsed(const std::string& name) {
  return parse_ngspice_output(read_text(case_path("characterise/" + name)), name);
}

void expect_error(const std::function<void()>& read, const std::string& part) {
  try {
    read();
    ADD_FAILURE() << "no error, expected one with: " << part;
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
  }
}

// Both readers on one case must fail naming `part`
void expect_unreadable(const std::string& name, const std::string& part) {
  SCOPED_TRACE(name);
  const CellLogic logic = rc_invf_1_logic();
  expect_error([&] { read_toggle_tables(logic, invf_setup(), parsed(name)); }, part);
  expect_error([&] { read_cell_model(logic, 1, invf_setup(), parsed(name)); }, part);
}

ToggleTables edge_tables(bool pin_rises, std::vector<std::vector<double>> delay_ns) {
  ToggleTables tables;
  tables.toggle.pin = "A";
  tables.toggle.output = "Y";
  tables.toggle.pin_rises = pin_rises;
  tables.delay_ns = std::move(delay_ns);
  for (const auto& row : tables.delay_ns) {
    tables.energy_pj.emplace_back(row.size(), 0.005);
    tables.slew_ns.emplace_back(row.size(), 0.04);
  }
  return tables;
}

int cli(const std::vector<std::string>& args, std::string& err) {
  std::ostringstream out, errors;
  const int status = run_cli(args, registered_cells(), out, errors);
  err = errors.str();
  return status;
}

}  // namespace

// Reading a characterise run

TEST(CharacteriseRead, CompleteRunReads) {
  const CellModel model = read_cell_model(rc_invf_1_logic(), 1, invf_setup(), parsed("invf_tt.out"));
  for (const TimingArc& arc : model.pin("Y").timing) {
    if (arc.related_pin != "A" || arc.type != ArcType::combinational) continue;
    ASSERT_TRUE(arc.cell_fall && arc.cell_rise && arc.rise_transition);
    EXPECT_NEAR(arc.cell_fall->values[0][0], 0.02850643, 1e-9);
    EXPECT_NEAR(arc.cell_fall->values[0][1], 0.06479781, 1e-9);
    // A falling: after the rise at 1.2 fF (47.566 ps against 47.558 ps from
    // the operating point), from the operating point at 7.1 fF
    EXPECT_NEAR(arc.cell_rise->values[0][0], 0.04756603, 1e-9);
    EXPECT_NEAR(arc.rise_transition->values[0][0], 2.566492 - 2.541891, 1e-9);
    EXPECT_NEAR(arc.cell_rise->values[0][1], 0.1078924, 1e-9);
    EXPECT_NEAR(arc.rise_transition->values[0][1], 0.4082866 - 0.3044093, 1e-9);
    return;
  }
  ADD_FAILURE() << "no combinational arc from A";
}

TEST(CharacteriseRead, GarbledCutOrMissingFigureFails) {
  expect_unreadable("invf_garbled.out", "invf_garbled.out:223: figure l0_0_1_e0_delay is not a number: 1.#117256e-10");
  expect_unreadable("invf_cut.out", "no figure l1_0_0_e0_settled");
  expect_unreadable("invf_missing.out", "no figure l2_0_1_e0_t80");
}

TEST(CharacteriseRead, DisabledOutputMustBeReleasedByTheEndOfItsWindow) {
  // the held current at the window's end, against its value at the edge: 10.3% fails, 9.8% reads
  const CellLogic logic = rc_invf_1_logic();
  expect_error([&] { read_toggle_tables(logic, invf_setup(), parsed("invf_still_driving.out")); },
               "SLEEP_B does not disable Y by the end of its window");
  EXPECT_NO_THROW(read_toggle_tables(logic, invf_setup(), parsed("invf_nearly_released.out")));
}

TEST(CharacteriseRead, OutputMustSettleWithinTenPercent) {
  expect_unreadable("invf_unsettled.out", "Y at 1.619 V at the end of its window (slew 50 ps, load 1.2 fF)");
  EXPECT_NO_THROW(read_cell_model(rc_invf_1_logic(), 1, invf_setup(), parsed("invf_nearly_settled.out")));
  expect_unreadable("invf_op_unsettled.out",
                    "Y at 1.619 V at the end of its window (slew 50 ps, load 1.2 fF, from the operating point)");
  EXPECT_NO_THROW(read_cell_model(rc_invf_1_logic(), 1, invf_setup(), parsed("invf_op_nearly_settled.out")));
}

TEST(CharacteriseRead, ReturnEdgeNeedsItsRunFromTheOperatingPoint) {
  std::string text = read_text(case_path("characterise/invf_tt.out"));
  const std::size_t line = text.find("l1_0_1_e1_op_t80");
  ASSERT_NE(line, std::string::npos);
  text.erase(line, text.find('\n', line) + 1 - line);
  const NgspiceOutput output = parse_ngspice_output(text, "cut");
  expect_error([&] { read_cell_model(rc_invf_1_logic(), 1, invf_setup(), output); }, "no figure l1_0_1_e1_op_t80");
}

// The slowest side state at each point gives the delay, and the slew and energy there
TEST(CharacteriseRead, SlowestSideStateGivesDelaySlewAndEnergy) {
  CellLogic logic;
  logic.name = "two_sides";
  logic.inputs = {"A", "B"};
  logic.outputs = {{"Y", Expression::parse("!A"), Expression()}};
  SimSetup setup = invf_setup();
  const CellModel model = read_cell_model(logic, 1, setup, parsed("two_sides.out"));

  const PinModel& y = model.pin("Y");
  ASSERT_EQ(y.timing.size(), 1u);
  ASSERT_EQ(y.power.size(), 1u);
  const TimingArc& arc = y.timing[0];
  ASSERT_TRUE(arc.cell_fall && arc.fall_transition && y.power[0].fall_power);
  // B = 1 is slower at 1.2 fF and B = 0 at 7.1 fF
  EXPECT_NEAR(arc.cell_fall->values[0][0], 0.040, 1e-9);
  EXPECT_NEAR(arc.cell_fall->values[0][1], 0.090, 1e-9);
  EXPECT_NEAR(arc.fall_transition->values[0][0], 0.022, 1e-9);
  EXPECT_NEAR(arc.fall_transition->values[0][1], 0.050, 1e-9);
  EXPECT_NEAR(y.power[0].fall_power->values[0][0], 1.8 * 1e-3, 1e-12);
  EXPECT_NEAR(y.power[0].fall_power->values[0][1], 1.8 * 3e-3, 1e-12);

  // A falling takes the slower of each side state's two runs, then the
  // slowest side state: B = 0 from the operating point at 1.2 fF, B = 1
  // after the rise at 7.1 fF
  ASSERT_TRUE(arc.cell_rise && arc.rise_transition && y.power[0].rise_power);
  EXPECT_NEAR(arc.cell_rise->values[0][0], 0.070, 1e-9);
  EXPECT_NEAR(arc.rise_transition->values[0][0], 0.040, 1e-9);
  EXPECT_NEAR(y.power[0].rise_power->values[0][0], (1.8 * 6e-15 - 1.2e-15 * 1.8 * 1.8) * 1e12, 1e-12);
  EXPECT_NEAR(arc.cell_rise->values[0][1], 0.110, 1e-9);
  EXPECT_NEAR(arc.rise_transition->values[0][1], 0.070, 1e-9);
  EXPECT_NEAR(y.power[0].rise_power->values[0][1], (1.8 * 1.4e-14 - 7.1e-15 * 1.8 * 1.8) * 1e12, 1e-12);
}

// Slowest of several tables

TEST(Slowest, LargestInEitherOrder) {
  const std::vector<std::vector<double>> first{{5, 1}}, second{{3, 4}};
  EXPECT_EQ(slowest_index({first, second}), (std::vector<std::vector<std::size_t>>{{0, 1}}));
  EXPECT_EQ(slowest_index({second, first}), (std::vector<std::vector<std::size_t>>{{1, 0}}));
  EXPECT_EQ(slowest({first, second}), (std::vector<std::vector<double>>{{5, 4}}));
  EXPECT_EQ(slowest({second, first}), (std::vector<std::vector<double>>{{5, 4}}));
}

TEST(Slowest, EqualValuesPickTheFirst) {
  EXPECT_EQ(slowest_index({{{2, 2}}, {{2, 2}}}), (std::vector<std::vector<std::size_t>>{{0, 0}}));
}

TEST(Slowest, DifferentShapesOrNoTablesFail) {
  using Tables = std::vector<std::vector<std::vector<double>>>;
  EXPECT_THROW(slowest(Tables{}), CharacteriseError);
  EXPECT_THROW(slowest(Tables{{{1, 2}}, {{1}}}), CharacteriseError);
  EXPECT_THROW(slowest(Tables{{{1}}, {{1, 2}}}), CharacteriseError);
  EXPECT_THROW(slowest(Tables{{{1}}, {{1}, {2}}}), CharacteriseError);
  EXPECT_THROW(slowest(Tables{{{1}, {2}}, {{1}}}), CharacteriseError);
  EXPECT_THROW(slowest(Tables{{}, {{1}}}), CharacteriseError);
  EXPECT_THROW(slowest(Tables{{{1}}, {}}), CharacteriseError);
}

// Footer penalty over the grid

TEST(CompareGrid, ReferenceOfTwentyPicosecondsIsIn) {
  const GridPenalty penalty =
      compare_grid({edge_tables(true, {{0.022, 0.022}})}, {edge_tables(true, {{0.02001, 0.01999}})});
  ASSERT_EQ(penalty.points.size(), 1u);
  EXPECT_EQ(penalty.points[0].load_index, 0u);
  EXPECT_EQ(penalty.left_out, 1u);
}

TEST(CompareGrid, SlowestInEitherOrderAndMean) {
  // 20% at one point and 10% at the other
  const GridPenalty first = compare_grid({edge_tables(true, {{0.030, 0.033}})}, {edge_tables(true, {{0.025, 0.030}})});
  const GridPenalty second = compare_grid({edge_tables(true, {{0.033, 0.030}})}, {edge_tables(true, {{0.030, 0.025}})});
  EXPECT_EQ(first.slowest().load_index, 0u);
  EXPECT_EQ(second.slowest().load_index, 1u);
  EXPECT_NEAR(first.slowest_pct(), 20, 1e-9);
  EXPECT_NEAR(second.slowest_pct(), 20, 1e-9);
  EXPECT_NEAR(first.mean_pct(), 15, 1e-9);
}

TEST(CompareGrid, MismatchedEdgesOrShapesFail) {
  const ToggleTables rise = edge_tables(true, {{0.03, 0.03}});
  EXPECT_THROW(compare_grid({rise}, {edge_tables(false, {{0.03, 0.03}})}), FooterError);
  EXPECT_THROW(compare_grid({rise}, {rise, edge_tables(false, {{0.03, 0.03}})}), FooterError);
  EXPECT_THROW(compare_grid({rise}, {edge_tables(true, {{0.03}})}), FooterError);
  EXPECT_THROW(compare_grid({rise}, {edge_tables(true, {{0.03, 0.03}, {0.03, 0.03}})}), FooterError);

  // a footed edge whose energy table is short of its delay table
  ToggleTables short_energy = rise;
  short_energy.energy_pj[0].pop_back();
  EXPECT_THROW(compare_grid({short_energy}, {rise}), FooterError);

  // and one whose slew table is short of it
  ToggleTables short_slew = rise;
  short_slew.slew_ns[0].pop_back();
  EXPECT_THROW(compare_grid({short_slew}, {rise}), FooterError);
}

// Edges of A with B held low and high, as the grid of rc_xor2f_1 holds them
ToggleTables held_tables(bool b_high, double delay_ns) {
  ToggleTables tables = edge_tables(true, {{delay_ns}});
  tables.toggle.side = {{"B", b_high}, {"SLEEP_B", true}};
  return tables;
}

TEST(GridPoint, MatchesPinHeldInputsAndSenseInEitherOrder) {
  const ToggleTables low = held_tables(false, 0.030);
  const ToggleTables high = held_tables(true, 0.040);
  const PointEdge b_high{"A", {{"B", true}}, true, false};
  const PointEdge b_low{"A", {{"B", false}}, true, true};
  for (const bool low_first : {true, false}) {
    SCOPED_TRACE(low_first ? "B low first" : "B high first");
    const std::vector<ToggleTables> footed = low_first ? std::vector<ToggleTables>{low, high}
                                                       : std::vector<ToggleTables>{high, low};
    const GridPenalty penalty = compare_grid(footed, footed);
    EXPECT_DOUBLE_EQ(grid_point(penalty, b_high, {"SLEEP_B"}, 0, 0).footed_ns, 0.040);
    EXPECT_DOUBLE_EQ(grid_point(penalty, b_low, {"SLEEP_B"}, 0, 0).footed_ns, 0.030);
    EXPECT_DOUBLE_EQ(grid_point(penalty, b_low, {"SLEEP_B"}, 0, 0).footed_slew_ns, 0.04);
  }
}

TEST(GridPoint, NoneOrTwoFail) {
  const ToggleTables low = held_tables(false, 0.030);
  const GridPenalty one = compare_grid({low}, {low});
  EXPECT_THROW(grid_point(one, {"A", {{"B", true}}, true, false}, {"SLEEP_B"}, 0, 0), FooterError);
  EXPECT_THROW(grid_point(one, {"A", {{"B", false}}, false, false}, {"SLEEP_B"}, 0, 0), FooterError);
  EXPECT_THROW(grid_point(one, {"B", {{"A", false}}, true, false}, {"SLEEP_B"}, 0, 0), FooterError);
  EXPECT_THROW(grid_point(one, {"A", {{"B", false}}, true, true}, {"SLEEP_B"}, 0, 1), FooterError);

  // a header pin in the grid's side states is left out only when named
  GridPenalty headed = one;
  headed.points.front().toggle.side["SLEEP"] = false;
  EXPECT_DOUBLE_EQ(grid_point(headed, {"A", {{"B", false}}, true, true}, {"SLEEP_B", "SLEEP"}, 0, 0).footed_ns, 0.030);
  EXPECT_THROW(grid_point(headed, {"A", {{"B", false}}, true, true}, {"SLEEP_B"}, 0, 0), FooterError);

  GridPenalty twice = one;
  twice.points.push_back(twice.points.front());
  EXPECT_THROW(grid_point(twice, {"A", {{"B", false}}, true, true}, {"SLEEP_B"}, 0, 0), FooterError);
}

// Under signoff every figure printed under a row's name is judged, so two
// cells in one run give two values of each, in the order of the cells.
TEST(GridReport, TwoCellsPrintOneFigureEach) {
  const Grid grid{{10, 20}, {1, 2}};
  const GridPenalty invf = compare_grid({edge_tables(true, {{0.030, 0.033}})}, {edge_tables(true, {{0.025, 0.030}})});
  const GridPenalty xor2 = compare_grid({edge_tables(true, {{0.033, 0.031}})}, {edge_tables(true, {{0.030, 0.031}})});
  std::ostringstream out;
  report_grid_penalty(out, "rc_invf_1", "tt", grid, invf);
  report_grid_penalty(out, "rc_xor2f_1", "tt", grid, xor2);

  const NgspiceOutput figures = parse_ngspice_output(out.str(), "report");
  EXPECT_EQ(figures.values.at("penalty_slowest_pct"), (std::vector<double>{20, 10}));
  EXPECT_EQ(figures.values.at("penalty_mean_pct"), (std::vector<double>{15, 5}));
  EXPECT_DOUBLE_EQ(figures.single("rc_invf_1_penalty_slowest_pct"), 20);
  EXPECT_DOUBLE_EQ(figures.single("rc_xor2f_1_penalty_mean_pct"), 5);
  EXPECT_NE(out.str().find("rc_xor2f_1 tt: slowest is A rising at 10 ps, 1 fF"), std::string::npos) << out.str();

  const Grid small{{}, {}};
  EXPECT_THROW(report_grid_penalty(out, "rc_invf_1", "tt", small, invf), FooterError);
}

TEST(CompareGrid, NoPointInTheDomainFails) {
  EXPECT_THROW(compare_grid({edge_tables(true, {{0.03}})}, {edge_tables(true, {{0.019}})}), FooterError);
}

// Command line

TEST(CharacteriseCommand, MissingNetlistFailsAndLeavesNoViews) {
  ScratchFolder out;
  fs::create_directories(out / "lib");
  fs::create_directories(out / "verilog");
  write_text(out / "lib/rung_clamp__tt.lib", "library (stale) {}\n");
  write_text(out / "verilog/rc_invf_1.v", "module stale; endmodule\n");

  std::string err;
  EXPECT_EQ(cli({"characterise", "rc_invf_1", "--corner", "tt", "--out", out.path().string(), "--limits", limits}, err),
            1);
  EXPECT_NE(err.find("extracted/rc_invf_1.spice: no extracted netlist"), std::string::npos) << err;
  EXPECT_NE(err.find("no library is written"), std::string::npos) << err;
  EXPECT_FALSE(fs::exists(out / "lib/rung_clamp__tt.lib"));
  EXPECT_FALSE(fs::exists(out / "verilog/rc_invf_1.v"));
}

TEST(FooterDelayCommand, NetlistWithoutCorner) {
  std::string err;
  EXPECT_EQ(cli({"footer-delay", "rc_invf_1", "--netlist", case_path("characterise/invf.spice"), "--out", "x"}, err), 2);
  EXPECT_NE(err.find("--netlist and --corner go together"), std::string::npos) << err;
}

// A netlist without rc_invf_1 would fail at once if the grid ran, so an
// index outside the grid must be caught before any simulation.
TEST(FooterDelayCommand, CheckPointMustBeTwoIndicesInsideTheGrid) {
  ScratchFolder out;
  const std::vector<std::string> direct{"footer-delay", "rc_invf_1", "--netlist", case_path("footer/gated.spice"),
                                        "--corner", "tt", "--limits", limits, "--out", out.path().string()};
  std::string err;
  for (const std::string text : {"2", "1,2,3", "a,b"}) {
    std::vector<std::string> args = direct;
    args.insert(args.end(), {"--check-point", text});
    EXPECT_EQ(cli(args, err), 2) << text;
    EXPECT_NE(err.find("--check-point needs two grid indices"), std::string::npos) << err;
  }
  for (const std::string text : {"7,0", "0,7"}) {
    std::vector<std::string> args = direct;
    args.insert(args.end(), {"--check-point", text});
    EXPECT_EQ(cli(args, err), 2) << text;
    EXPECT_NE(err.find("--check-point lies outside the grid"), std::string::npos) << err;
  }
  EXPECT_EQ(cli({"footer-delay", "rc_invf_1", "--check-point", "1,1"}, err), 2);
  EXPECT_NE(err.find("--check-point needs --netlist and --corner"), std::string::npos) << err;
}

TEST(FooterDelayCommand, NoSignoffVariablesAndNoNetlist) {
  const std::vector<std::string> names{"SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                       "SIGNOFF_DIR"};
  std::map<std::string, std::string> saved;
  for (const std::string& name : names) {
    if (const char* value = std::getenv(name.c_str())) saved[name] = value;
    ::unsetenv(name.c_str());
  }

  std::string err;
  const int status = cli({"footer-delay", "rc_invf_1"}, err);
  for (const auto& [name, value] : saved) ::setenv(name.c_str(), value.c_str(), 1);
  EXPECT_EQ(status, 1);
  EXPECT_NE(err.find("SIGNOFF_CORNER is not set, and --netlist is not given"), std::string::npos) << err;
}

// The committed library

TEST(CommittedLibrary, OpenStaReadsTtWithoutComplaint) {
  ScratchFolder folder;
  write_text(folder / "read.tcl", "read_liberty " + std::string(RUNGCLAMP_SOURCE_DIR) +
                                      "/lib/rung_clamp__tt.lib\nreport_lib_cell rung_clamp__tt/rc_invf_1\n");
  const ToolRun run = run_tool("sta -no_init -no_splash -exit read.tcl", folder.path());
  ASSERT_NE(run.status, 127) << "sta is not on PATH";
  EXPECT_EQ(run.status, 0) << run.output;
  EXPECT_TRUE(complaints(run.output).empty()) << joined(complaints(run.output));
  EXPECT_NE(run.output.find("Cell rc_invf_1"), std::string::npos) << run.output;
}
