#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <sstream>
#include <string>

#include "cells/rc_invf_1.h"
#include "benches/second_check.h"
#include "support/scratch.h"

using namespace rungclamp;

namespace {

std::string case_text(const std::string& name) {
  return test_support::read_text(test_support::case_path("second_check/" + name));
}

bool agree(FigureKind kind, double characterised, double second) {
  return figures_agree({"figure", kind, characterised, second});
}

std::map<std::string, double> every_figure(double value) {
  std::map<std::string, double> figures;
  for (const auto& [name, kind] : second_check_figures()) figures[name] = value;
  return figures;
}

}  // namespace

// tolerances, each side of the second deck's value

TEST(SecondCheck, DelayWithinFivePercentOrTwoPicoseconds) {
  EXPECT_TRUE(agree(FigureKind::delay, 104.9e-12, 100e-12));
  EXPECT_FALSE(agree(FigureKind::delay, 105.1e-12, 100e-12));
  EXPECT_TRUE(agree(FigureKind::delay, 95.1e-12, 100e-12));
  EXPECT_FALSE(agree(FigureKind::delay, 94.9e-12, 100e-12));
  EXPECT_TRUE(agree(FigureKind::delay, 11.9e-12, 10e-12));
  EXPECT_FALSE(agree(FigureKind::delay, 12.1e-12, 10e-12));
  EXPECT_FALSE(agree(FigureKind::delay, 7.9e-12, 10e-12));
}

TEST(SecondCheck, TransitionWithinTenPercentOrThreePicoseconds) {
  EXPECT_TRUE(agree(FigureKind::transition, 109.9e-12, 100e-12));
  EXPECT_FALSE(agree(FigureKind::transition, 110.1e-12, 100e-12));
  EXPECT_FALSE(agree(FigureKind::transition, 89.9e-12, 100e-12));
  EXPECT_TRUE(agree(FigureKind::transition, 12.9e-12, 10e-12));
  EXPECT_FALSE(agree(FigureKind::transition, 13.1e-12, 10e-12));
}

TEST(SecondCheck, EnergyWithinFifteenPercentOrATenthOfAFemtojoule) {
  EXPECT_TRUE(agree(FigureKind::energy, 2.29e-15, 2e-15));
  EXPECT_FALSE(agree(FigureKind::energy, 2.31e-15, 2e-15));
  EXPECT_TRUE(agree(FigureKind::energy, -4.59e-15, -4e-15));
  EXPECT_FALSE(agree(FigureKind::energy, -4.61e-15, -4e-15));
  EXPECT_TRUE(agree(FigureKind::energy, 0.39e-15, 0.3e-15));
  EXPECT_FALSE(agree(FigureKind::energy, 0.41e-15, 0.3e-15));
  EXPECT_FALSE(agree(FigureKind::energy, 0.19e-15, 0.3e-15));
}

TEST(SecondCheck, CapacitanceWithinTenPercent) {
  EXPECT_TRUE(agree(FigureKind::capacitance, 2.74e-15, 2.5e-15));
  EXPECT_FALSE(agree(FigureKind::capacitance, 2.76e-15, 2.5e-15));
  EXPECT_TRUE(agree(FigureKind::capacitance, 2.26e-15, 2.5e-15));
  EXPECT_FALSE(agree(FigureKind::capacitance, 2.24e-15, 2.5e-15));
}

TEST(SecondCheck, MissingOrNotANumberNeverAgrees) {
  EXPECT_FALSE(figures_agree({"figure", FigureKind::delay, std::nullopt, 1e-11}));
  EXPECT_FALSE(figures_agree({"figure", FigureKind::delay, 1e-11, std::nullopt}));
  EXPECT_FALSE(agree(FigureKind::energy, NAN, 1e-15));

  std::map<std::string, double> characterised = every_figure(1e-12);
  characterised.erase("A rise, Y 1 to Z, delay");
  std::ostringstream out;
  EXPECT_EQ(compare_figures("", pair_figures(characterised, every_figure(1e-12)), out), 1u);
  EXPECT_NE(out.str().find("A rise, Y 1 to Z, delay: characterised missing"), std::string::npos) << out.str();
  EXPECT_EQ(compare_figures("", pair_figures(every_figure(1e-12), {}), out), second_check_figures().size());
}

TEST(SecondCheck, PrintsBothValuesAndCountsTheOnesApart) {
  std::map<std::string, double> second = every_figure(1e-12);
  second["SLEEP_B fall, Y 0 to Z, delay"] = 2e-12 + 4.5e-12;
  std::ostringstream out;
  EXPECT_EQ(compare_figures("rc_invf_1 tt ", pair_figures(every_figure(1e-12), second), out), 1u);
  EXPECT_NE(out.str().find("rc_invf_1 tt SLEEP_B fall, Y 0 to Z, delay: characterised 1.00 ps, second deck 6.50 ps, "
                           "outside 5% or 2 ps"),
            std::string::npos)
      << out.str();
}

// waveforms

TEST(SecondCheck, ReadsWrdataColumns) {
  const Waveform wave = parse_waveform(case_text("good.txt"), "good.txt");
  ASSERT_EQ(wave.column("time").size(), 4u);
  EXPECT_DOUBLE_EQ(wave.column("i(vy1)")[2], -5e-6);
  EXPECT_THROW(wave.column("i(vy2)"), SecondCheckError);
}

TEST(SecondCheck, GarbledOrCutWaveformFails) {
  for (const char* name : {"garbled.txt", "short_row.txt", "no_header.txt", "time_back.txt", "cut.txt"}) {
    SCOPED_TRACE(name);
    EXPECT_THROW(parse_waveform(case_text(name), name), SecondCheckError);
  }
  EXPECT_THROW(parse_waveform("", "empty"), SecondCheckError);
}

TEST(SecondCheck, IntegratesAndInterpolatesInsideTheSamples) {
  const std::vector<double> time{0, 1, 2, 4};
  const std::vector<double> values{0, 2, 2, 0};
  EXPECT_DOUBLE_EQ(value_at(time, values, 0.5), 1);
  EXPECT_DOUBLE_EQ(integral(time, values, 0, 4), 5);
  EXPECT_DOUBLE_EQ(integral(time, values, 0.5, 3), 0.75 + 2 + 1.5);
  EXPECT_DOUBLE_EQ(first_crossing(time, values, 1, 0), 0.5);
  EXPECT_DOUBLE_EQ(first_crossing(time, values, 1, 1), 3);
  EXPECT_THROW(integral(time, values, 0, 5), SecondCheckError);
  EXPECT_THROW(first_crossing(time, values, 3, 0), SecondCheckError);
}

TEST(SecondCheck, HeldReleaseCountsOnlyCurrentInItsOwnSense) {
  // the drive falls, then charge flows back the other way, which is no drive
  const std::vector<double> time{0, 1, 2, 3, 4, 5, 6};
  const std::vector<double> current{-10, -10, -0.5, 9.5, 9.5, 0.5, 0.2};
  const HeldRelease release = held_release(time, current, 1);
  EXPECT_DOUBLE_EQ(release.start, 1 + 1 / 9.5);
  EXPECT_DOUBLE_EQ(release.off, 1 + 9 / 9.5);

  // the drive comes back in its own sense and falls again, so the last fall counts
  const std::vector<double> again{-10, -10, -0.5, -5, -5, -0.5, -0.2};
  EXPECT_DOUBLE_EQ(held_release(time, again, 1).start, 1 + 1 / 9.5);
  EXPECT_DOUBLE_EQ(held_release(time, again, 1).off, 4 + 4 / 4.5);
}

TEST(SecondCheck, HeldReleaseFailsWhenTheSourceStillDrives) {
  const std::vector<double> time{0, 1, 2, 3};
  EXPECT_THROW(held_release(time, {-10, -10, -0.5, -2}, 1), SecondCheckError);
  EXPECT_NO_THROW(held_release(time, {-10, -10, -0.5, 2}, 1));
  EXPECT_THROW(held_release(time, {0, 0, 0, 0}, 1), SecondCheckError);
}

// the characteriser's side

TEST(SecondCheck, TakesDisableEdgesFromTheirLibertySide) {
  Table point{{0.053}, {0.0071}, {{0.05}}};
  Table two_loads{{0.053}, {0.0005, 0.0071}, {{0.1, 0.2}}};
  TimingArc sleep;
  sleep.related_pin = "SLEEP_B";
  sleep.type = ArcType::three_state_disable;
  sleep.cell_rise = point;
  sleep.rise_transition = two_loads;
  InternalPower power;
  power.related_pin = "A";
  power.when = "!SLEEP_B";
  power.rise_power = Table{{0.053}, {0.0071}, {{0.0085}}};
  PinModel y;
  y.name = "Y";
  y.capacitance = 0.0025;
  y.timing = {sleep};
  y.power = {power};
  CellModel model;
  model.pins = {y};

  const auto figures = characterised_figures(model);
  EXPECT_DOUBLE_EQ(figures.at("SLEEP_B fall, Y 0 to Z, delay"), 0.05e-9);
  EXPECT_EQ(figures.count("SLEEP_B fall, Y 0 to Z, transition"), 0u);
  EXPECT_DOUBLE_EQ(figures.at("A fall, Y Z to 1, energy"), 8.5e-15);
  EXPECT_EQ(figures.count("A rise, Y 1 to Z, energy"), 0u);
  EXPECT_DOUBLE_EQ(figures.at("Y capacitance with the driver off"), 2.5e-15);
}

TEST(SecondCheck, OtherCellOrMissingNetlistFails) {
  const Corner corner{"tt", "tt", 1.8, 25, {}};
  const std::string missing = test_support::case_path("second_check/missing.spice");
  std::ostringstream out;
  EXPECT_THROW(run_second_check(rc_invf_1_logic(), corner, missing, "unused", out), SecondCheckError);

  CellLogic buffer = rc_invf_1_logic();
  buffer.outputs.front().function = Expression::parse("A");
  EXPECT_THROW(run_second_check(buffer, corner, missing, "unused", out), SecondCheckError);
}

TEST(SecondCheck, DeckSetsOneThread) {
  const SpiceNetlist netlist = read_spice(test_support::case_path("characterise/invf.spice"));
  const std::string deck = second_check_deck(*netlist.find_subckt("rc_invf_1"), "* models\n", "invf.spice", 1.8);
  EXPECT_NE(deck.find("ac lin 1 1000000 1000000\n"), std::string::npos) << deck;
  EXPECT_NO_THROW(check_one_thread(deck, "second check"));
}
