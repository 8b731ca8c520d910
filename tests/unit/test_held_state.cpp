#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <sstream>
#include <string>

#include "benches/held_state.h"
#include "cells/rc_invf_1.h"
#include "cells/rc_mux2fh_1.h"
#include "cells/rc_xor2f_1.h"
#include "characterise/liberty_read.h"
#include "support/scratch.h"

using namespace rungclamp;

namespace {

std::string case_text(const std::string& name) {
  return test_support::read_text(test_support::case_path("held_state/" + name));
}

LibertyGroup small_library() { return parse_liberty(case_text("small.lib"), "small.lib"); }

// The small library with one piece of text replaced, which must be there
std::string small_with(const std::string& from, const std::string& to) {
  std::string text = case_text("small.lib");
  const std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("small.lib has no \"" + from + "\"");
  return text.replace(at, from.size(), to);
}

LibertyQuery query(const std::string& when, const std::string& table, double slew_ns = 0.01, double load_pf = 0.0005) {
  return {"rc_xor2f_1", "X", "B", when, table, slew_ns, load_pf};
}

std::string failure(const std::string& text) {
  try {
    liberty_entry(parse_liberty(text, "case.lib"), query("A&SLEEP_B", "cell_rise"));
  } catch (const LibertyReadError& error) {
    return error.what();
  }
  return "";
}

const Corner tt{"tt", "tt", 1.8, 25, {}};

NgspiceOutput output_of(const std::string& name) { return parse_ngspice_output(case_text(name), name); }

std::vector<HeldArc> both_falls() {
  std::vector<HeldArc> arcs = held_arcs(rc_xor2f_1_logic(), "B fall A=1 SLEEP_B=1");
  arcs.push_back(held_arcs(rc_xor2f_1_logic(), "A fall B=1 SLEEP_B=1").front());
  return arcs;
}

}  // namespace

// Liberty reader

TEST(LibertyRead, ReadsGroupsAttributesAndContinuations) {
  const LibertyGroup library = small_library();
  EXPECT_EQ(library.name, "library");
  EXPECT_EQ(library.args, std::vector<std::string>{"held_state_small"});
  EXPECT_EQ(library.simple("time_unit"), "1ns");
  EXPECT_EQ(library.complex("capacitive_load_unit").values, (std::vector<std::string>{"1", "pf"}));
  ASSERT_EQ(library.groups.size(), 1u);
  EXPECT_EQ(library.groups.front().line, 9);
  EXPECT_NO_THROW(check_liberty_units(library));
}

TEST(LibertyRead, PicksTheTimingGroupByWhenInEitherOrder) {
  const LibertyGroup library = small_library();
  EXPECT_DOUBLE_EQ(liberty_entry(library, query("A&SLEEP_B", "cell_rise")), 0.1111);
  EXPECT_DOUBLE_EQ(liberty_entry(library, query("!A&SLEEP_B", "cell_rise")), 0.1211);
  EXPECT_DOUBLE_EQ(liberty_entry(library, query("A & SLEEP_B", "cell_fall", 0.05, 0.005)), 0.2122);
  EXPECT_DOUBLE_EQ(liberty_entry(library, query("!A&SLEEP_B", "cell_fall", 0.05, 0.0005)), 0.2221);

  // the same two groups, the other way round
  std::string text = case_text("small.lib");
  const std::size_t first = text.find("            timing () {");
  const std::size_t second = text.find("            timing () {", first + 1);
  const std::size_t end = text.rfind("        }\n    }\n}");
  const std::string swapped =
      text.substr(0, first) + text.substr(second, end - second) + text.substr(first, second - first) + text.substr(end);
  const LibertyGroup other = parse_liberty(swapped, "swapped.lib");
  EXPECT_DOUBLE_EQ(liberty_entry(other, query("A&SLEEP_B", "cell_rise")), 0.1111);
  EXPECT_DOUBLE_EQ(liberty_entry(other, query("!A&SLEEP_B", "cell_rise")), 0.1211);
}

TEST(LibertyRead, PicksTheTableAndTheGridPoint) {
  const LibertyGroup library = small_library();
  EXPECT_DOUBLE_EQ(liberty_entry(library, query("A&SLEEP_B", "rise_transition", 0.05, 0.0005)), 0.3121);
  EXPECT_DOUBLE_EQ(liberty_entry(library, query("A&SLEEP_B", "fall_transition", 0.01, 0.005)), 0.4112);
  // within a relative 1e-6 of the index
  EXPECT_DOUBLE_EQ(liberty_entry(library, query("A&SLEEP_B", "cell_rise", 0.05 * (1 + 0.9e-6), 0.005)), 0.1122);
  EXPECT_THROW(liberty_entry(library, query("A&SLEEP_B", "cell_rise", 0.05 * (1 + 1.1e-6), 0.005)), LibertyReadError);
  EXPECT_THROW(liberty_entry(library, query("A&SLEEP_B", "cell_rise", 0.02, 0.005)), LibertyReadError);
  EXPECT_THROW(liberty_entry(library, query("A&SLEEP_B", "cell_rise", 0.01, 0.0006)), LibertyReadError);
}

TEST(LibertyRead, UnknownCellPinWhenOrTableFails) {
  const LibertyGroup library = small_library();
  LibertyQuery cell = query("A&SLEEP_B", "cell_rise");
  cell.cell = "rc_xor2f_2";
  LibertyQuery pin = query("A&SLEEP_B", "cell_rise");
  pin.pin = "Y";
  LibertyQuery related = query("A&SLEEP_B", "cell_rise");
  related.related_pin = "A";
  for (const LibertyQuery& bad : {cell, pin, related, query("A&!SLEEP_B", "cell_rise"), query("", "cell_rise"),
                                  query("!A&SLEEP_B", "rise_transition"), query("A&SLEEP_B", "rise_power")}) {
    SCOPED_TRACE(bad.cell + " " + bad.pin + " " + bad.related_pin + " " + bad.when + " " + bad.table);
    EXPECT_THROW(liberty_entry(library, bad), LibertyReadError);
  }
}

TEST(LibertyRead, TwoMatchingTimingGroupsFail) {
  const std::string twice = small_with("when : \"!A&SLEEP_B\";", "when : \"A & SLEEP_B\";");
  const std::string message = failure(twice);
  EXPECT_NE(message.find("2 timing groups"), std::string::npos) << message;
}

TEST(LibertyRead, GarbledTextFailsWithItsLine) {
  const std::vector<std::tuple<std::string, std::string, std::string>> cases{
      {"missing ;", "area : 23.7728;", "area : 23.7728\n"},
      {"unterminated string", "\"held_state_small\"", "\"held_state_small"},
      {"unterminated comment", "place in the table. */", "place in the table."},
      {"extra }", "        area : 23.7728;", "        }\n        area : 23.7728;"},
      {"unknown token", "area : 23.7728;", "area : 23.7728 @;"},
      {"stray backslash", "\"0.1111, 0.1112\", \\", "\"0.1111, 0.1112\", \\ x"},
      {"missing comma", "(1, \"pf\")", "(1 \"pf\")"},
      {"no colon", "area : 23.7728;", "area 23.7728;"},
  };
  for (const auto& [name, from, to] : cases) {
    SCOPED_TRACE(name);
    try {
      parse_liberty(small_with(from, to), "case.lib");
      ADD_FAILURE() << "no error";
    } catch (const LibertyReadError& error) {
      EXPECT_EQ(std::string(error.what()).rfind("case.lib:", 0), 0u) << error.what();
    }
  }
  EXPECT_NE(failure(small_with("area : 23.7728;", "area : 23.7728\n")).find("case.lib:10:"), std::string::npos);
}

TEST(LibertyRead, CutOrUnbalancedFileFails) {
  const std::string text = case_text("small.lib");
  EXPECT_THROW(parse_liberty(text.substr(0, text.find("fall_transition")), "cut.lib"), LibertyReadError);
  EXPECT_THROW(parse_liberty(text.substr(0, text.rfind('}')), "cut.lib"), LibertyReadError);
  EXPECT_THROW(parse_liberty(text + "}\n", "extra.lib"), LibertyReadError);
  EXPECT_THROW(parse_liberty("", "empty.lib"), LibertyReadError);
  EXPECT_THROW(parse_liberty(text + text, "two.lib"), LibertyReadError);
  EXPECT_THROW(read_liberty(test_support::case_path("held_state/absent.lib")), LibertyReadError);
}

TEST(LibertyRead, BadNumbersOrShapesFail) {
  for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
           {"values (\"0.1111, 0.1112\"", "values (\"0.1111, 0.11x2\""},
           {"values (\"0.1111, 0.1112\"", "values (\"0.1111, 0.1112, 0.1113\""},
           {"values (\"0.1111, 0.1112\"", "values (\"0.1111, 0.1112,\""},
           {"values (\"0.1111, 0.1112\", \\\n                        \"0.1121, 0.1122\");",
            "values (\"0.1111, 0.1112\");"},
           {"index_1 (\"0.01, 0.05\");\n                    index_2 (\"0.0005, 0.005\");\n                    "
            "values (\"0.1111",
            "index_2 (\"0.0005, 0.005\");\n                    values (\"0.1111"},
       }) {
    SCOPED_TRACE(to);
    EXPECT_NE(failure(small_with(from, to)), "");
  }
}

TEST(LibertyRead, UnitsMustBeNanosecondsAndPicofarads) {
  EXPECT_NE(failure(small_with("\"1ns\"", "\"1ps\"")).find("time_unit"), std::string::npos);
  EXPECT_NE(failure(small_with("(1, \"pf\")", "(1, \"ff\")")).find("capacitive_load_unit"), std::string::npos);
  EXPECT_NE(failure(small_with("(1, \"pf\")", "(1000, \"ff\")")).find("capacitive_load_unit"), std::string::npos);
  EXPECT_NE(failure(small_with("    time_unit : \"1ns\";\n", "")).find("no time_unit"), std::string::npos);
  EXPECT_NE(failure(small_with("    capacitive_load_unit (1, \"pf\");\n", "")).find("no capacitive_load_unit"),
            std::string::npos);
  EXPECT_EQ(failure(small_with("(1, \"pf\")", "(1, PF)")), "");
}

TEST(LibertyRead, CommittedTtLibraryReads) {
  const LibertyGroup library = read_liberty(std::string(RUNGCLAMP_SOURCE_DIR) + "/lib/rung_clamp__tt.lib");
  EXPECT_DOUBLE_EQ(liberty_entry(library, query("A&SLEEP_B", "cell_rise")), 0.1672495);
  EXPECT_NO_THROW(check_library_corner(library, tt));
  EXPECT_THROW(check_library_corner(library, {"ss", "ss", 1.6, 100, {}}), HeldStateError);
}

// edges

TEST(HeldState, ReadsAnEdgeInAnyOrder) {
  const HeldEdge edge = parse_held_edge(rc_xor2f_1_logic(), "B fall SLEEP_B=1  A=1");
  EXPECT_EQ(edge.pin, "B");
  EXPECT_FALSE(edge.rises);
  EXPECT_EQ(edge.side, (State{{"A", true}, {"SLEEP_B", true}}));
  EXPECT_EQ(edge_label(rc_xor2f_1_logic(), edge), "B fall A=1 SLEEP_B=1");
  EXPECT_EQ(edge_label(rc_xor2f_1_logic(), parse_held_edge(rc_xor2f_1_logic(), "A rise B=0 SLEEP_B=1")),
            "A rise B=0 SLEEP_B=1");
}

TEST(HeldState, WrongMissingOrRepeatedInputFails) {
  for (const char* text : {"B fall A=1", "B fall A=1 SLEEP_B=1 C=0", "C fall A=1 SLEEP_B=1", "B fall A=1 A=1 SLEEP_B=1",
                           "B fall A=1 A=0 SLEEP_B=1", "B fall B=1 A=1 SLEEP_B=1", "B drop A=1 SLEEP_B=1",
                           "B fall A=2 SLEEP_B=1", "B fall A:1 SLEEP_B=1", "B fall =1 A=1 SLEEP_B=1", "B",
                           "", "b fall A=1 SLEEP_B=1"}) {
    SCOPED_TRACE(text);
    EXPECT_THROW(parse_held_edge(rc_xor2f_1_logic(), text), HeldStateError);
  }
}

TEST(HeldState, PartnerOfAPairIsNotNamed) {
  const std::string side = " A0=0 A1=1 S=1";
  EXPECT_NO_THROW(parse_held_edge(rc_mux2fh_1_logic(), "SLEEP_B rise" + side));
  EXPECT_THROW(parse_held_edge(rc_mux2fh_1_logic(), "SLEEP_B rise SLEEP=1" + side), HeldStateError);
  const std::vector<HeldArc> arcs = held_arcs(rc_mux2fh_1_logic(), "SLEEP_B rise" + side);
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(arcs.front().toggle.partner, "SLEEP");
}

TEST(HeldState, FindsTheArcAndItsWhen) {
  const std::vector<HeldArc> b = held_arcs(rc_xor2f_1_logic(), "B fall A=1 SLEEP_B=1");
  ASSERT_EQ(b.size(), 1u);
  EXPECT_EQ(b.front().toggle.output, "X");
  EXPECT_EQ(b.front().toggle.to, Level::high);
  EXPECT_EQ(b.front().when, "A&SLEEP_B");
  EXPECT_EQ(delay_table(b.front()), "cell_rise");
  EXPECT_EQ(transition_table(b.front()), "rise_transition");

  // the other edge and the other side value
  const HeldArc a = held_arcs(rc_xor2f_1_logic(), "A rise B=0 SLEEP_B=1").front();
  EXPECT_EQ(a.when, "!B&SLEEP_B");
  EXPECT_EQ(delay_table(a), "cell_rise");
  const HeldArc falling = held_arcs(rc_xor2f_1_logic(), "B rise A=1 SLEEP_B=1").front();
  EXPECT_EQ(falling.when, "A&SLEEP_B");
  EXPECT_EQ(delay_table(falling), "cell_fall");
  EXPECT_EQ(transition_table(falling), "fall_transition");
}

TEST(HeldState, EdgeThatMovesNothingOrFloatsTheOutputFails) {
  EXPECT_THROW(held_arcs(rc_xor2f_1_logic(), "B fall A=1 SLEEP_B=0"), HeldStateError);
  EXPECT_THROW(held_arcs(rc_invf_1_logic(), "A rise SLEEP_B=0"), HeldStateError);
  EXPECT_THROW(held_arcs(rc_invf_1_logic(), "SLEEP_B fall A=1"), HeldStateError);
  EXPECT_NO_THROW(held_arcs(rc_invf_1_logic(), "SLEEP_B rise A=1"));
}

// deck

TEST(HeldState, DeckStartsEachEdgeFromItsHeldInputs) {
  const SpiceNetlist netlist = read_spice(std::string(RUNGCLAMP_SOURCE_DIR) + "/cells/rc_xor2f_1/rc_xor2f_1.spice");
  const std::string deck =
      held_state_deck(rc_xor2f_1_logic(), *netlist.find_subckt("rc_xor2f_1"), both_falls(), "* models\n", 1.8, {10, 0.5});
  EXPECT_NO_THROW(check_one_thread(deck, "held state"));
  EXPECT_EQ(deck.rfind("* held-state arcs of rc_xor2f_1\n* models\n.include netlist.spice\n", 0), 0u) << deck;
  EXPECT_NE(deck.find("C_x out_x 0 0.5f\nXdut in_a in_b in_sleep_b 0 0 vpwr vpwr out_x rc_xor2f_1\n"),
            std::string::npos)
      << deck;
  EXPECT_NE(deck.find("alter @v_a[pwl] = [ 0p 1.8 ]\nalter @v_sleep_b[pwl] = [ 0p 1.8 ]\n"
                      "alter @v_b[pwl] = [ 0p 1.8 1000p 1.8 1016.6667p 0 ]\n"
                      "tran 0.33333333p 3091.6667p 0 0.33333333p\n"
                      "meas tran a0_delay trig v(in_b) val=0.9 td=1000p fall=1 targ v(out_x) val=0.9 td=1000p rise=1\n"
                      "meas tran a0_t20 when v(out_x)=0.36 td=1000p rise=1\n"
                      "meas tran a0_t80 when v(out_x)=1.44 td=1000p rise=1\n"
                      "meas tran a0_settled find v(out_x) at=3090.6667p\ndestroy all\n"),
            std::string::npos)
      << deck;
  EXPECT_NE(deck.find("alter @v_a[pwl] = [ 0p 1.8 1000p 1.8 1016.6667p 0 ]\n"), std::string::npos);
  EXPECT_NE(deck.find("meas tran a1_delay trig v(in_a) val=0.9"), std::string::npos);
  EXPECT_EQ(deck.find("uic"), std::string::npos);
  EXPECT_EQ(deck.find(".ic"), std::string::npos);

  // a slow edge keeps the 1 ps step, and 100 fF adds 15 ns to the window
  const std::string slow = held_state_deck(rc_xor2f_1_logic(), *netlist.find_subckt("rc_xor2f_1"), both_falls(),
                                           "* models\n", 1.8, {1500, 100});
  EXPECT_NE(slow.find("tran 1p 20500p 0 1p\n"), std::string::npos) << slow;
}

TEST(HeldState, DeckDrivesAPairTheOtherWay) {
  const SpiceNetlist netlist = read_spice(test_support::case_path("characterise/mux2fh.spice"));
  const std::string deck =
      held_state_deck(rc_mux2fh_1_logic(), *netlist.find_subckt("rc_mux2fh_1"),
                      held_arcs(rc_mux2fh_1_logic(), "SLEEP_B rise A0=0 A1=1 S=1"), "* models\n", 1.8, {53, 7.1});
  EXPECT_NE(deck.find("alter @v_sleep_b[pwl] = [ 0p 0 1000p 0 1088.3333p 1.8 ]\n"
                      "alter @v_sleep[pwl] = [ 0p 1.8 1000p 1.8 1088.3333p 0 ]\n"),
            std::string::npos)
      << deck;
}

TEST(HeldState, DeckFailsOnAPortItCannotTie) {
  const SpiceNetlist netlist = read_spice(test_support::case_path("characterise/invf.spice"));
  SpiceSubckt extra = *netlist.find_subckt("rc_invf_1");
  extra.ports.push_back("KAPWR");
  const auto arcs = held_arcs(rc_invf_1_logic(), "A rise SLEEP_B=1");
  EXPECT_THROW(held_state_deck(rc_invf_1_logic(), extra, arcs, "", 1.8, {10, 0.5}), HeldStateError);
  SpiceSubckt missing = *netlist.find_subckt("rc_invf_1");
  missing.ports.erase(missing.ports.begin());
  EXPECT_THROW(held_state_deck(rc_invf_1_logic(), missing, arcs, "", 1.8, {10, 0.5}), HeldStateError);
}

// the run's output

TEST(HeldState, ReadsEachArcsMeasures) {
  const auto measures = read_held_state(both_falls(), output_of("xor2f_tt.out"), 1.8);
  ASSERT_EQ(measures.size(), 2u);
  EXPECT_DOUBLE_EQ(measures[0].delay, 1.672849e-10);
  EXPECT_DOUBLE_EQ(measures[0].transition, 1.244641e-09 - 1.129740e-09);
  EXPECT_DOUBLE_EQ(measures[1].delay, 2.072720e-10);
  EXPECT_DOUBLE_EQ(measures[1].transition, 1.295691e-09 - 1.145077e-09);
}

TEST(HeldState, MissingMeasureOrUnsettledOutputFails) {
  for (const char* name : {"missing_measure.out", "cut.out", "unsettled.out"}) {
    SCOPED_TRACE(name);
    EXPECT_THROW(read_held_state(both_falls(), output_of(name), 1.8), HeldStateError);
  }

  // 10% of vdd from the rail, each side
  NgspiceOutput output;
  output.source = "by hand";
  output.values = {{"a0_delay", {1e-10}}, {"a0_t20", {1e-9}}, {"a0_t80", {1.1e-9}}, {"a0_settled", {1.63}}};
  const auto arc = held_arcs(rc_xor2f_1_logic(), "B fall A=1 SLEEP_B=1");
  EXPECT_NO_THROW(read_held_state(arc, output, 1.8));
  output.values["a0_settled"] = {1.61};
  EXPECT_THROW(read_held_state(arc, output, 1.8), HeldStateError);
  const auto falling = held_arcs(rc_xor2f_1_logic(), "B rise A=1 SLEEP_B=1");
  output.values["a0_settled"] = {0.17};
  EXPECT_NO_THROW(read_held_state(falling, output, 1.8));
  output.values["a0_settled"] = {0.19};
  EXPECT_THROW(read_held_state(falling, output, 1.8), HeldStateError);
}

// agreement

TEST(HeldState, AgreesWithinFivePercentOrTwoPicoseconds) {
  EXPECT_TRUE(held_agree(104.9e-12, 100e-12));
  EXPECT_FALSE(held_agree(105.1e-12, 100e-12));
  EXPECT_TRUE(held_agree(95.1e-12, 100e-12));
  EXPECT_FALSE(held_agree(94.9e-12, 100e-12));
  EXPECT_TRUE(held_agree(11.9e-12, 10e-12));
  EXPECT_FALSE(held_agree(12.1e-12, 10e-12));
  EXPECT_TRUE(held_agree(8.1e-12, 10e-12));
  EXPECT_FALSE(held_agree(7.9e-12, 10e-12));
  EXPECT_FALSE(held_agree(NAN, 10e-12));
  EXPECT_FALSE(held_agree(10e-12, INFINITY));
}

TEST(HeldState, PrintsBothFiguresAndTheMiss) {
  const std::string prefix = "rc_xor2f_1 tt B fall A=1 SLEEP_B=1, 10 ps, 0.5 fF";
  std::ostringstream out;
  EXPECT_FALSE(report_held_figure(prefix, "X rise delay", 149.2e-12, 167.3e-12, out));
  EXPECT_TRUE(report_held_figure(prefix, "X rise transition", 114.9e-12, 114.88e-12, out));
  EXPECT_TRUE(report_held_figure(prefix, "X rise delay", 103e-12, 100e-12, out));
  EXPECT_EQ(out.str(),
            prefix + ": X rise delay: library 149.2 ps, held state 167.3 ps (+12.1%), outside 5% or 2 ps\n" + prefix +
                ": X rise transition: library 114.9 ps, held state 114.9 ps (+0.0%)\n" + prefix +
                ": X rise delay: library 103.0 ps, held state 100.0 ps (-2.9%)\n");
}

// the run, up to ngspice

TEST(HeldState, BadEdgeLibraryOrNetlistWritesNothing) {
  test_support::ScratchFolder scratch;
  HeldStateRun run;
  run.logic = rc_xor2f_1_logic();
  run.corner = tt;
  run.netlist = test_support::case_path("held_state/absent.spice");
  run.liberty = std::string(RUNGCLAMP_SOURCE_DIR) + "/lib/rung_clamp__tt.lib";
  run.point = {10, 0.5};
  run.edges = {"B fall A=1 SLEEP_B=1"};
  run.folder = scratch / "run";
  std::ostringstream out;

  EXPECT_THROW(run_held_state(run, out), HeldStateError);

  HeldStateRun edge = run;
  edge.edges.push_back("A fall B=1");
  EXPECT_THROW(run_held_state(edge, out), HeldStateError);

  HeldStateRun library = run;
  library.liberty = test_support::case_path("held_state/absent.lib");
  EXPECT_THROW(run_held_state(library, out), LibertyReadError);

  // off the committed grid
  HeldStateRun point = run;
  point.point = {11, 0.5};
  EXPECT_THROW(run_held_state(point, out), LibertyReadError);

  HeldStateRun corner = run;
  corner.corner = {"ss", "ss", 1.6, 100, {}};
  EXPECT_THROW(run_held_state(corner, out), HeldStateError);

  HeldStateRun none = run;
  none.edges.clear();
  EXPECT_THROW(run_held_state(none, out), HeldStateError);

  EXPECT_FALSE(std::filesystem::exists(scratch / "run"));
  EXPECT_EQ(out.str(), "");
}
