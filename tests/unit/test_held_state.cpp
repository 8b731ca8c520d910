#include <gtest/gtest.h>

#include <sstream>
#include <string>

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

TEST(LibertyRead, CommittedLibraryHoldsTheIssuesFigure) {
  const LibertyGroup library = read_liberty(std::string(RUNGCLAMP_SOURCE_DIR) + "/lib/rung_clamp__tt.lib");
  EXPECT_DOUBLE_EQ(liberty_entry(library, query("A&SLEEP_B", "cell_rise")), 0.1491598);
}
