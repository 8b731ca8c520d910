#include <gtest/gtest.h>

#include <sstream>
#include <string>
#include <vector>

#include "cells/rc_invf_1.h"
#include "cells/rc_mux2fh_1.h"
#include "cells/rc_xor2f_1.h"
#include "benches/footer.h"
#include "characterise/ngspice.h"
#include "support/scratch.h"
#include "support/expect.h"

using namespace rungclamp;
using namespace rungclamp::test_support;
using test_support::case_path;

namespace {

const double vdd = 1.8;
const double load_ff = 7.1;
const double window_ps = 2443.33;

NgspiceOutput parsed(const std::string& name) {
  return parse_ngspice_output(test_support::read_text(case_path(name)), name);
}

std::vector<PointEdge> xor_edges() { return point_edges(rc_xor2f_1_logic()); }

FooterPenalty xor_point(const std::string& name) {
  return read_footer_penalty(parsed("footer/" + name), vdd, load_ff, window_ps, xor_edges());
}

// A nand2: only the edges of A with B high and of B with A high move Y
CellLogic nand_logic() {
  CellLogic logic;
  logic.name = "two_inputs";
  logic.inputs = {"A", "B", "SLEEP_B"};
  logic.outputs = {{"Y", Expression::parse("!(A & B)"), Expression::parse("!SLEEP_B & A & B")}};
  logic.switch_pin = "SLEEP_B";
  logic.virtual_ground = "vgndv";
  return logic;
}

// Footed delays of four edges, each its own pair of a rise and a fall, with
// slews of 10 ps per edge index
FooterPenalty four_edges(std::vector<double> footed) {
  FooterPenalty penalty;
  const std::vector<PointEdge> edges = xor_edges();
  for (std::size_t i = 0; i < footed.size(); ++i) {
    penalty.edges.push_back({edges[i].label(), footed[i], 1e-10});
    penalty.kit.emplace_back(edges[i].label(), footed[i] / 2);
    for (const std::string version : {"footed", "shorted", "kit"}) {
      penalty.slew_ps[version + " " + edges[i].label()] = 10.0 * static_cast<double>(i);
      penalty.energy_fj[version + " " + edges[i].label()] = static_cast<double>(i + 1);
    }
  }
  return penalty;
}

}  // namespace

TEST(FooterPointEdges, XorHasEveryInputWithTheOtherHeldEitherWay) {
  const std::vector<PointEdge> edges = xor_edges();
  ASSERT_EQ(edges.size(), 8u);
  const std::vector<std::string> labels{"A rise, B low",  "A fall, B low",  "A rise, B high", "A fall, B high",
                                        "B rise, A low",  "B fall, A low",  "B rise, A high", "B fall, A high"};
  const std::vector<bool> output_rises{true, false, false, true, true, false, false, true};
  for (std::size_t i = 0; i < edges.size(); ++i) {
    EXPECT_EQ(edges[i].label(), labels[i]);
    EXPECT_EQ(edges[i].output_rises, output_rises[i]) << labels[i];
  }
  EXPECT_EQ(edges[2].measure(), "a_b1_rise");
  EXPECT_EQ(edges[5].measure(), "b_a0_fall");
}

TEST(FooterPointEdges, InverterKeepsItsOneInputNames) {
  const std::vector<PointEdge> edges = point_edges(rc_invf_1_logic());
  ASSERT_EQ(edges.size(), 2u);
  EXPECT_EQ(edges[0].measure(), "rise");
  EXPECT_EQ(edges[1].label(), "fall");
  EXPECT_FALSE(edges[0].output_rises);
  EXPECT_TRUE(edges[1].output_rises);
}

TEST(FooterPointEdges, MuxHoldsBothSleepPinsAwakeAndTogglesDataOnly) {
  const std::vector<PointEdge> edges = point_edges(rc_mux2fh_1_logic());
  // A0 with S low, A1 with S high, each with the other data input either way,
  // and S where A0 and A1 differ
  ASSERT_EQ(edges.size(), 12u);
  for (const PointEdge& edge : edges) {
    EXPECT_NE(edge.pin, "SLEEP");
    EXPECT_NE(edge.pin, "SLEEP_B");
    EXPECT_EQ(edge.side.count("SLEEP"), 0u) << edge.label();
    EXPECT_EQ(edge.side.count("SLEEP_B"), 0u) << edge.label();
    EXPECT_EQ(edge.side.size(), 2u) << edge.label();
  }
  EXPECT_EQ(edges[0].label(), "A0 rise, A1 low, S low");
  EXPECT_TRUE(edges[0].output_rises);
}

TEST(FooterPointEdges, EdgesThatLeaveTheOutputAreLeftOut) {
  const std::vector<PointEdge> edges = point_edges(nand_logic());
  ASSERT_EQ(edges.size(), 4u);
  EXPECT_EQ(edges[0].label(), "A rise, B high");
  EXPECT_EQ(edges[3].label(), "B fall, A high");
}

TEST(FooterPointDeck, EachPairOfEdgesRunsFromItsOwnOperatingPoint) {
  Corner corner{"tt", "tt", 1.8, 25, {}};
  FooterPoint point;
  point.slew_ps = 53;
  point.load_ff = 7.1;
  const std::string deck =
      footer_point_deck(case_path("footer/two_inputs.spice"), "two_inputs", corner, point, point_edges(nand_logic()));

  // A rises and falls with B held high, then B with A held high, each in a transient of its own
  const std::string a_pair = "alter @vin_a[pwl] = [ 0p 0 1000p 0 1088.3333p 1.8 3443.3333p 1.8 3531.6667p 0 ]\n"
                             "alter @vin_b[pwl] = [ 0p 1.8 ]\ntran 1p 5886.6667p\n";
  const std::string b_pair = "alter @vin_a[pwl] = [ 0p 1.8 ]\n"
                             "alter @vin_b[pwl] = [ 0p 0 1000p 0 1088.3333p 1.8 3443.3333p 1.8 3531.6667p 0 ]\n"
                             "tran 1p 5886.6667p\n";
  ASSERT_NE(deck.find(a_pair), std::string::npos) << deck;
  ASSERT_NE(deck.find(b_pair), std::string::npos) << deck;
  EXPECT_LT(deck.find(a_pair), deck.find(b_pair));
  EXPECT_NE(deck.find("Vin_a in_a 0 pwl(0 0)\n"), std::string::npos);

  // the measures of B's edges follow its own transient
  const std::size_t b_measure = deck.find("meas tran footed_b_a1_rise trig v(in_b) val=0.9 td=1000p rise=1 "
                                          "targ v(out_footed) val=0.9 td=1000p cross=1\n");
  ASSERT_NE(b_measure, std::string::npos) << deck;
  EXPECT_GT(b_measure, deck.find(b_pair));
  EXPECT_NE(deck.find("meas tran shorted_b_a1_rise_start find v(out_shorted) at=999p\n"), std::string::npos);
  // Y falls as B rises, so its slew runs from 80% down to 20%
  EXPECT_NE(deck.find("meas tran footed_b_a1_rise_slew trig v(out_footed) val=1.44 td=1000p fall=1"),
            std::string::npos);
  EXPECT_EQ(deck.find("footed_a_b1_rise_start"), std::string::npos);

  // then B falls once more, from the operating point with B high
  const std::string b_fall = "alter @vin_b[pwl] = [ 0p 1.8 1000p 1.8 1088.3333p 0 ]\ntran 1p 3443.3333p\n";
  ASSERT_NE(deck.find(b_fall), std::string::npos) << deck;
  EXPECT_GT(deck.find(b_fall), b_measure);
  EXPECT_NE(deck.find("meas tran footed_b_a1_fall_op trig v(in_b) val=0.9 td=1000p fall=1 "
                      "targ v(out_footed) val=0.9 td=1000p cross=1\n"),
            std::string::npos);
  EXPECT_EQ(deck.find("_rise_op"), std::string::npos);
  EXPECT_NO_THROW(check_one_thread(deck, "footer point"));
}

TEST(FooterPointDeck, SeveralDataInputsNeedTheirEdges) {
  Corner corner{"tt", "tt", 1.8, 25, {}};
  expect_error<FooterError>(
      [&] { footer_point_deck(case_path("footer/two_inputs.spice"), "two_inputs", corner, {}); },
      "needs the logic of a cell with several data inputs");
  // the edges of the one-input inverter hold no B
  expect_error<FooterError>(
      [&] {
        footer_point_deck(case_path("footer/two_inputs.spice"), "two_inputs", corner, {},
                          point_edges(rc_invf_1_logic()));
      },
      "does not hold exactly the data inputs");
}

TEST(FooterPointRead, XorLogGivesEveryEdge) {
  const FooterPenalty penalty = xor_point("xor_point_tt.out");
  ASSERT_EQ(penalty.edges.size(), 8u);
  ASSERT_EQ(penalty.kit.size(), 8u);
  EXPECT_EQ(penalty.edges[2].edge, "A rise, B high");
  EXPECT_DOUBLE_EQ(penalty.edges[0].footed, 4.481136e-10);
  // B falling with A high is slower from the operating point, and its slew comes with it
  EXPECT_DOUBLE_EQ(penalty.kit[7].second, 2.044002e-10);
  EXPECT_DOUBLE_EQ(penalty.slew_ps.at("kit B fall, A high"), 200.3478);

  // footed, A rise with B low: X rises, so the load's C V^2 comes off
  // 1.8 V x 14.2488 fC, less 1.8 V x 25.34 nA x 2.443 ns and 7.1 fF x 1.8 V^2
  EXPECT_NEAR(penalty.energy_fj.at("footed A rise, B low"), 25.64784 - 0.11145 - 23.004, 1e-3);
  // footed, A fall with B low, from the operating point: X falls, no load term
  // 1.8 V x 9.17925 fC, less 1.8 V x 4.21 pA x 2.443 ns
  EXPECT_NEAR(penalty.energy_fj.at("footed A fall, B low"), 16.52265 - 0.000019, 1e-3);

  // largest and mean penalty over the eight edges
  EXPECT_NEAR(penalty.largest_pct(), (1.082988e-10 / 1.044189e-10 - 1) * 100, 1e-9);
}

TEST(FooterPointRead, GarbledOrMissingXorLogFails) {
  expect_error<NgspiceError>([] { xor_point("xor_point_garbled.out"); }, "is not a number: 4.4811O6e-10");
  expect_error<NgspiceError>([] { xor_point("xor_point_missing.out"); }, "no figure kit_b_a1_fall_slew");
  expect_error<NgspiceError>(
      [] { read_footer_penalty(parse_ngspice_output("", "empty"), vdd, load_ff, window_ps, xor_edges()); },
      "no figures printed");
}

TEST(FooterPointRead, OutputMustSitAtARailBeforeAPair) {
  // the footed output before B rises with A low is 0.19 V (just past 10% of 1.8 V), then 0.17 V
  expect_error<FooterError>([] { xor_point("xor_point_unstarted.out"); }, "before B rise, A low");
  EXPECT_NO_THROW(xor_point("xor_point_nearly_started.out"));
}

TEST(FooterPointRead, InverterLogNeedsItsSlews) {
  const FooterPenalty penalty = read_footer_penalty(parsed("ngspice/good.out"), vdd, load_ff, window_ps);
  EXPECT_DOUBLE_EQ(penalty.slew_ps.at("footed fall"), 117.3);
  EXPECT_DOUBLE_EQ(penalty.slew_ps.at("shorted rise"), 52.1);

  std::string text = test_support::read_text(case_path("ngspice/good.out"));
  text.erase(text.find("footed_fall_slew"), text.find("shorted_rise_slew") - text.find("footed_fall_slew"));
  expect_error<NgspiceError>([&] { read_footer_penalty(parse_ngspice_output(text, "cut"), vdd, load_ff, window_ps); },
                             "no figure footed_fall_slew");
}

TEST(FooterPointPicks, LargestPenaltyOverSeveralInputsInEitherOrder) {
  FooterPenalty first = four_edges({1.3e-10, 1.1e-10, 1.0e-10, 1.0e-10});
  FooterPenalty last = four_edges({1.0e-10, 1.0e-10, 1.1e-10, 1.3e-10});
  EXPECT_NEAR(first.largest_pct(), 30, 1e-9);
  EXPECT_NEAR(last.largest_pct(), 30, 1e-9);
  EXPECT_NEAR(first.mean_pct(), 10, 1e-9);
  EXPECT_NEAR(last.mean_pct(), 10, 1e-9);
}

TEST(FooterPointPicks, SlowestEdgeEachWayInEitherOrder) {
  const std::vector<PointEdge> edges = xor_edges();
  const std::vector<PointEdge> first_four(edges.begin(), edges.begin() + 4);
  // edges 0 and 3 move the output up, 1 and 2 down
  const FooterPenalty up_first = four_edges({3e-10, 1e-10, 2e-10, 2e-10});
  const FooterPenalty up_last = four_edges({2e-10, 2e-10, 1e-10, 3e-10});

  const SlowestEdge first = slowest_edge(up_first, first_four, "footed", true);
  EXPECT_EQ(first.edge, "A rise, B low");
  EXPECT_DOUBLE_EQ(first.delay_s, 3e-10);
  EXPECT_DOUBLE_EQ(first.slew_ps, 0);
  const SlowestEdge last = slowest_edge(up_last, first_four, "footed", true);
  EXPECT_EQ(last.edge, "A fall, B high");
  EXPECT_DOUBLE_EQ(last.slew_ps, 30);

  EXPECT_EQ(slowest_edge(up_first, first_four, "footed", false).edge, "A rise, B high");
  EXPECT_EQ(slowest_edge(up_last, first_four, "footed", false).edge, "A fall, B low");
  // the kit's delays are half the footed ones, in the same order
  EXPECT_DOUBLE_EQ(slowest_edge(up_last, first_four, "kit", true).delay_s, 1.5e-10);
  EXPECT_DOUBLE_EQ(slowest_edge(up_last, first_four, "shorted", true).delay_s, 1e-10);
}

TEST(FooterPointPicks, SlowestEdgeNeedsItsFigures) {
  const std::vector<PointEdge> edges = xor_edges();
  const std::vector<PointEdge> first_four(edges.begin(), edges.begin() + 4);
  FooterPenalty penalty = four_edges({3e-10, 1e-10, 2e-10, 2e-10});
  EXPECT_THROW(slowest_edge(penalty, edges, "footed", true), FooterError);
  EXPECT_THROW(slowest_edge(penalty, first_four, "nokit", true), FooterError);
  penalty.slew_ps.erase("footed A fall, B high");
  EXPECT_THROW(slowest_edge(penalty, first_four, "footed", true), FooterError);
  penalty.kit.pop_back();
  EXPECT_THROW(slowest_edge(penalty, first_four, "kit", false), FooterError);
}

TEST(FooterPointPicks, EnergyPerInputCycleAndItsMean) {
  const std::vector<PointEdge> edges = xor_edges();
  const std::vector<PointEdge> first_four(edges.begin(), edges.begin() + 4);
  const FooterPenalty penalty = four_edges({1e-10, 1e-10, 1e-10, 1e-10});
  // energies are 1, 2, 3 and 4 fJ in edge order
  const auto cycles = cycle_energies_fj(penalty, first_four, "footed");
  ASSERT_EQ(cycles.size(), 2u);
  EXPECT_EQ(cycles[0].first, "A, B low");
  EXPECT_DOUBLE_EQ(cycles[0].second, 3);
  EXPECT_EQ(cycles[1].first, "A, B high");
  EXPECT_DOUBLE_EQ(cycles[1].second, 7);
  EXPECT_DOUBLE_EQ(mean_cycle_energy_fj(cycles), 5);
  const std::vector<std::pair<std::string, double>> reversed{cycles[1], cycles[0]};
  EXPECT_DOUBLE_EQ(mean_cycle_energy_fj(reversed), 5);
  EXPECT_THROW(mean_cycle_energy_fj({}), FooterError);

  // a rise without its own fall, or a missing energy
  const std::vector<PointEdge> unpaired{edges[0], edges[3]};
  EXPECT_THROW(cycle_energies_fj(penalty, unpaired, "footed"), FooterError);
  EXPECT_THROW(cycle_energies_fj(penalty, edges, "footed"), FooterError);
}

// Reading back a one-point run

namespace {

// A folder as run_footer_point leaves it, with the log of tests/cases
FooterPoint lay_point_run(const std::filesystem::path& folder, const Corner& corner) {
  FooterPoint point;
  point.slew_ps = 53;
  point.load_ff = load_ff;
  const std::string netlist = case_path("footer/gated.spice");
  std::filesystem::create_directories(folder);
  write_text(folder / "deck.sp", footer_point_deck(netlist, "gated", corner, point));
  write_text(folder / "ngspice.log", read_text(case_path("ngspice/good.out")));
  write_text(folder / "ngspice.done", "exit 0\n");
  write_text(folder / point_cell_name, read_text(netlist));
  return point;
}

}  // namespace

TEST(FooterPointRead, RunOfTheSameNetlistReadsBack) {
  PdkRoot pdk;
  ScratchFolder folder;
  const Corner corner{"tt", "tt", 1.8, 25, {}};
  const FooterPoint point = lay_point_run(folder.path(), corner);
  const FooterPenalty penalty = read_footer_point(case_path("footer/gated.spice"), "gated", corner, point, folder.path());
  EXPECT_DOUBLE_EQ(penalty.slew_ps.at("footed fall"), 117.3);
}

// The shorted copy in the deck hides a sleep device's width, so only the copy of the netlist tells
TEST(FooterPointRead, RunOfAnotherFooterOrNoCopyFails) {
  PdkRoot pdk;
  ScratchFolder folder;
  const Corner corner{"tt", "tt", 1.8, 25, {}};
  const FooterPoint point = lay_point_run(folder.path(), corner);
  std::string copy = read_text(folder / point_cell_name);
  copy.replace(copy.find("w=0.42 l=0.18"), 13, "w=0.84 l=0.18");
  write_text(folder / point_cell_name, copy);
  EXPECT_EQ(footer_point_deck(case_path("footer/gated.spice"), "gated", corner, point),
            read_text(folder / "deck.sp"));
  expect_error<FooterError>(
      [&] { read_footer_point(case_path("footer/gated.spice"), "gated", corner, point, folder.path()); },
      "gated differs from");
  std::filesystem::remove(folder / point_cell_name);
  expect_error<FooterError>(
      [&] { read_footer_point(case_path("footer/gated.spice"), "gated", corner, point, folder.path()); },
      "cannot open file");
}
