#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <functional>
#include <limits>
#include <string>
#include <vector>

#include "characterise/liberty.h"
#include "support/invf_model.h"
#include "support/mux2fh_model.h"
#include "support/scratch.h"

using namespace rungclamp;
using namespace rungclamp::test_support;
namespace fs = std::filesystem;

namespace {

// OpenSTA reads one library and reports its cells; any warning or error fails
ToolRun read_with_sta(const ScratchFolder& folder, const std::string& library_file,
                      const std::vector<std::string>& cells) {
  std::string script = "read_liberty " + library_file + "\n";
  for (const std::string& cell : cells) script += "report_lib_cell " + cell + "\n";
  write_text(folder / "read.tcl", script);
  return run_tool("sta -no_init -no_splash -exit read.tcl", folder.path());
}

ToolRun read_with_yosys(const ScratchFolder& folder, const std::string& library_file) {
  return run_tool("yosys -p 'read_liberty -lib " + library_file + "'", folder.path());
}

void expect_clean(const ToolRun& run, const std::string& tool) {
  ASSERT_NE(run.status, 127) << tool << " is not on PATH";
  EXPECT_EQ(run.status, 0) << run.output;
  EXPECT_TRUE(complaints(run.output).empty()) << joined(complaints(run.output));
}

std::size_t count_of(const std::string& text, const std::string& part) {
  std::size_t count = 0;
  for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
  return count;
}

TimingArc& arc_of(LibraryModel& library, const std::string& from, ArcType type) {
  for (TimingArc& arc : library.cells[0].pins[2].timing) {
    if (arc.related_pin == from && arc.type == type) return arc;
  }
  throw std::runtime_error("no such arc in the test model");
}

// A change to a good model and the error it must raise
struct Refusal {
  const char* name;
  std::function<void(LibraryModel&)> change;
  const char* message;
};

void expect_liberty_error(const LibraryModel& library, const std::string& part) {
  try {
    write_liberty(library);
    ADD_FAILURE() << "no error, expected one with: " << part;
  } catch (const LibertyError& error) {
    EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
  }
}

}  // namespace

// Tools read what we write

TEST(LibertyWriter, OpenStaReadsTheLibraryWithoutComplaint) {
  ScratchFolder folder;
  write_file_atomically((folder / "rc.lib").string(), write_liberty(invf_library()));

  const ToolRun run = read_with_sta(folder, "rc.lib", {"rung_clamp__tt/rc_invf_1"});
  expect_clean(run, "sta");
  EXPECT_NE(run.output.find("VGNDV ground"), std::string::npos) << run.output;
  EXPECT_NE(run.output.find("Y tristate enable=!(!SLEEP_B*A) function=!A"), std::string::npos) << run.output;
  EXPECT_NE(run.output.find("when SLEEP_B"), std::string::npos) << run.output;
  EXPECT_EQ(count_of(run.output, "tristate enable\n"), 2u) << run.output;
  EXPECT_EQ(count_of(run.output, "tristate disable\n"), 2u) << run.output;
}

TEST(LibertyWriter, OpenStaReadsTheHeadedCellWithoutComplaint) {
  ScratchFolder folder;
  write_file_atomically((folder / "rc.lib").string(), write_liberty(mux2fh_library()));

  const ToolRun run = read_with_sta(folder, "rc.lib", {"rung_clamp__tt/rc_mux2fh_1"});
  expect_clean(run, "sta");
  EXPECT_NE(run.output.find("VGNDV ground"), std::string::npos) << run.output;
  EXPECT_NE(run.output.find("VPWRV power"), std::string::npos) << run.output;
  EXPECT_NE(run.output.find("X tristate enable=SLEEP_B function=(S*A1)+(!S*A0)"), std::string::npos) << run.output;
  EXPECT_EQ(count_of(run.output, "tristate enable\n"), 2u) << run.output;
  EXPECT_EQ(count_of(run.output, "tristate disable\n"), 2u) << run.output;
}

TEST(LibertyWriter, YosysReadsTheLibraryWithoutComplaint) {
  ScratchFolder folder;
  write_file_atomically((folder / "rc.lib").string(), write_liberty(invf_library()));

  const ToolRun run = read_with_yosys(folder, "rc.lib");
  expect_clean(run, "yosys");
  EXPECT_NE(run.output.find("Imported 1 cell types"), std::string::npos) << run.output;
}

// The readers above must see a complaint where there is one. This library has
// a disable arc with cell_rise and no rise_transition.
TEST(LibertyWriter, ReadersCatchWarningsAndBrokenText) {
  ScratchFolder folder;
  fs::copy_file(case_path("liberty/disable_without_transition.lib"), folder / "warn.lib");
  fs::copy_file(case_path("liberty/cut.lib"), folder / "cut.lib");

  const ToolRun warned = read_with_sta(folder, "warn.lib", {"warn/invf"});
  EXPECT_NE(warned.output.find("Warning 1210"), std::string::npos) << warned.output;
  EXPECT_FALSE(complaints(warned.output).empty());

  const ToolRun cut_sta = read_with_sta(folder, "cut.lib", {"cut/invf"});
  EXPECT_FALSE(complaints(cut_sta.output).empty()) << cut_sta.output;
  const ToolRun cut_yosys = read_with_yosys(folder, "cut.lib");
  EXPECT_TRUE(cut_yosys.status != 0 || !complaints(cut_yosys.output).empty()) << cut_yosys.output;
}

// Text

TEST(LibertyWriter, HeaderFollowsTheCorner) {
  LibraryModel library = invf_library();
  library.corner = {"ss", "ss", 1.6, 100, {}};
  library.name = "rung_clamp__ss";
  const std::string text = write_liberty(library);

  EXPECT_EQ(text.rfind("/* Generated by rungclamp characterise at corner ss */\nlibrary (\"rung_clamp__ss\") {", 0), 0u);
  for (const char* line : {"nom_voltage : 1.6;", "nom_temperature : 100;", "operating_conditions (\"ss\") {",
                           "default_operating_conditions : \"ss\";", "voltage_map (\"VPWR\", 1.6);",
                           "voltage_map (\"VPB\", 1.6);", "voltage_map (\"VGND\", 0);", "time_unit : \"1ns\";",
                           "capacitive_load_unit (1, \"pf\");", "slew_upper_threshold_pct_fall : 80;",
                           "default_max_transition : 1.5;"}) {
    EXPECT_NE(text.find(line), std::string::npos) << line;
  }
}

TEST(LibertyWriter, OneTemplatePerShape) {
  const std::string text = write_liberty(invf_library());
  EXPECT_EQ(count_of(text, "lu_table_template ("), 2u);
  EXPECT_EQ(count_of(text, "power_lut_template ("), 2u);
  EXPECT_NE(text.find("lu_table_template (\"del_7_7\")"), std::string::npos);
  EXPECT_NE(text.find("lu_table_template (\"del_7_1\") {\n        variable_1 : \"input_net_transition\";\n"
                      "        variable_2 : \"total_output_net_capacitance\";\n"
                      "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");\n        index_2 (\"1\");"),
            std::string::npos);
  EXPECT_NE(text.find("power_lut_template (\"power_2_2\")"), std::string::npos);
  EXPECT_NE(text.find("cell_fall (\"del_7_1\") {\n                    index_1 (\"0.01, 0.023, 0.053, 0.122, 0.282, "
                      "0.651, 1.5\");\n                    index_2 (\"0.005\");"),
            std::string::npos);
}

TEST(LibertyWriter, FootedCellHasItsSwitchAndVirtualGround) {
  const std::string text = write_liberty(invf_library());
  EXPECT_NE(text.find("switch_cell_type : fine_grain;"), std::string::npos);
  EXPECT_NE(text.find("pg_pin (\"VGNDV\") {\n            pg_type : \"internal_ground\";\n"
                      "            voltage_name : \"VGND\";\n            direction : \"internal\";\n"
                      "            switch_function : \"!SLEEP_B\";\n            pg_function : \"VGND\";"),
            std::string::npos);
  EXPECT_EQ(count_of(text, "switch_pin : true;"), 1u);
  EXPECT_NE(text.find("pin (\"SLEEP_B\") {\n            direction : \"input\";"), std::string::npos);
  EXPECT_EQ(count_of(text, "related_ground_pin : \"VGNDV\";"), 1u);
  EXPECT_EQ(count_of(text, "related_ground_pin : \"VGND\";"), 2u);
  EXPECT_NE(text.find("three_state : \"!SLEEP_B & A\";"), std::string::npos);
  EXPECT_NE(text.find("power_down_function : \"(!VPWR + VGND)\";"), std::string::npos);
}

TEST(LibertyWriter, HeadedCellHasBothSwitchesAndVirtualRails) {
  const std::string text = write_liberty(mux2fh_library());
  EXPECT_EQ(count_of(text, "switch_cell_type : fine_grain;"), 1u);
  EXPECT_NE(text.find("pg_pin (\"VGNDV\") {\n            pg_type : \"internal_ground\";\n"
                      "            voltage_name : \"VGND\";\n            direction : \"internal\";\n"
                      "            switch_function : \"!SLEEP_B\";\n            pg_function : \"VGND\";"),
            std::string::npos);
  EXPECT_NE(text.find("pg_pin (\"VPWRV\") {\n            pg_type : \"internal_power\";\n"
                      "            voltage_name : \"VPWR\";\n            direction : \"internal\";\n"
                      "            switch_function : \"SLEEP\";\n            pg_function : \"VPWR\";"),
            std::string::npos);
  EXPECT_EQ(count_of(text, "switch_pin : true;"), 2u);
  EXPECT_NE(text.find("pin (\"SLEEP\") {\n            direction : \"input\";\n            capacitance : 0.0041;\n"
                      "            rise_capacitance : 0.0042;\n            fall_capacitance : 0.004;\n"
                      "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
                      "            switch_pin : true;"),
            std::string::npos);
  EXPECT_NE(text.find("pin (\"X\") {\n            direction : \"output\";\n            capacitance : 0.0052;\n"
                      "            rise_capacitance : 0.0053;\n            fall_capacitance : 0.0051;\n"
                      "            related_power_pin : \"VPWRV\";\n            related_ground_pin : \"VGNDV\";\n"
                      "            function : \"(S & A1) | (!S & A0)\";\n            three_state : \"!SLEEP_B\";"),
            std::string::npos);
  // every input keeps the row rails
  EXPECT_EQ(count_of(text, "related_power_pin : \"VPWR\";"), 5u);
  EXPECT_EQ(count_of(text, "related_ground_pin : \"VGND\";"), 5u);
}

TEST(LibertyWriter, HeaderWithoutFooterHasOnlyItsOwnRail) {
  LibraryModel library = mux2fh_library();
  CellModel& cell = library.cells[0];
  cell.switch_pin.clear();
  cell.virtual_ground.clear();
  cell.pins[4].switch_pin = false;
  const std::string text = write_liberty(library);
  EXPECT_EQ(count_of(text, "switch_cell_type : fine_grain;"), 1u);
  EXPECT_EQ(text.find("VGNDV"), std::string::npos);
  EXPECT_EQ(count_of(text, "switch_pin : true;"), 1u);
  EXPECT_NE(text.find("related_power_pin : \"VPWRV\";\n            related_ground_pin : \"VGND\";"), std::string::npos);
}

TEST(LibertyWriter, RefusesAHeaderWithoutItsRail) {
  const std::vector<Refusal> refusals{
      {"header pin without virtual power", [](LibraryModel& l) { l.cells[0].virtual_power.clear(); },
       "a header pin needs a virtual power and the other way round"},
      {"virtual power without header pin",
       [](LibraryModel& l) {
         l.cells[0].header_pin.clear();
         l.cells[0].pins[3].switch_pin = false;
       },
       "a header pin needs a virtual power and the other way round"},
      {"header pin not an input", [](LibraryModel& l) { l.cells[0].header_pin = "X"; }, "header pin X is not an input"},
      {"header flag missing", [](LibraryModel& l) { l.cells[0].pins[3].switch_pin = false; }, "switch_pin disagrees"},
      {"one pin for both", [](LibraryModel& l) { l.cells[0].header_pin = "SLEEP_B"; }, "drives both the footer and"},
      {"one net for both", [](LibraryModel& l) { l.cells[0].virtual_power = "VGNDV"; },
       "is both virtual ground and virtual power"},
      {"virtual power named as supply", [](LibraryModel& l) { l.cells[0].virtual_power = "vpwr"; },
       "virtual rail vpwr is a supply pin"},
      {"pin named as virtual power", [](LibraryModel& l) { l.cells[0].pins[0].name = "VPWRV"; },
       "pin VPWRV has the name of a supply pin"},
      {"bad virtual power name", [](LibraryModel& l) { l.cells[0].virtual_power = "vpwr v"; },
       "virtual power is not a plain name"},
  };
  ASSERT_NO_THROW(write_liberty(mux2fh_library()));
  for (const Refusal& refusal : refusals) {
    SCOPED_TRACE(refusal.name);
    LibraryModel library = mux2fh_library();
    refusal.change(library);
    expect_liberty_error(library, refusal.message);
  }
}

TEST(LibertyWriter, CellWithoutSleepDeviceHasNoSwitch) {
  LibraryModel library = invf_library();
  CellModel& cell = library.cells[0];
  cell.switch_pin.clear();
  cell.virtual_ground.clear();
  cell.pins[1].switch_pin = false;
  const std::string text = write_liberty(library);
  EXPECT_EQ(text.find("switch"), std::string::npos);
  EXPECT_EQ(text.find("VGNDV"), std::string::npos);
  EXPECT_EQ(count_of(text, "related_ground_pin : \"VGND\";"), 3u);
}

TEST(LibertyWriter, LeakageIsTheMeanOfTheStates) {
  const std::string text = write_liberty(invf_library());
  // (0.012 + 0.0041 + 0.0105 + 0.0009) / 4
  EXPECT_NE(text.find("cell_leakage_power : 0.006875;"), std::string::npos);
  EXPECT_NE(text.find("leakage_power () {\n            when : \"A&!SLEEP_B\";\n            value : 0.0009;"),
            std::string::npos);
}

TEST(LibertyWriter, ArcsCarryOnlyTheirTables) {
  const std::string text = write_liberty(invf_library());
  const std::size_t sleep_disable = text.find("related_pin : \"SLEEP_B\";\n                timing_sense : "
                                              "\"negative_unate\";\n                timing_type : "
                                              "\"three_state_disable\";\n                when : \"A\";\n"
                                              "                sdf_cond : \"A\";\n                cell_rise (");
  ASSERT_NE(sleep_disable, std::string::npos);
  const std::size_t end = text.find("\n            }\n", sleep_disable);
  const std::string group = text.substr(sleep_disable, end - sleep_disable);
  EXPECT_EQ(group.find("cell_fall"), std::string::npos);
  EXPECT_NE(group.find("rise_transition (\"del_7_1\")"), std::string::npos);
  EXPECT_EQ(group.find("fall_transition"), std::string::npos);
  EXPECT_EQ(count_of(text, "timing () {"), 5u);
  EXPECT_EQ(count_of(text, "internal_power () {"), 2u);
  EXPECT_EQ(count_of(text, "\n            max_transition : 1.5;"), 2u);
  EXPECT_NE(text.find("max_capacitance : 0.076;"), std::string::npos);
}

TEST(LibertyWriter, NumbersKeepTenFigures) {
  EXPECT_EQ(liberty_number(0.1, "x"), "0.1");
  EXPECT_EQ(liberty_number(1.0 / 3, "x"), "0.3333333333");
  EXPECT_EQ(liberty_number(-2.5e-15, "x"), "-2.5e-15");
  EXPECT_THROW(liberty_number(std::nan(""), "x"), LibertyError);
  EXPECT_THROW(liberty_number(-std::numeric_limits<double>::infinity(), "x"), LibertyError);
}

// Refusals: each change of the good model below must throw

TEST(LibertyWriter, RefusesBrokenModels) {
  const double nan = std::nan("");
  const double inf = std::numeric_limits<double>::infinity();
  const std::vector<Refusal> refusals{
      {"row missing", [](LibraryModel& l) { l.cells[0].pins[2].timing[0].cell_rise->values.pop_back(); },
       "6 rows for 7 slews"},
      {"row short", [](LibraryModel& l) { l.cells[0].pins[2].timing[0].cell_fall->values[2].pop_back(); },
       "row 3 has 6 values for 7 loads"},
      {"row long", [](LibraryModel& l) { l.cells[0].pins[2].power[1].rise_power->values[0].push_back(1); },
       "row 1 has 3 values for 2 loads"},
      {"empty index", [](LibraryModel& l) { l.cells[0].pins[2].timing[2].cell_fall->index_2.clear(); },
       "an index is empty"},
      {"index falls", [](LibraryModel& l) { std::swap(l.cells[0].pins[2].timing[0].cell_rise->index_1[1],
                                                      l.cells[0].pins[2].timing[0].cell_rise->index_1[2]); },
       "index_1 does not increase"},
      {"index repeats", [](LibraryModel& l) { l.cells[0].pins[2].timing[0].cell_rise->index_2[1] = 0.0005; },
       "index_2 does not increase"},
      {"nan value", [nan](LibraryModel& l) { l.cells[0].pins[2].timing[3].fall_transition->values[6][6] = nan; },
       "fall_transition of Y from SLEEP_B when A: row 7 is nan"},
      {"inf power", [inf](LibraryModel& l) { l.cells[0].pins[2].power[0].fall_power->values[0][0] = inf; },
       "is infinite"},
      {"nan index", [nan](LibraryModel& l) { l.cells[0].pins[2].timing[1].cell_rise->index_1[0] = nan; },
       "index_1 is nan"},
      {"nan capacitance", [nan](LibraryModel& l) { l.cells[0].pins[0].rise_capacitance = nan; }, "is nan"},
      {"nan leakage", [nan](LibraryModel& l) { l.cells[0].leakage[1].power_nw = nan; }, "is nan"},
      {"nan area", [nan](LibraryModel& l) { l.cells[0].area_um2 = nan; }, "area is nan"},
      {"nan vdd", [nan](LibraryModel& l) { l.corner.vdd = nan; }, "vdd is nan"},
      {"negative capacitance", [](LibraryModel& l) { l.cells[0].pins[1].fall_capacitance = -1e-6; },
       "negative capacitance"},
      {"no function", [](LibraryModel& l) { l.cells[0].pins[2].function.clear(); }, "output has no function"},
      {"no pin name", [](LibraryModel& l) { l.cells[0].pins[0].name.clear(); }, "a pin has no name"},
      {"pin twice", [](LibraryModel& l) { l.cells[0].pins[0].name = "SLEEP_B"; l.cells[0].pins[1].switch_pin = false; },
       "pin SLEEP_B twice"},
      {"pin named as supply", [](LibraryModel& l) { l.cells[0].pins[0].name = "VPB"; }, "name of a supply pin"},
      {"virtual ground named as supply", [](LibraryModel& l) { l.cells[0].virtual_ground = "vgnd"; },
       "is a supply pin"},
      {"bad pin name", [](LibraryModel& l) { l.cells[0].pins[0].name = "A B"; }, "not a plain name: 'A B'"},
      {"quote in when", [](LibraryModel& l) { l.cells[0].pins[2].timing[0].when = "SLEEP_B\""; }, "holds a quote"},
      {"line break in function", [](LibraryModel& l) { l.cells[0].pins[2].function = "!A\n"; }, "line break"},
      {"input with function", [](LibraryModel& l) { l.cells[0].pins[0].function = "B"; }, "an input has no function"},
      {"unknown related pin", [](LibraryModel& l) { l.cells[0].pins[2].timing[0].related_pin = "B"; },
       "related pin is not an input"},
      {"output as related pin", [](LibraryModel& l) { l.cells[0].pins[2].power[0].related_pin = "Y"; },
       "related pin is not an input"},
      {"arc without table",
       [](LibraryModel& l) {
         TimingArc& arc = l.cells[0].pins[2].timing[4];
         arc.cell_rise.reset();
         arc.rise_transition.reset();
       },
       "timing arc has no table"},
      {"delay without transition", [](LibraryModel& l) { l.cells[0].pins[2].timing[4].rise_transition.reset(); },
       "cell_rise and rise_transition must come together"},
      {"transition without delay", [](LibraryModel& l) { l.cells[0].pins[2].timing[2].cell_fall.reset(); },
       "cell_fall and fall_transition must come together"},
      {"power without table",
       [](LibraryModel& l) {
         l.cells[0].pins[2].power[1].rise_power.reset();
         l.cells[0].pins[2].power[1].fall_power.reset();
       },
       "internal power has no table"},
      {"switch pin without virtual ground", [](LibraryModel& l) { l.cells[0].virtual_ground.clear(); },
       "needs a virtual ground"},
      {"switch pin not an input", [](LibraryModel& l) { l.cells[0].switch_pin = "Y"; }, "is not an input"},
      {"switch flag on another pin", [](LibraryModel& l) { l.cells[0].pins[0].switch_pin = true; },
       "switch_pin disagrees"},
      {"switch flag missing", [](LibraryModel& l) { l.cells[0].pins[1].switch_pin = false; }, "switch_pin disagrees"},
      {"no cells", [](LibraryModel& l) { l.cells.clear(); }, "no cells"},
      {"cell twice", [](LibraryModel& l) { l.cells.push_back(l.cells[0]); }, "cell rc_invf_1 twice"},
      {"no library name", [](LibraryModel& l) { l.name.clear(); }, "library name is not a plain name"},
      {"no timing at all", [](LibraryModel& l) { l.cells[0].pins[2].timing.clear(); }, "no timing table"},
  };

  // The good model itself writes
  ASSERT_NO_THROW(write_liberty(invf_library()));
  for (const Refusal& refusal : refusals) {
    SCOPED_TRACE(refusal.name);
    LibraryModel library = invf_library();
    refusal.change(library);
    expect_liberty_error(library, refusal.message);
  }
}

TEST(LibertyWriter, TableCheckNamesTheTable) {
  Table table = small_table(0.1);
  EXPECT_NO_THROW(table.check("t"));
  table.values[1][1] = std::nan("");
  try {
    table.check("cell_rise of Y");
    FAIL() << "no error";
  } catch (const LibertyError& error) {
    EXPECT_EQ(std::string(error.what()), "cell_rise of Y: row 2 is nan");
  }
}

TEST(LibertyWriter, DisableArcMustCarryItsTransition) {
  LibraryModel library = invf_library();
  arc_of(library, "A", ArcType::three_state_disable).fall_transition.reset();
  expect_liberty_error(library, "Y from A when !SLEEP_B: cell_fall and fall_transition must come together");
}

TEST(CellModel, FindsPinsByName) {
  const CellModel cell = invf_model();
  EXPECT_TRUE(cell.pin("Y").output);
  EXPECT_EQ(cell.pin("SLEEP_B").capacitance, 0.0036);
  EXPECT_THROW(cell.pin("B"), LibertyError);
}

// Atomic writes

TEST(WriteFileAtomically, WritesTheWholeTextAndNothingElse) {
  ScratchFolder folder;
  const fs::path path = folder / "out.lib";
  write_text(path, "old");
  write_file_atomically(path.string(), "library (x) {\n}\n");
  EXPECT_EQ(read_text(path), "library (x) {\n}\n");
  EXPECT_EQ(std::distance(fs::directory_iterator(folder.path()), fs::directory_iterator()), 1);
  EXPECT_EQ(fs::status(path).permissions() & fs::perms::others_read, fs::perms::others_read);
}

TEST(WriteFileAtomically, LeavesNoFileWhenWritingFails) {
  ScratchFolder folder;

  // No folder to write into
  const fs::path missing = folder / "none" / "out.lib";
  EXPECT_THROW(write_file_atomically(missing.string(), "text"), LibertyError);
  EXPECT_FALSE(fs::exists(missing.parent_path()));

  // The rename fails onto a folder that is not empty, and the temporary file goes
  fs::create_directories(folder / "taken" / "inside");
  EXPECT_THROW(write_file_atomically((folder / "taken").string(), "text"), LibertyError);
  EXPECT_EQ(std::distance(fs::directory_iterator(folder.path()), fs::directory_iterator()), 1);
  EXPECT_TRUE(fs::is_directory(folder / "taken" / "inside"));
}

// max_capacitance

TEST(LoadWithinSlew, InterpolatesWhereATransitionLeavesTheIndex) {
  // row 2 reaches 1.5 ns halfway from 0.02 to 0.04 pF
  const Table table{{0.01, 1.5}, {0.01, 0.02, 0.04}, {{0.1, 0.5, 1.2}, {0.3, 1.0, 2.0}}};
  EXPECT_NEAR(load_within_slew(table, 1.5), 0.03, 1e-12);
}

TEST(LoadWithinSlew, TakesTheLeastRowInEitherOrder) {
  const Table first{{0.01, 1.5}, {0.01, 0.02, 0.04}, {{0.3, 1.0, 2.0}, {0.3, 1.4, 1.6}}};
  const Table second{{0.01, 1.5}, {0.01, 0.02, 0.04}, {{0.3, 1.4, 1.6}, {0.3, 1.0, 2.0}}};
  EXPECT_NEAR(load_within_slew(first, 1.5), 0.03, 1e-12);
  EXPECT_NEAR(load_within_slew(second, 1.5), 0.03, 1e-12);
}

TEST(LoadWithinSlew, EndsOfTheGrid) {
  const Table inside{{0.01, 1.5}, {0.01, 0.02, 0.04}, {{0.1, 0.2, 1.5}, {0.2, 0.4, 1.4}}};
  EXPECT_DOUBLE_EQ(load_within_slew(inside, 1.5), 0.04);
  // just past the index at the largest load
  const Table past{{0.01, 1.5}, {0.01, 0.02, 0.04}, {{0.1, 0.2, 1.5001}, {0.2, 0.4, 1.4}}};
  EXPECT_LT(load_within_slew(past, 1.5), 0.04);
  EXPECT_GT(load_within_slew(past, 1.5), 0.0399);
  const Table already{{0.01, 1.5}, {0.01, 0.02, 0.04}, {{1.6, 2.0, 3.0}, {0.2, 0.4, 1.4}}};
  EXPECT_DOUBLE_EQ(load_within_slew(already, 1.5), 0.01);
}

TEST(LoadWithinSlew, GarbledTableFails) {
  const Table garbled{{0.01, 1.5}, {0.01, 0.02, 0.04}, {{0.1, 0.2}, {0.2, 0.4, 1.4}}};
  EXPECT_THROW(load_within_slew(garbled, 1.5), LibertyError);
}
