#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <sstream>
#include <string>

#include "cells/rc_invf_1.h"
#include "cells/rc_mux2fh_1.h"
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

// rc_mux2fh_1

namespace {

// Columns the MUX2's second deck writes, as straight lines between the
// points given, on a 1 ps grid to 5.2 ns
Waveform mux2_wave(const std::map<std::string, std::vector<std::pair<double, double>>>& lines) {
  std::vector<std::string> names{"time", "v(sb1)", "i(vy1)", "v(sb2)", "i(vy2)", "v(sb3)", "v(x3)", "i(vp3)",
                                 "i(vb3)", "v(sb4)", "v(x4)", "i(vp4)", "i(vb4)"};
  for (int state = 0; state < 8; ++state) names.push_back("i(vyc" + std::to_string(state) + ")");
  Waveform wave;
  wave.names = names;
  wave.columns.resize(names.size());
  for (int step = 0; step <= 8200; ++step) {
    const double time = step * 1e-12;
    wave.columns[0].push_back(time);
    for (std::size_t i = 1; i < names.size(); ++i) {
      auto found = lines.find(names[i]);
      double value = 0;
      if (found != lines.end()) {
        const auto& points = found->second;
        value = points.back().second;
        for (std::size_t k = 1; k < points.size(); ++k) {
          if (time <= points[k].first) {
            const auto& [t0, v0] = points[k - 1];
            const auto& [t1, v1] = points[k];
            value = time <= t0 ? v0 : v0 + (v1 - v0) * (time - t0) / (t1 - t0);
            break;
          }
        }
      }
      wave.columns[i].push_back(value);
    }
  }
  return wave;
}

}  // namespace

// Hand-made columns of the MUX2's second deck, with figures worked out below
Waveform good_mux2_wave() {
  const double e = 200e-12, w = 3000e-12, ramp = 53e-12 / 0.6, p = 1e-12;
  // the pair falls at 200 ps with a ramp of 53 / 0.6 ps, its middle at 244.17
  // ps, and wakes at 3 ns after the pull
  const std::vector<std::pair<double, double>> falls{{0, 1.8}, {e, 1.8}, {e + ramp, 0}};
  const std::vector<std::pair<double, double>> rises{{0, 1.8}, {500e-12, 1.8}, {510e-12, 0}, {w, 0}, {w + ramp, 1.8}};
  // capacitance ramps: up from 200 ps for 166.67 ps, down from 2366.67 ps
  const double up = 100e-12 / 0.6, down = e + up + 2000e-12;
  auto swing = [&](double rise_ff, double fall_ff) {
    const double rise = -rise_ff * 1e-15 * 1.8 / up, fall = fall_ff * 1e-15 * 1.8 / up;
    return std::vector<std::pair<double, double>>{
        {0, 0}, {e, 0}, {e + p, rise}, {e + up, rise}, {e + up + p, 0},
        {down, 0}, {down + p, fall}, {down + up, fall}, {down + up + p, 0}};
  };
  return mux2_wave({
      {"v(sb1)", falls}, {"i(vy1)", {{0, -10e-6}, {e + 50 * p, -10e-6}, {e + 150 * p, 0}}},
      {"v(sb2)", falls}, {"i(vy2)", {{0, 20e-6}, {e + 100 * p, 20e-6}, {e + 300 * p, 0}}},
      {"v(sb3)", rises}, {"v(x3)", {{0, 1.8}, {w + 100 * p, 1.8}, {w + 200 * p, 0}}},
      {"i(vp3)", {{0, 0}, {w, 0}, {w + p, -1e-6}, {w + 100 * p, -1e-6}, {w + 101 * p, 0}}},
      {"v(sb4)", rises}, {"v(x4)", {{0, 0}, {w + 200 * p, 0}, {w + 500 * p, 1.8}}},
      {"i(vb4)", {{0, 0}, {w, 0}, {w + p, -2e-6}, {w + 100 * p, -2e-6}, {w + 101 * p, 0}}},
      // rise largest in state 6, fall largest in state 1
      {"i(vyc1)", swing(4, 7)}, {"i(vyc6)", swing(5, 3)},
  });
}

TEST(SecondCheckMux2, FiguresByHand) {
  const double e = 200e-12, ramp = 53e-12 / 0.6, p = 1e-12;
  const Waveform wave = good_mux2_wave();
  const auto figures = read_second_mux2(wave, 1.8);
  const double middle = e + ramp / 2;
  auto at = [&](const char* name) { return figures.at(name); };

  // 10% and 90% of the held current: 140 ps and 60 ps after the edge, 280 ps and 140 ps
  EXPECT_NEAR(at("SLEEP_B fall with A0=0 A1=1 S=0, X 0 to Z, delay"), e + 140 * p - middle, 0.01 * p);
  EXPECT_NEAR(at("SLEEP_B fall with A0=0 A1=1 S=0, X 0 to Z, transition"), 80 * p, 0.01 * p);
  EXPECT_NEAR(at("SLEEP_B fall with A0=0 A1=1 S=1, X 1 to Z, delay"), e + 280 * p - middle, 0.01 * p);
  EXPECT_NEAR(at("SLEEP_B fall with A0=0 A1=1 S=1, X 1 to Z, transition"), 160 * p, 0.01 * p);
  // X falls from 100 ps to 200 ps after the wake-up edge, and rises from 200 ps to 500 ps
  EXPECT_NEAR(at("SLEEP_B rise with A0=0 A1=1 S=0, X Z to 0, delay"), e + 150 * p - middle, 0.01 * p);
  EXPECT_NEAR(at("SLEEP_B rise with A0=0 A1=1 S=0, X Z to 0, transition"), 60 * p, 0.01 * p);
  EXPECT_NEAR(at("SLEEP_B rise with A0=0 A1=1 S=1, X Z to 1, delay"), e + 350 * p - middle, 0.01 * p);
  EXPECT_NEAR(at("SLEEP_B rise with A0=0 A1=1 S=1, X Z to 1, transition"), 180 * p, 0.01 * p);
  // 1 uA from VPWR and 2 uA from VPB for 100 ps at 1.8 V, less C V^2 of 7.1 fF where X rises
  EXPECT_NEAR(at("SLEEP_B rise with A0=0 A1=1 S=0, X Z to 0, energy"), 0.18e-15, 0.002e-15);
  EXPECT_NEAR(at("SLEEP_B rise with A0=0 A1=1 S=1, X Z to 1, energy"), 0.36e-15 - 7.1e-15 * 1.8 * 1.8, 0.002e-15);
  EXPECT_NEAR(at("SLEEP_B fall with A0=0 A1=1 S=0, X 0 to Z, energy"), 0, 1e-21);
  EXPECT_NEAR(at("X rise capacitance with the driver off, largest state"), 5e-15, 0.02e-15);
  EXPECT_NEAR(at("X fall capacitance with the driver off, largest state"), 7e-15, 0.02e-15);
}

TEST(SecondCheckMux2, MissingColumnOrUnmovedOutputFails) {
  EXPECT_NO_THROW(read_second_mux2(good_mux2_wave(), 1.8));

  Waveform cut = good_mux2_wave();
  cut.names.pop_back();
  cut.columns.pop_back();
  EXPECT_THROW(read_second_mux2(cut, 1.8), SecondCheckError);

  // X never leaves the rail it starts at
  Waveform stuck = good_mux2_wave();
  for (std::size_t i = 0; i < stuck.names.size(); ++i) {
    if (stuck.names[i] == "v(x4)") std::fill(stuck.columns[i].begin(), stuck.columns[i].end(), 0);
  }
  EXPECT_THROW(read_second_mux2(stuck, 1.8), SecondCheckError);

  // nothing held
  EXPECT_THROW(read_second_mux2(mux2_wave({}), 1.8), SecondCheckError);
}

TEST(SecondCheckMux2, TakesThePairsEdgesFromTheirLibertySide) {
  auto one = [](double value) { return Table{{0.053}, {0.0071}, {{value}}}; };
  PinModel x;
  x.name = "X";
  x.rise_capacitance = 0.0049;
  x.fall_capacitance = 0.006;
  TimingArc wake_low{"SLEEP_B", ArcType::three_state_enable, true, "!A0&A1&!S", {}, {}, {}, {}};
  wake_low.cell_fall = one(0.06);
  wake_low.fall_transition = one(0.059);
  TimingArc sleep_low{"SLEEP_B", ArcType::three_state_disable, false, "!A0&A1&!S", {}, {}, {}, {}};
  sleep_low.cell_rise = one(0.053);
  sleep_low.rise_transition = one(0.044);
  TimingArc wake_high{"SLEEP_B", ArcType::three_state_enable, true, "!A0&A1&S", {}, {}, {}, {}};
  wake_high.cell_rise = one(0.227);
  wake_high.rise_transition = one(0.24);
  TimingArc sleep_high{"SLEEP_B", ArcType::three_state_disable, false, "!A0&A1&S", {}, {}, {}, {}};
  sleep_high.cell_fall = one(0.126);
  sleep_high.fall_transition = one(0.061);
  // another state's arcs are no part of it
  TimingArc other{"SLEEP_B", ArcType::three_state_enable, true, "A0&!A1&S", {}, {}, {}, {}};
  other.cell_fall = one(0.194);
  other.fall_transition = one(0.45);
  x.timing = {other, wake_low, sleep_low, wake_high, sleep_high};
  x.power = {{"SLEEP_B", "!A0&A1&!S", one(-0.0215), one(0.0239)}, {"SLEEP_B", "!A0&A1&S", one(0.0254), one(-0.0194)}};
  CellModel model;
  model.pins = {x};

  const auto figures = characterised_mux2_figures(model);
  EXPECT_EQ(figures.size(), second_check_mux2_figures().size());
  EXPECT_DOUBLE_EQ(figures.at("SLEEP_B rise with A0=0 A1=1 S=0, X Z to 0, delay"), 0.06e-9);
  EXPECT_DOUBLE_EQ(figures.at("SLEEP_B rise with A0=0 A1=1 S=0, X Z to 0, transition"), 0.059e-9);
  EXPECT_DOUBLE_EQ(figures.at("SLEEP_B fall with A0=0 A1=1 S=0, X 0 to Z, delay"), 0.053e-9);
  EXPECT_DOUBLE_EQ(figures.at("SLEEP_B rise with A0=0 A1=1 S=1, X Z to 1, delay"), 0.227e-9);
  EXPECT_DOUBLE_EQ(figures.at("SLEEP_B fall with A0=0 A1=1 S=1, X 1 to Z, transition"), 0.061e-9);
  EXPECT_DOUBLE_EQ(figures.at("SLEEP_B rise with A0=0 A1=1 S=0, X Z to 0, energy"), 0.0239e-12);
  EXPECT_DOUBLE_EQ(figures.at("SLEEP_B fall with A0=0 A1=1 S=0, X 0 to Z, energy"), -0.0215e-12);
  EXPECT_DOUBLE_EQ(figures.at("SLEEP_B rise with A0=0 A1=1 S=1, X Z to 1, energy"), 0.0254e-12);
  EXPECT_DOUBLE_EQ(figures.at("SLEEP_B fall with A0=0 A1=1 S=1, X 1 to Z, energy"), -0.0194e-12);
  EXPECT_DOUBLE_EQ(figures.at("X rise capacitance with the driver off, largest state"), 4.9e-15);
  EXPECT_DOUBLE_EQ(figures.at("X fall capacitance with the driver off, largest state"), 6e-15);

  // an arc without its table shows as missing
  model.pins[0].timing.pop_back();
  EXPECT_EQ(characterised_mux2_figures(model).count("SLEEP_B fall with A0=0 A1=1 S=1, X 1 to Z, delay"), 0u);
}

TEST(SecondCheckMux2, KnowsOnlyTheMuxWithItsPair) {
  EXPECT_TRUE(is_mux2_with_pair(rc_mux2fh_1_logic()));
  EXPECT_FALSE(is_mux2_with_pair(rc_invf_1_logic()));
  CellLogic lone = rc_mux2fh_1_logic();
  lone.legal = Expression();
  EXPECT_FALSE(is_mux2_with_pair(lone));
  CellLogic driven = rc_mux2fh_1_logic();
  driven.outputs.front().three_state = Expression::parse("!SLEEP_B & S");
  EXPECT_FALSE(is_mux2_with_pair(driven));

  const Corner corner{"tt", "tt", 1.8, 25, {}};
  std::ostringstream out;
  EXPECT_THROW(run_mux2_second_check(rc_invf_1_logic(), corner, "unused", "unused", out), SecondCheckError);
  EXPECT_THROW(run_mux2_second_check(rc_mux2fh_1_logic(), corner, test_support::case_path("second_check/missing.spice"),
                                     "unused", out),
               SecondCheckError);
}

TEST(SecondCheckMux2, DeckDrivesThePairTogetherOnOneThread) {
  const SpiceNetlist netlist = read_spice(test_support::case_path("characterise/mux2fh.spice"));
  const std::string deck =
      second_check_mux2_deck(*netlist.find_subckt("rc_mux2fh_1"), "* models\n", "mux2fh.spice", 1.8);
  EXPECT_NO_THROW(check_one_thread(deck, "second check"));
  // awake, asleep at 0.5 ns, awake at 3 ns and asleep one window later
  EXPECT_NE(deck.find("Vsb3 sb3 0 pwl(0 1.8 5e-10 1.8 5.1e-10 0 3e-09 0 3.0883333e-09 1.8 5.4433333e-09 1.8 "
                      "5.5316667e-09 0)\n"
                      "Vsl3 sl3 0 pwl(0 0 5e-10 0 5.1e-10 1.8 3e-09 1.8 3.0883333e-09 0 5.4433333e-09 0 "
                      "5.5316667e-09 1.8)\n"),
            std::string::npos)
      << deck;
  // X pulled to the rail the wake-up leaves from 1 ns and let go at the edge
  EXPECT_NE(deck.find("Vpull3 pull3 0 1.8\nSpull3 x3 pull3 on3 0 pull_switch\n"
                      "Von3 on3 0 pwl(0 0 1e-09 0 1.01e-09 1 2.99e-09 1 3e-09 0)\n"),
            std::string::npos)
      << deck;
  EXPECT_NE(deck.find("Vpull4 pull4 0 0\n"), std::string::npos);
  EXPECT_EQ(deck.find(".ic "), std::string::npos);
  EXPECT_NE(deck.find("Xc7 a0c7 a1c7 sc7 slc7 sbc7 0 0 bc7 pc7 xc7 rc_mux2fh_1\n"), std::string::npos) << deck;
}

// The second deck's figures at tt from `rungclamp second-check rc_mux2fh_1` on
// the schematic, against the same figures with one planted fault each
TEST(SecondCheckMux2, CatchesAFactorOfTwoOrASwappedEdge) {
  const std::map<std::string, double> second{
      {"SLEEP_B fall with A0=0 A1=1 S=0, X 0 to Z, delay", 52.99e-12},
      {"SLEEP_B fall with A0=0 A1=1 S=0, X 0 to Z, transition", 43.77e-12},
      {"SLEEP_B fall with A0=0 A1=1 S=1, X 1 to Z, delay", 125.81e-12},
      {"SLEEP_B fall with A0=0 A1=1 S=1, X 1 to Z, transition", 61.18e-12},
      {"SLEEP_B rise with A0=0 A1=1 S=0, X Z to 0, delay", 61.31e-12},
      {"SLEEP_B rise with A0=0 A1=1 S=0, X Z to 0, transition", 57.93e-12},
      {"SLEEP_B rise with A0=0 A1=1 S=1, X Z to 1, delay", 230.80e-12},
      {"SLEEP_B rise with A0=0 A1=1 S=1, X Z to 1, transition", 239.84e-12},
      {"SLEEP_B rise with A0=0 A1=1 S=0, X Z to 0, energy", 25.622e-15},
      {"SLEEP_B fall with A0=0 A1=1 S=0, X 0 to Z, energy", -21.499e-15},
      {"SLEEP_B rise with A0=0 A1=1 S=1, X Z to 1, energy", 26.563e-15},
      {"SLEEP_B fall with A0=0 A1=1 S=1, X 1 to Z, energy", -19.422e-15},
      {"X rise capacitance with the driver off, largest state", 4.86e-15},
      {"X fall capacitance with the driver off, largest state", 6.02e-15},
  };
  auto misses = [&](const std::map<std::string, double>& characterised) {
    std::ostringstream out;
    return compare_figures("", pair_figures(second_check_mux2_figures(), characterised, second), out);
  };
  EXPECT_EQ(misses(second), 0u);

  auto swapped = [&](const std::string& a, const std::string& b) {
    std::map<std::string, double> changed = second;
    std::swap(changed.at(a), changed.at(b));
    return changed;
  };
  const std::string wake = "SLEEP_B rise with A0=0 A1=1 S=";
  const std::string sleep = "SLEEP_B fall with A0=0 A1=1 S=";
  EXPECT_EQ(misses(swapped(wake + "0, X Z to 0, delay", wake + "1, X Z to 1, delay")), 2u);
  EXPECT_EQ(misses(swapped(sleep + "0, X 0 to Z, delay", sleep + "1, X 1 to Z, delay")), 2u);
  EXPECT_EQ(misses(swapped(wake + "0, X Z to 0, transition", sleep + "0, X 0 to Z, transition")), 2u);
  EXPECT_EQ(misses(swapped(wake + "0, X Z to 0, energy", sleep + "0, X 0 to Z, energy")), 2u);
  EXPECT_EQ(misses(swapped("X rise capacitance with the driver off, largest state",
                           "X fall capacitance with the driver off, largest state")),
            2u);
  for (const auto& [name, kind] : second_check_mux2_figures()) {
    SCOPED_TRACE(name);
    for (double factor : {0.5, 2.0}) {
      std::map<std::string, double> scaled = second;
      scaled.at(name) *= factor;
      EXPECT_EQ(misses(scaled), 1u);
    }
  }
}
