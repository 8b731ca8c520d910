#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <optional>
#include <regex>
#include <sstream>
#include <string>

#include "characterise/ngspice.h"
#include "cells/rc_invf_1.h"
#include "cells/rc_xor2f_1.h"
#include "benches/chain_sta.h"
#include "benches/parity_chain.h"
#include "support/scratch.h"
#include "support/expect.h"

using namespace rungclamp;
using namespace rungclamp::test_support;

namespace {

std::string case_file(const std::string& name) { return case_path("parity/" + name); }

ChainSetup two_stages() {
  ChainSetup setup;
  setup.stages = 2;
  return setup;
}

ChainPenalty read_case(const std::string& name) {
  return read_parity_chain(parse_ngspice_output(read_text(case_file(name)), name), two_stages(), 1.8);
}

// one stage each, footed against shorted
ChainEdge edge(const std::string& name, double footed_ps, double shorted_ps) {
  ChainEdge chain;
  chain.edge = name;
  chain.footed = {footed_ps * 1e-12};
  chain.shorted = {shorted_ps * 1e-12};
  chain.footed_transition = 50e-12;
  return chain;
}

std::vector<StaEdge> read_report(const std::string& name) {
  return parse_chain_report(read_text(case_file(name)), name, 2);
}

std::size_t count(const std::string& text, const std::string& pattern) {
  const std::regex expression(pattern);
  return static_cast<std::size_t>(
      std::distance(std::sregex_iterator(text.begin(), text.end(), expression), std::sregex_iterator()));
}

}  // namespace

// penalty picks

TEST(ParityChain, SlowestTransitionIsTheLargerPenaltyInEitherOrder) {
  ChainPenalty penalty;
  penalty.edges = {edge("rise", 105, 100), edge("fall", 112, 100)};
  EXPECT_EQ(penalty.slowest().edge, "fall");
  EXPECT_NEAR(penalty.slowest().penalty_pct(), 12, 1e-9);
  EXPECT_NEAR(penalty.mean_pct(), 8.5, 1e-9);

  penalty.edges = {edge("fall", 112, 100), edge("rise", 105, 100)};
  EXPECT_EQ(penalty.slowest().edge, "fall");
  EXPECT_NEAR(penalty.mean_pct(), 8.5, 1e-9);
}

TEST(ParityChain, PenaltyNotDelayPicksTheSlowest) {
  // the slower chain has the smaller penalty
  ChainPenalty penalty;
  penalty.edges = {edge("rise", 300, 290), edge("fall", 110, 100)};
  EXPECT_EQ(penalty.slowest().edge, "fall");
  penalty.edges = {edge("fall", 110, 100), edge("rise", 300, 290)};
  EXPECT_EQ(penalty.slowest().edge, "fall");
}

TEST(ParityChain, NegativePenaltiesAndEqualOnes) {
  ChainPenalty penalty;
  penalty.edges = {edge("rise", 98, 100), edge("fall", 99, 100)};
  EXPECT_EQ(penalty.slowest().edge, "fall");
  EXPECT_NEAR(penalty.mean_pct(), -1.5, 1e-9);
  penalty.edges = {edge("fall", 99, 100), edge("rise", 98, 100)};
  EXPECT_EQ(penalty.slowest().edge, "fall");

  // the first of equal ones
  penalty.edges = {edge("rise", 110, 100), edge("fall", 110, 100)};
  EXPECT_EQ(penalty.slowest().edge, "rise");
}

TEST(ParityChain, ChainPenaltyIsOnTheSumOfStages) {
  ChainEdge chain = edge("rise", 100, 100);
  chain.footed = {100e-12, 130e-12};
  chain.shorted = {100e-12, 100e-12};
  EXPECT_NEAR(chain.penalty_pct(), 15, 1e-9);
  EXPECT_NEAR(chain.stage_penalty_pct(0), 0, 1e-9);
  EXPECT_NEAR(chain.stage_penalty_pct(1), 30, 1e-9);
}

TEST(ParityChain, NoEdgesOrBadDelaysThrow) {
  EXPECT_THROW(ChainPenalty{}.slowest(), ParityChainError);
  EXPECT_THROW(ChainPenalty{}.mean_pct(), ParityChainError);

  ChainPenalty penalty;
  penalty.edges = {edge("rise", 100, 0)};
  EXPECT_THROW(penalty.slowest(), ParityChainError);
  penalty.edges = {edge("rise", -1, 100)};
  EXPECT_THROW(penalty.mean_pct(), ParityChainError);

  penalty.edges = {edge("rise", 100, 100), edge("fall", 100, 100)};
  penalty.edges[1].shorted.push_back(100e-12);
  EXPECT_THROW(penalty.slowest(), ParityChainError);
}

// limits

TEST(ParityChain, FindingsJustPastEachLimit) {
  ChainPenalty penalty;
  penalty.edges = {edge("rise", 120.01, 100), edge("fall", 95, 100)};
  ASSERT_EQ(chain_findings(penalty, 20, 10).size(), 1u);
  EXPECT_NE(chain_findings(penalty, 20, 10).front().find("input rise"), std::string::npos);

  penalty.edges = {edge("rise", 119.99, 100), edge("fall", 95, 100)};
  EXPECT_TRUE(chain_findings(penalty, 20, 10).empty());

  penalty.edges = {edge("rise", 110.01, 100), edge("fall", 110.01, 100)};
  ASSERT_EQ(chain_findings(penalty, 20, 10).size(), 1u);
  EXPECT_NE(chain_findings(penalty, 20, 10).front().find("mean"), std::string::npos);

  penalty.edges = {edge("rise", 109.99, 100), edge("fall", 109.99, 100)};
  EXPECT_TRUE(chain_findings(penalty, 20, 10).empty());
}

// the ngspice log

TEST(ParityChain, ReadsStagesTotalsAndTransitions) {
  const ChainPenalty penalty = read_case("good.out");
  ASSERT_EQ(penalty.edges.size(), 2u);
  const ChainEdge& rise = penalty.edges[0];
  const ChainEdge& fall = penalty.edges[1];
  EXPECT_EQ(rise.edge, "rise");
  ASSERT_EQ(rise.footed.size(), 2u);
  EXPECT_NEAR(rise.footed[0], 200e-12, 1e-16);
  EXPECT_NEAR(rise.footed[1], 220e-12, 1e-16);
  EXPECT_NEAR(rise.shorted_total(), 400e-12, 1e-16);
  EXPECT_NEAR(rise.footed_transition, 160e-12, 1e-16);
  EXPECT_NEAR(fall.footed_total(), 420e-12, 1e-16);
  EXPECT_NEAR(fall.shorted_total(), 370e-12, 1e-16);
  EXPECT_NEAR(fall.footed_transition, 50e-12, 1e-16);
  EXPECT_EQ(penalty.slowest().edge, "fall");
  EXPECT_NEAR(penalty.mean_pct(), (5 + 420.0 / 370 * 100 - 100) / 2, 1e-6);
}

TEST(ParityChain, GarbledMissingAndFailedLogsThrow) {
  EXPECT_THROW(read_case("garbled.out"), NgspiceError);
  EXPECT_THROW(read_case("failed_measure.out"), NgspiceError);
  try {
    read_case("missing.out");
    FAIL() << "a missing figure read";
  } catch (const ParityChainError& error) {
    EXPECT_NE(std::string(error.what()).find("no figure shorted_fall_2"), std::string::npos) << error.what();
  }
  EXPECT_THROW(parse_ngspice_output("", "empty.out"), NgspiceError);
}

TEST(ParityChain, SettledJustInsideAndJustPastTenPercent) {
  EXPECT_NO_THROW(read_case("nearly_settled.out"));
  try {
    read_case("unsettled.out");
    FAIL() << "a node 0.1801 V off its rail read";
  } catch (const ParityChainError& error) {
    EXPECT_NE(std::string(error.what()).find("footed node footed3"), std::string::npos) << error.what();
  }
}

TEST(ParityChain, StageBeforeItsInputOrABackwardTransitionThrows) {
  EXPECT_THROW(read_case("out_of_order.out"), ParityChainError);
  EXPECT_THROW(read_case("wrong_transition.out"), ParityChainError);
}

// the deck

TEST(ParityChain, DeckHasBothChainsWithTheirLoads) {
  PdkRoot pdk;
  const Corner corner{"tt", "tt", 1.8, 25, {}};
  const std::string schematic = std::string(RUNGCLAMP_SOURCE_DIR) + "/cells/rc_xor2f_1/rc_xor2f_1.spice";
  const std::string deck = parity_chain_deck(schematic, "rc_xor2f_1", corner, ChainSetup{});
  EXPECT_EQ(count(deck, R"(\nXfooted\d+ [^\n]* rc_xor2f_1(?=\n))"), 9u);
  EXPECT_EQ(count(deck, R"(\nXshorted\d+ [^\n]* rc_xor2f_1_shorted(?=\n))"), 9u);
  // the nine footer fingers are shorted and the output clamp is kept
  EXPECT_EQ(count(deck, R"(\nRXMF\d )"), 9u);
  EXPECT_EQ(deck.find("RXMPC"), std::string::npos);
  EXPECT_NE(deck.find(".nodeset v(footed9)=0\n"), std::string::npos);
  // ports A B SLEEP_B VGND VNB VPB VPWR X
  EXPECT_NE(deck.find("\nXfooted1 in 0 awake 0 0 vdd vdd footed1 rc_xor2f_1\n"), std::string::npos) << deck;
  EXPECT_NE(deck.find("\nXfooted9 footed8 0 awake 0 0 vdd vdd footed9 rc_xor2f_1\n"), std::string::npos);
  EXPECT_NE(deck.find("\nXshorted2 shorted1 0 awake 0 0 vdd vdd shorted2 rc_xor2f_1_shorted\n"), std::string::npos);
  // the input edge of 53 ps from 20% to 80% is a ramp of 88.3 ps
  EXPECT_NE(deck.find("Vin in 0 pwl(0 0 1000p 0 1088.3333p {vdd}"), std::string::npos);
  EXPECT_EQ(count(deck, R"(\nmeas tran \w+ when v\(\w+\)=0\.9 )"), 2u + 2 * 2 * 8);
  EXPECT_EQ(count(deck, R"(\nmeas tran \w+_settled_\d+ find )"), 2u * 2 * 9);
  EXPECT_NO_THROW(check_one_thread(deck, "parity chain"));
}

TEST(ParityChain, DeckRefusesOtherPortsAndMissingCells) {
  PdkRoot pdk;
  const Corner corner{"tt", "tt", 1.8, 25, {}};
  EXPECT_THROW(parity_chain_deck(case_file("other_port.spice"), "rc_xor2f_1", corner, ChainSetup{}), ParityChainError);
  EXPECT_THROW(parity_chain_deck(case_file("other_port.spice"), "nocell", corner, ChainSetup{}), ParityChainError);
  EXPECT_THROW(run_parity_chain(case_file("absent.spice"), "rc_xor2f_1", corner, ChainSetup{}, "unused"),
               ParityChainError);
}

TEST(ParityChain, TakesOnlyACellWhoseOutputFollowsA) {
  EXPECT_NO_THROW(check_chain_logic(rc_xor2f_1_logic()));
  EXPECT_THROW(check_chain_logic(rc_invf_1_logic()), ParityChainError);
  CellLogic xnor = rc_xor2f_1_logic();
  xnor.outputs.front().function = Expression::parse("!(A ^ B)");
  EXPECT_THROW(check_chain_logic(xnor), ParityChainError);
}

// the OpenSTA report

TEST(ChainSta, ReadsBothPaths) {
  const std::vector<StaEdge> edges = read_report("sta_good.txt");
  ASSERT_EQ(edges.size(), 2u);
  EXPECT_EQ(edges[0].edge, "rise");
  ASSERT_EQ(edges[0].stages.size(), 2u);
  EXPECT_NEAR(edges[0].stages[1], 208.61e-12, 1e-17);
  EXPECT_NEAR(edges[0].total(), 391.53e-12, 1e-17);
  EXPECT_NEAR(edges[0].transition, 162.45e-12, 1e-17);
  EXPECT_NEAR(edges[1].total(), 390.81e-12, 1e-17);
  EXPECT_NEAR(edges[1].transition, 52.23e-12, 1e-17);
}

TEST(ChainSta, BadReportsThrow) {
  for (const char* name : {"sta_swapped.txt", "sta_garbled.txt", "sta_cut.txt", "sta_warning.txt",
                           "sta_no_fall_path.txt"}) {
    EXPECT_THROW(read_report(name), ChainStaError) << name;
  }
  EXPECT_THROW(parse_chain_report(read_text(case_file("sta_good.txt")), "sta_good.txt", 3), ChainStaError);
  EXPECT_THROW(parse_chain_report("", "empty.log", 2), ChainStaError);
}

TEST(ChainSta, LibraryKeepsOnlyTheArcOfTheChain) {
  const std::string copy = chain_liberty(read_text(case_file("chain_cell.lib")), "chain_cell.lib", "rc_xor2f_1");
  EXPECT_EQ(count(copy, R"(timing \(\))"), 1u);
  EXPECT_EQ(count(copy, R"re(when : "!B&SLEEP_B")re"), 1u);
  EXPECT_EQ(count(copy, R"re(related_pin : "(B|SLEEP_B)")re"), 0u);
  EXPECT_EQ(count(copy, R"(\n\s*(rise_|fall_)?capacitance : 0;)"), 3u);
  EXPECT_EQ(count(copy, R"(\n\s*capacitance : 0\.004;)"), 3u);

  EXPECT_THROW(chain_liberty(read_text(case_file("chain_cell.lib")), "chain_cell.lib", "nocell"), ChainStaError);
  EXPECT_THROW(chain_liberty(read_text(case_file("chain_cell_unclosed.lib")), "chain_cell_unclosed.lib", "rc_xor2f_1"),
               ChainStaError);
}

TEST(ChainSta, AgreementJustInsideAndJustPastTenPercent) {
  EXPECT_TRUE(chain_delay_agrees(1.0999, 1));
  EXPECT_FALSE(chain_delay_agrees(1.1001, 1));
  EXPECT_TRUE(chain_delay_agrees(0.9001, 1));
  EXPECT_FALSE(chain_delay_agrees(0.8999, 1));
  EXPECT_FALSE(chain_delay_agrees(2, 1));
  EXPECT_FALSE(chain_delay_agrees(1, 2));
  EXPECT_FALSE(chain_delay_agrees(NAN, 1));
  EXPECT_FALSE(chain_delay_agrees(1, 0));
  EXPECT_TRUE(chain_transition_agrees(1.0999, 1));
  EXPECT_FALSE(chain_transition_agrees(1.1001, 1));
  EXPECT_FALSE(chain_transition_agrees(0.8999, 1));
}

TEST(ChainSta, SwappedEdgesDisagreeOnTheTransition) {
  ChainPenalty deck = read_case("good.out");
  std::vector<StaEdge> sta = {{"rise", {200e-12, 220e-12}, 160e-12}, {"fall", {200e-12, 220e-12}, 50e-12}};
  std::ostringstream out;
  EXPECT_EQ(compare_chain("", deck, sta, out), 0u) << out.str();

  std::swap(sta[0].edge, sta[1].edge);
  EXPECT_EQ(compare_chain("", deck, sta, out), 2u);

  // twice the delay
  sta = {{"rise", {400e-12, 440e-12}, 160e-12}, {"fall", {400e-12, 440e-12}, 50e-12}};
  EXPECT_EQ(compare_chain("", deck, sta, out), 2u);
  EXPECT_THROW(compare_chain("", deck, {sta[0]}, out), ChainStaError);
}

// OpenSTA on the test library, whose chain is worked out by hand: each stage
// sees only the next gate's 4 fF, so rises in 0.1 + 10 x 0.004 = 0.14 ns and
// falls in 0.09 ns, with the kept arc's transitions of 0.2 and 0.06 ns
TEST(ChainSta, OpenStaTimesTheTestLibraryAsWorkedOut) {
  ScratchFolder folder;
  const std::vector<StaEdge> edges = run_chain_sta(case_file("chain_cell.lib"), "rc_xor2f_1", ChainSetup{}, folder.path());
  ASSERT_EQ(edges.size(), 2u);
  EXPECT_NEAR(edges[0].total(), 8 * 0.14e-9, 1e-14);
  EXPECT_NEAR(edges[0].transition, 0.2e-9, 1e-14);
  EXPECT_NEAR(edges[1].total(), 8 * 0.09e-9, 1e-14);
  EXPECT_NEAR(edges[1].transition, 0.06e-9, 1e-14);

  EXPECT_THROW(run_chain_sta(case_file("absent.lib"), "rc_xor2f_1", ChainSetup{}, folder.path()), ChainStaError);
}

// ngspice and the kit's models, as in every corner run
TEST(ParityChain, NgspiceFailureThrows) {
  ScratchFolder folder;
  const Corner corner{"tt", "tt", 1.8, 25, {}};
  EXPECT_THROW(run_parity_chain(case_file("nokit_model.spice"), "rc_xor2f_1", corner, ChainSetup{}, folder.path()),
               NgspiceError);
}
