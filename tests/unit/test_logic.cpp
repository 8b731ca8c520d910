#include <gtest/gtest.h>

#include <algorithm>
#include <string>
#include <vector>

#include "characterise/logic.h"

using namespace rungclamp;

namespace {

// The LogicError message of parsing text, or "" when it parses
std::string parse_error(const std::string& text) {
  try {
    Expression::parse(text);
  } catch (const LogicError& error) {
    return error.what();
  }
  return "";
}

CellLogic cell(const std::string& name, const std::vector<std::string>& inputs, const std::string& output,
               const std::string& function, const std::string& three_state, const std::string& switch_pin = "",
               const std::string& legal = "") {
  CellLogic logic;
  logic.name = name;
  logic.inputs = inputs;
  logic.outputs.push_back({output, Expression::parse(function), Expression::parse(three_state)});
  logic.switch_pin = switch_pin;
  logic.legal = Expression::parse(legal);
  return logic;
}

CellLogic invf() { return cell("rc_invf_1", {"A", "SLEEP_B"}, "Y", "!A", "!SLEEP_B & A", "SLEEP_B"); }

CellLogic xor2f(const std::vector<std::string>& inputs = {"A", "B", "SLEEP_B"}) {
  return cell("rc_xor2f_1", inputs, "X", "A^B", "!SLEEP_B & !(A^B)", "SLEEP_B");
}

CellLogic mux2fh() {
  return cell("rc_mux2fh_1", {"A0", "A1", "S", "SLEEP", "SLEEP_B"}, "X", "(S&A1)|(!S&A0)", "SLEEP", "SLEEP_B",
              "SLEEP ^ SLEEP_B");
}

std::vector<ArcGroup> groups_of(const CellLogic& logic) { return group_arcs(logic, find_toggles(logic)); }

// One line per group: pin, output, type, sense, when and toggle count
std::vector<std::string> lines(const std::vector<ArcGroup>& groups) {
  std::vector<std::string> result;
  for (const auto& group : groups) {
    result.push_back(group.pin + " " + group.output + " " + to_string(group.type) + " " +
                     (group.positive ? "positive" : "negative") + " [" + group.when + "] " +
                     std::to_string(group.toggles.size()));
  }
  return result;
}

// A group without its when text, by its side states, for cells whose input order differs
std::vector<std::string> canonical(const std::vector<ArcGroup>& groups) {
  std::vector<std::string> result;
  for (const auto& group : groups) {
    std::vector<std::string> sides;
    for (const auto& toggle : group.toggles) {
      std::string side = std::string(toggle.pin_rises ? "rise" : "fall");
      for (const auto& [pin, value] : toggle.side) side += " " + pin + "=" + (value ? "1" : "0");
      sides.push_back(side);
    }
    std::sort(sides.begin(), sides.end());
    std::string line = group.pin + " " + group.output + " " + to_string(group.type) + (group.positive ? " +" : " -");
    for (const auto& side : sides) line += " {" + side + "}";
    result.push_back(line);
  }
  std::sort(result.begin(), result.end());
  return result;
}

std::string toggle_text(const Toggle& toggle) {
  std::string text = toggle.pin + (toggle.pin_rises ? " rise" : " fall");
  for (const auto& [pin, value] : toggle.side) text += " " + pin + "=" + (value ? "1" : "0");
  return text + " " + to_string(toggle.from) + ">" + to_string(toggle.to);
}

}  // namespace

// Expression

TEST(Expression, EachOperatorAgainstItsTruthTable) {
  const std::vector<std::string> ands{"A&B", "A*B", "A & B"};
  const std::vector<std::string> ors{"A|B", "A+B"};
  for (bool a : {false, true}) {
    for (bool b : {false, true}) {
      const State state{{"A", a}, {"B", b}};
      for (const auto& text : ands) EXPECT_EQ(Expression::parse(text).eval(state), a && b) << text;
      for (const auto& text : ors) EXPECT_EQ(Expression::parse(text).eval(state), a || b) << text;
      EXPECT_EQ(Expression::parse("A^B").eval(state), a != b);
      EXPECT_EQ(Expression::parse("!A").eval(state), !a);
      EXPECT_EQ(Expression::parse("A'").eval(state), !a);
      EXPECT_EQ(Expression::parse("(A&B)'").eval(state), !(a && b));
      EXPECT_EQ(Expression::parse("!!A").eval(state), a);
    }
  }
  EXPECT_TRUE(Expression::parse("1").eval({}));
  EXPECT_FALSE(Expression::parse("0").eval({}));
  EXPECT_FALSE(Expression::parse("!1 | 0").eval({}));
}

TEST(Expression, PrecedenceNotThenAndThenXorThenOr) {
  for (int count = 0; count < 8; ++count) {
    const bool a = count & 1, b = count & 2, c = count & 4;
    const State state{{"A", a}, {"B", b}, {"C", c}};
    EXPECT_EQ(Expression::parse("A|B&C").eval(state), a || (b && c));
    EXPECT_EQ(Expression::parse("A&B|C").eval(state), (a && b) || c);
    EXPECT_EQ(Expression::parse("A^B&C").eval(state), a != (b && c));
    EXPECT_EQ(Expression::parse("A&B^C").eval(state), (a && b) != c);
    EXPECT_EQ(Expression::parse("A|B^C").eval(state), a || (b != c));
    EXPECT_EQ(Expression::parse("A^B|C").eval(state), (a != b) || c);
    EXPECT_EQ(Expression::parse("!A&B").eval(state), !a && b);
    EXPECT_EQ(Expression::parse("A'&B").eval(state), !a && b);
    EXPECT_EQ(Expression::parse("!(A|B)&C").eval(state), !(a || b) && c);
    EXPECT_EQ(Expression::parse("(A|B)&C").eval(state), (a || b) && c);
  }
}

TEST(Expression, NamesTextAndEmpty) {
  const Expression expression = Expression::parse("SLEEP_B & !(a_1 ^ SLEEP_B) | a_1");
  EXPECT_EQ(expression.names(), (std::vector<std::string>{"SLEEP_B", "a_1"}));
  EXPECT_EQ(expression.text(), "SLEEP_B & !(a_1 ^ SLEEP_B) | a_1");
  EXPECT_FALSE(expression.empty());

  const Expression none = Expression::parse("");
  EXPECT_TRUE(none.empty());
  EXPECT_TRUE(none.names().empty());
  EXPECT_THROW(none.eval({}), LogicError);
}

TEST(Expression, BadTextNamesThePosition) {
  EXPECT_NE(parse_error("(A&B").find("position 1"), std::string::npos) << parse_error("(A&B");
  EXPECT_NE(parse_error("A&B)").find("position 4"), std::string::npos) << parse_error("A&B)");
  EXPECT_NE(parse_error("A # B").find("position 3"), std::string::npos) << parse_error("A # B");
  EXPECT_NE(parse_error("A B").find("position 3"), std::string::npos) << parse_error("A B");
  EXPECT_NE(parse_error("A&").find("position 3"), std::string::npos) << parse_error("A&");
  EXPECT_NE(parse_error("A^(B|)").find("position 6"), std::string::npos) << parse_error("A^(B|)");
  EXPECT_NE(parse_error("A B").find("\"A B\""), std::string::npos);
  for (const std::string text : {"2", " ", "!", "()", "A''B", "10", "A&&B", "A[0]"}) {
    EXPECT_NE(parse_error(text), "") << text;
  }
  EXPECT_EQ(parse_error("A''"), "");
}

TEST(Expression, MissingNameThrowsWhateverTheOtherSide) {
  const Expression expression = Expression::parse("A&B");
  EXPECT_THROW(expression.eval({{"A", false}}), LogicError);
  EXPECT_THROW(expression.eval({{"B", true}}), LogicError);
  EXPECT_THROW(Expression::parse("A|B").eval({{"A", true}}), LogicError);
  EXPECT_TRUE(expression.eval({{"A", true}, {"B", true}}));
}

// States

TEST(CellLogic, StatesCountWithTheFirstInputLeastSignificant) {
  CellLogic logic = cell("and2", {"A", "B"}, "X", "A&B", "");
  const std::vector<State> forward = logic.states();
  ASSERT_EQ(forward.size(), 4u);
  EXPECT_EQ(forward[1], (State{{"A", true}, {"B", false}}));
  EXPECT_EQ(forward[2], (State{{"A", false}, {"B", true}}));

  logic.inputs = {"B", "A"};
  const std::vector<State> swapped = logic.states();
  EXPECT_EQ(swapped[1], (State{{"A", false}, {"B", true}}));
  EXPECT_EQ(swapped[2], (State{{"A", true}, {"B", false}}));
}

TEST(CellLogic, LegalFiltersAndMustAllowAState) {
  const std::vector<State> states = mux2fh().states();
  ASSERT_EQ(states.size(), 16u);
  for (const auto& state : states) EXPECT_NE(state.at("SLEEP"), state.at("SLEEP_B"));

  CellLogic nothing = mux2fh();
  nothing.legal = Expression::parse("SLEEP & !SLEEP");
  EXPECT_THROW(nothing.states(), LogicError);

  CellLogic unknown = mux2fh();
  unknown.legal = Expression::parse("SLEEP ^ nokit");
  EXPECT_THROW(unknown.states(), LogicError);

  CellLogic twice = invf();
  twice.inputs = {"A", "SLEEP_B", "A"};
  EXPECT_THROW(twice.states(), LogicError);
}

TEST(CellLogic, AtMostTwelveInputs) {
  CellLogic logic = cell("wide", {}, "X", "1", "");
  for (int i = 0; i < 12; ++i) logic.inputs.push_back("I" + std::to_string(i));
  EXPECT_EQ(logic.states().size(), 4096u);
  logic.inputs.push_back("I12");
  EXPECT_THROW(logic.states(), LogicError);
}

TEST(CellLogic, Levels) {
  const CellLogic logic = invf();
  const OutputLogic& y = logic.outputs.front();
  EXPECT_EQ(logic.level(y, {{"A", true}, {"SLEEP_B", false}}), Level::floating);
  EXPECT_EQ(logic.level(y, {{"A", false}, {"SLEEP_B", false}}), Level::high);
  EXPECT_EQ(logic.level(y, {{"A", true}, {"SLEEP_B", true}}), Level::low);
  EXPECT_THROW(logic.level(y, {{"A", true}}), LogicError);
}

// Toggles

TEST(Toggles, InverterInDocumentedOrder) {
  std::vector<std::string> texts;
  for (const auto& toggle : find_toggles(invf())) texts.push_back(toggle_text(toggle));
  EXPECT_EQ(texts, (std::vector<std::string>{
                       "A rise SLEEP_B=0 high>floating",
                       "A fall SLEEP_B=0 floating>high",
                       "A rise SLEEP_B=1 high>low",
                       "A fall SLEEP_B=1 low>high",
                       "SLEEP_B rise A=1 floating>low",
                       "SLEEP_B fall A=1 low>floating",
                   }));
}

TEST(Toggles, TypeFollowsTheFloatingEnd) {
  Toggle toggle;
  toggle.from = Level::floating;
  toggle.to = Level::high;
  EXPECT_EQ(toggle.type(), ArcType::three_state_enable);
  toggle.from = Level::low;
  toggle.to = Level::floating;
  EXPECT_EQ(toggle.type(), ArcType::three_state_disable);
  toggle.to = Level::high;
  EXPECT_EQ(toggle.type(), ArcType::combinational);
}

TEST(Toggles, MuxSleepPinsNeverToggleAlone) {
  std::size_t pair_edges = 0;
  for (const auto& toggle : find_toggles(mux2fh())) {
    EXPECT_NE(toggle.pin, "SLEEP");
    if (toggle.pin != "SLEEP_B") {
      EXPECT_EQ(toggle.partner, "");
      continue;
    }
    // SLEEP moves the other way in the same edge, so it is no side input
    EXPECT_EQ(toggle.partner, "SLEEP");
    EXPECT_FALSE(toggle.side.count("SLEEP"));
    EXPECT_EQ(toggle.side.size(), 3u);
    EXPECT_EQ(toggle.type(), toggle.pin_rises ? ArcType::three_state_enable : ArcType::three_state_disable);
    ++pair_edges;
  }
  // a wake-up and a sleep edge in each of the eight data states
  EXPECT_EQ(pair_edges, 16u);
}

TEST(Toggles, PairEdgeInDocumentedOrder) {
  CellLogic logic = cell("pair", {"A", "SLEEP", "SLEEP_B"}, "Y", "!A", "SLEEP", "SLEEP_B", "SLEEP ^ SLEEP_B");
  std::vector<std::string> texts;
  for (const auto& toggle : find_toggles(logic)) {
    if (toggle.pin == "SLEEP_B") texts.push_back(toggle_text(toggle) + " with " + toggle.partner);
  }
  EXPECT_EQ(texts, (std::vector<std::string>{
                       "SLEEP_B rise A=0 floating>high with SLEEP",
                       "SLEEP_B fall A=0 high>floating with SLEEP",
                       "SLEEP_B rise A=1 floating>low with SLEEP",
                       "SLEEP_B fall A=1 low>floating with SLEEP",
                   }));
}

// Pairs that legal ties as complements

TEST(CellLogic, PartnerIsTheComplementThatLegalTies) {
  const CellLogic logic = mux2fh();
  EXPECT_EQ(logic.partner("SLEEP"), "SLEEP_B");
  EXPECT_EQ(logic.partner("SLEEP_B"), "SLEEP");
  EXPECT_EQ(logic.partner("A0"), "");
  EXPECT_EQ(invf().partner("SLEEP_B"), "");
  EXPECT_THROW(logic.partner("nokit"), LogicError);

  // equal pins are no pair, and neither are pins that legal only keeps apart sometimes
  EXPECT_EQ(cell("same", {"A", "B"}, "Y", "A", "", "", "!(A ^ B)").partner("A"), "");
  EXPECT_EQ(cell("some", {"A", "B", "C"}, "Y", "A", "", "", "(A ^ B) | C").partner("A"), "");
}

TEST(CellLogic, ThePairIsTimedFromTheSwitchPin) {
  const CellLogic logic = mux2fh();
  EXPECT_TRUE(logic.leads("SLEEP_B"));
  EXPECT_FALSE(logic.leads("SLEEP"));
  EXPECT_TRUE(logic.leads("A0"));

  // with no switch pin in the pair, the pin first in port order, in either order
  const CellLogic forward = cell("pair", {"A", "EN", "EN_B"}, "Y", "A", "", "", "EN ^ EN_B");
  EXPECT_TRUE(forward.leads("EN"));
  EXPECT_FALSE(forward.leads("EN_B"));
  const CellLogic backward = cell("pair", {"A", "EN_B", "EN"}, "Y", "A", "", "", "EN ^ EN_B");
  EXPECT_TRUE(backward.leads("EN_B"));
  EXPECT_FALSE(backward.leads("EN"));
}

TEST(CellLogic, PinTiedToTwoComplementsFails) {
  const CellLogic logic = cell("triple", {"A", "B", "C"}, "Y", "A", "", "", "(A ^ B) & (A ^ C)");
  EXPECT_THROW(logic.partner("A"), LogicError);
  EXPECT_THROW(find_toggles(logic), LogicError);
}

TEST(CellLogic, SleepPinAndRailComeTogether) {
  CellLogic logic = mux2fh();
  logic.virtual_ground = "vgndv";
  logic.virtual_power = "vpwrv";
  logic.header_pin = "SLEEP";
  EXPECT_NO_THROW(check_sleep_rails(logic));

  auto expect_refused = [](const CellLogic& broken, const std::string& part) {
    try {
      check_sleep_rails(broken);
      ADD_FAILURE() << "no error, expected one with: " << part;
    } catch (const LogicError& error) {
      EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
  };
  CellLogic no_power = logic;
  no_power.virtual_power.clear();
  expect_refused(no_power, "a header needs both its sleep pin and its virtual power, and virtual power is missing");
  CellLogic no_header = logic;
  no_header.header_pin.clear();
  expect_refused(no_header, "a header needs both its sleep pin and its virtual power, and the sleep pin is missing");
  CellLogic no_ground = logic;
  no_ground.virtual_ground.clear();
  expect_refused(no_ground, "a footer needs both its sleep pin and its virtual ground, and virtual ground is missing");
  CellLogic no_switch = logic;
  no_switch.switch_pin.clear();
  expect_refused(no_switch, "a footer needs both its sleep pin and its virtual ground, and the sleep pin is missing");
  CellLogic stray = logic;
  stray.header_pin = "SLEEP_N";
  expect_refused(stray, "header pin SLEEP_N is not a pin of the cell");
  CellLogic one_pin = logic;
  one_pin.header_pin = "SLEEP_B";
  expect_refused(one_pin, "SLEEP_B cannot drive both the footer and the header");
  CellLogic one_rail = logic;
  one_rail.virtual_power = "vgndv";
  expect_refused(one_rail, "vgndv cannot be both virtual rails");

  // a header alone is a cell of its own kind
  CellLogic headed = logic;
  headed.switch_pin.clear();
  headed.virtual_ground.clear();
  EXPECT_NO_THROW(check_sleep_rails(headed));
}

// Arc groups

TEST(ArcGroups, InverterHasExactlyFiveGroups) {
  EXPECT_EQ(lines(groups_of(invf())), (std::vector<std::string>{
                                          "A Y combinational negative [SLEEP_B] 2",
                                          "A Y three_state_enable negative [!SLEEP_B] 1",
                                          "A Y three_state_disable positive [!SLEEP_B] 1",
                                          "SLEEP_B Y three_state_enable positive [A] 1",
                                          "SLEEP_B Y three_state_disable negative [A] 1",
                                      }));
}

TEST(ArcGroups, XorSplitsBySenseAndByState) {
  EXPECT_EQ(lines(groups_of(xor2f())), (std::vector<std::string>{
                                           "A X combinational positive [!B&SLEEP_B] 2",
                                           "A X combinational negative [B&SLEEP_B] 2",
                                           "A X three_state_enable positive [!B&!SLEEP_B] 1",
                                           "A X three_state_enable negative [B&!SLEEP_B] 1",
                                           "A X three_state_disable positive [B&!SLEEP_B] 1",
                                           "A X three_state_disable negative [!B&!SLEEP_B] 1",
                                           "B X combinational positive [!A&SLEEP_B] 2",
                                           "B X combinational negative [A&SLEEP_B] 2",
                                           "B X three_state_enable positive [!A&!SLEEP_B] 1",
                                           "B X three_state_enable negative [A&!SLEEP_B] 1",
                                           "B X three_state_disable positive [A&!SLEEP_B] 1",
                                           "B X three_state_disable negative [!A&!SLEEP_B] 1",
                                           // No common literal would also admit A != B, where X stays high
                                           "SLEEP_B X three_state_enable positive [!A&!B] 1",
                                           "SLEEP_B X three_state_enable positive [A&B] 1",
                                           "SLEEP_B X three_state_disable negative [!A&!B] 1",
                                           "SLEEP_B X three_state_disable negative [A&B] 1",
                                       }));
}

TEST(ArcGroups, MuxDataArcHoldsBothOtherDataStates) {
  const std::vector<ArcGroup> groups = groups_of(mux2fh());
  const std::vector<std::string> all = lines(groups);
  ASSERT_GE(all.size(), 4u);
  EXPECT_EQ(std::vector<std::string>(all.begin(), all.begin() + 4), (std::vector<std::string>{
                                                                        "A0 X combinational positive [!S&!SLEEP&SLEEP_B] 4",
                                                                        "A1 X combinational positive [S&!SLEEP&SLEEP_B] 4",
                                                                        "S X combinational positive [!A0&A1&!SLEEP&SLEEP_B] 2",
                                                                        "S X combinational negative [A0&!A1&!SLEEP&SLEEP_B] 2",
                                                                    }));
  std::vector<bool> a1;
  for (const auto& toggle : groups.front().toggles) a1.push_back(toggle.side.at("A1"));
  EXPECT_EQ(a1, (std::vector<bool>{false, false, true, true}));
}

TEST(ArcGroups, MuxPairHasAnEnableAndADisablePerDataState) {
  // The enables that drive X low (the first four) share no literal, nor do
  // those that drive it high, so each state is a group of its own.
  const std::vector<std::string> all = lines(groups_of(mux2fh()));
  ASSERT_EQ(all.size(), 20u);
  EXPECT_EQ(std::vector<std::string>(all.begin() + 4, all.end()), (std::vector<std::string>{
                                                                      "SLEEP_B X three_state_enable positive [!A0&!A1&!S] 1",
                                                                      "SLEEP_B X three_state_enable positive [!A0&A1&!S] 1",
                                                                      "SLEEP_B X three_state_enable positive [!A0&!A1&S] 1",
                                                                      "SLEEP_B X three_state_enable positive [A0&!A1&S] 1",
                                                                      "SLEEP_B X three_state_enable positive [A0&!A1&!S] 1",
                                                                      "SLEEP_B X three_state_enable positive [A0&A1&!S] 1",
                                                                      "SLEEP_B X three_state_enable positive [!A0&A1&S] 1",
                                                                      "SLEEP_B X three_state_enable positive [A0&A1&S] 1",
                                                                      "SLEEP_B X three_state_disable negative [!A0&!A1&!S] 1",
                                                                      "SLEEP_B X three_state_disable negative [!A0&A1&!S] 1",
                                                                      "SLEEP_B X three_state_disable negative [!A0&!A1&S] 1",
                                                                      "SLEEP_B X three_state_disable negative [A0&!A1&S] 1",
                                                                      "SLEEP_B X three_state_disable negative [A0&!A1&!S] 1",
                                                                      "SLEEP_B X three_state_disable negative [A0&A1&!S] 1",
                                                                      "SLEEP_B X three_state_disable negative [!A0&A1&S] 1",
                                                                      "SLEEP_B X three_state_disable negative [A0&A1&S] 1",
                                                                  }));
}

TEST(ArcGroups, EnablesToOneRailKeepTheirCommonLiteral) {
  // Y = A asleep floats; the enables to high share A, those to low share !A
  EXPECT_EQ(lines(groups_of(cell("pair", {"A", "B", "SLEEP", "SLEEP_B"}, "Y", "A", "SLEEP", "SLEEP_B",
                                 "SLEEP ^ SLEEP_B"))),
            (std::vector<std::string>{
                "A Y combinational positive [!SLEEP&SLEEP_B] 4",
                "SLEEP_B Y three_state_enable positive [!A] 2",
                "SLEEP_B Y three_state_enable positive [A] 2",
                "SLEEP_B Y three_state_disable negative [!A] 2",
                "SLEEP_B Y three_state_disable negative [A] 2",
            }));
}

TEST(ArcGroups, LoneToggleOfAPairIsRefused) {
  const CellLogic logic = mux2fh();
  const std::vector<Toggle> toggles = find_toggles(logic);
  auto expect_refused = [&](const std::vector<Toggle>& broken, const std::string& part) {
    try {
      group_arcs(logic, broken);
      ADD_FAILURE() << "no error, expected one with: " << part;
    } catch (const LogicError& error) {
      EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
  };
  std::size_t wake = 0;
  while (toggles[wake].pin != "SLEEP_B") ++wake;
  EXPECT_NO_THROW(group_arcs(logic, toggles));

  // SLEEP_B alone, SLEEP held low: from SLEEP = SLEEP_B = 0
  std::vector<Toggle> alone = toggles;
  alone[wake].partner.clear();
  alone[wake].side["SLEEP"] = false;
  expect_refused(alone, "a toggle of SLEEP_B alone, but legal \"SLEEP ^ SLEEP_B\" ties it to SLEEP");

  // the same edge named after SLEEP
  std::vector<Toggle> follower = toggles;
  follower[wake].pin = "SLEEP";
  follower[wake].partner = "SLEEP_B";
  follower[wake].pin_rises = !follower[wake].pin_rises;
  expect_refused(follower, "the edges of its pair are timed from SLEEP_B");

  // a data pin that takes another with it
  std::vector<Toggle> dragging = toggles;
  dragging.front().partner = "S";
  dragging.front().side.erase("S");
  expect_refused(dragging, "a toggle of A0 moves S, which legal does not tie to it");

  // a data edge with both sleep pins high
  std::vector<Toggle> illegal = toggles;
  illegal.front().side["SLEEP"] = true;
  expect_refused(illegal, "leaves or reaches a state that legal \"SLEEP ^ SLEEP_B\" refuses");
}

TEST(ArcGroups, SleepPinAppearsEvenWhereItDoesNotMatter) {
  // A buffer whose sleep pin does nothing
  EXPECT_EQ(lines(groups_of(cell("buf", {"A", "SLEEP_B"}, "X", "A", "", "SLEEP_B"))),
            (std::vector<std::string>{"A X combinational positive [!SLEEP_B] 2",
                                      "A X combinational positive [SLEEP_B] 2"}));
  EXPECT_EQ(lines(groups_of(cell("buf", {"A", "SLEEP_B"}, "X", "A", ""))),
            (std::vector<std::string>{"A X combinational positive [] 4"}));
}

TEST(ArcGroups, SwappedInputOrderGivesTheSameGroups) {
  const CellLogic forward = cell("and2", {"A", "B"}, "X", "A&B", "");
  const CellLogic swapped = cell("and2", {"B", "A"}, "X", "A&B", "");
  const std::vector<std::string> expected{"A X combinational positive [B] 2", "B X combinational positive [A] 2"};
  EXPECT_EQ(lines(groups_of(forward)), expected);
  std::vector<std::string> reversed = lines(groups_of(swapped));
  std::reverse(reversed.begin(), reversed.end());
  EXPECT_EQ(reversed, expected);

  // Literals follow the cell's input order
  const std::vector<ArcGroup> xor_swapped = groups_of(xor2f({"SLEEP_B", "B", "A"}));
  EXPECT_EQ(canonical(xor_swapped), canonical(groups_of(xor2f())));
  ASSERT_EQ(xor_swapped.size(), 16u);
  EXPECT_EQ(xor_swapped[0].pin, "SLEEP_B");
  EXPECT_EQ(xor_swapped[0].when, "!B&!A");
  EXPECT_EQ(xor_swapped[4].pin, "B");
  EXPECT_EQ(xor_swapped[4].when, "SLEEP_B&!A");
}

TEST(ArcGroups, GarbledCellOrTogglesThrow) {
  CellLogic logic = invf();
  const std::vector<Toggle> toggles = find_toggles(logic);

  CellLogic no_switch = logic;
  no_switch.switch_pin = "nokit";
  EXPECT_THROW(group_arcs(no_switch, toggles), LogicError);

  std::vector<Toggle> stray = toggles;
  stray.front().pin = "B";
  EXPECT_THROW(group_arcs(logic, stray), LogicError);

  std::vector<Toggle> short_side = toggles;
  short_side.front().side.clear();
  EXPECT_THROW(group_arcs(logic, short_side), LogicError);

  std::vector<Toggle> still = toggles;
  still.front().to = still.front().from;
  EXPECT_THROW(group_arcs(logic, still), LogicError);

  CellLogic no_function = logic;
  no_function.outputs.front().function = Expression();
  EXPECT_THROW(find_toggles(no_function), LogicError);
}
