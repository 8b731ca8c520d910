#include <gtest/gtest.h>

#include <algorithm>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "cells/rc_mux2fh_1.h"
#include "characterise/characterise.h"
#include "characterise/liberty.h"
#include "support/expect.h"
#include "support/scratch.h"

using namespace rungclamp;
using namespace rungclamp::test_support;

namespace {

// The setup that tests/cases/characterise/mux2fh_tt.out was run with
SimSetup mux2fh_setup() {
  SimSetup setup;
  setup.netlist = case_path("characterise/mux2fh.spice");
  setup.vdd = 1.8;
  setup.grid = {{50}, {1.2, 7.1}};
  return setup;
}

using Waveform = std::vector<std::pair<double, double>>;  // ps, V

Waveform read_pwl(const std::string& text) {
  Waveform points;
  std::istringstream words(text);
  for (std::string time, volts; words >> time >> volts;) {
    if (time.empty() || time.back() != 'p') throw std::runtime_error("not a time in ps: " + time);
    points.emplace_back(std::stod(time.substr(0, time.size() - 1)), std::stod(volts));
  }
  return points;
}

double level_at(const Waveform& wave, double time) {
  if (time <= wave.front().first) return wave.front().second;
  for (std::size_t i = 1; i < wave.size(); ++i) {
    if (time <= wave[i].first) {
      const auto& [t0, v0] = wave[i - 1];
      const auto& [t1, v1] = wave[i];
      return t1 == t0 ? v1 : v0 + (v1 - v0) * (time - t0) / (t1 - t0);
    }
  }
  return wave.back().second;
}

// Each analysis of the deck with the waveforms of SLEEP and SLEEP_B it runs with
struct Analysis {
  std::string comment;
  Waveform sleep;
  Waveform sleep_b;
};

std::vector<Analysis> sleep_waveforms(const std::string& deck) {
  const std::regex alter(R"(alter @v_(sleep|sleep_b)\[pwl\] = \[ (.*) \])");
  std::vector<Analysis> analyses;
  Analysis current;
  std::istringstream lines(deck);
  for (std::string line; std::getline(lines, line);) {
    std::smatch match;
    if (line.rfind("* ", 0) == 0) current.comment = line;
    if (std::regex_match(line, match, alter)) (match[1] == "sleep" ? current.sleep : current.sleep_b) = read_pwl(match[2]);
    if (line.rfind("tran ", 0) == 0 || line == "op") analyses.push_back(current);
  }
  return analyses;
}

NgspiceOutput mux2fh_output() {
  return parse_ngspice_output(read_text(case_path("characterise/mux2fh_tt.out")), "mux2fh_tt.out");
}

}  // namespace

// The deck

TEST(PairDeck, SleepAndSleepBAreComplementsAtEveryInstant) {
  const std::string deck = characterise_deck(rc_mux2fh_1_logic(), mux2fh_setup());
  const std::vector<Analysis> analyses = sleep_waveforms(deck);
  ASSERT_FALSE(analyses.empty());

  std::size_t moving = 0;
  for (const Analysis& analysis : analyses) {
    SCOPED_TRACE(analysis.comment);
    ASSERT_FALSE(analysis.sleep.empty());
    ASSERT_FALSE(analysis.sleep_b.empty());
    std::vector<double> times;
    for (const auto& [time, volts] : analysis.sleep) times.push_back(time);
    for (const auto& [time, volts] : analysis.sleep_b) times.push_back(time);
    for (double time : times) {
      EXPECT_NEAR(level_at(analysis.sleep, time) + level_at(analysis.sleep_b, time), 1.8, 1e-9) << "at " << time << " ps";
    }
    if (analysis.sleep_b.size() > 1) ++moving;
  }
  // enable runs (8 states, 2 loads), disable runs (8 states) and the capacitance of each pin (8 states each)
  EXPECT_EQ(moving, 16u + 8u + 16u);
}

TEST(PairDeck, EveryEdgeOfThePairIsNamedAfterSleepB) {
  const std::string deck = characterise_deck(rc_mux2fh_1_logic(), mux2fh_setup());
  EXPECT_NE(deck.find("* SLEEP_B (SLEEP the other way) with A0=1 A1=0 S=1, slew 50 ps, load 7.1 fF\n"), std::string::npos);
  EXPECT_NE(deck.find("* SLEEP_B (SLEEP the other way) disabling X with A0=0 A1=1 S=0, slew 50 ps"), std::string::npos);
  EXPECT_NE(deck.find("* capacitance of SLEEP (SLEEP_B the other way) with A0=0 A1=0 S=1\n"), std::string::npos);
  EXPECT_EQ(deck.find("* SLEEP with"), std::string::npos);
  EXPECT_EQ(deck.find("* SLEEP disabling"), std::string::npos);
}

TEST(PairDeck, HeaderWithoutItsRailIsRefused) {
  CellLogic no_power = rc_mux2fh_1_logic();
  no_power.virtual_power.clear();
  expect_error<CharacteriseError>([&] { characterise_deck(no_power, mux2fh_setup()); },
                                  "rc_mux2fh_1: a header needs both its sleep pin and its virtual power");
  CellLogic no_header = rc_mux2fh_1_logic();
  no_header.header_pin.clear();
  expect_error<CharacteriseError>([&] { characterise_deck(no_header, mux2fh_setup()); },
                                  "and the sleep pin is missing");
}

// The model read from a run

TEST(PairModel, BothSleepPinsAndBothRails) {
  const CellModel model = read_cell_model(rc_mux2fh_1_logic(), 22.5, mux2fh_setup(), mux2fh_output());
  EXPECT_EQ(model.switch_pin, "SLEEP_B");
  EXPECT_EQ(model.virtual_ground, "vgndv");
  EXPECT_EQ(model.header_pin, "SLEEP");
  EXPECT_EQ(model.virtual_power, "vpwrv");
  EXPECT_TRUE(model.pin("SLEEP").switch_pin);
  EXPECT_TRUE(model.pin("SLEEP_B").switch_pin);
  EXPECT_FALSE(model.pin("S").switch_pin);
  EXPECT_EQ(model.leakage.size(), 16u);

  // each sleep pin takes charge on its own source as the pair switches
  for (const char* pin : {"SLEEP", "SLEEP_B"}) {
    SCOPED_TRACE(pin);
    EXPECT_GT(model.pin(pin).rise_capacitance, 1e-3);
    EXPECT_GT(model.pin(pin).fall_capacitance, 1e-3);
  }
  const PinModel& x = model.pin("X");
  EXPECT_GT(x.capacitance, 1e-3);
  EXPECT_EQ(x.three_state, "!SLEEP_B");
}

TEST(PairModel, OneEnableAndOneDisablePerDataState) {
  const CellModel model = read_cell_model(rc_mux2fh_1_logic(), 22.5, mux2fh_setup(), mux2fh_output());
  const PinModel& x = model.pin("X");
  std::map<std::string, std::string> tables;
  for (const TimingArc& arc : x.timing) {
    if (arc.related_pin != "SLEEP_B") continue;
    std::string& seen = tables[arc.when];
    if (arc.type == ArcType::three_state_enable) {
      EXPECT_TRUE(arc.positive);
      seen += arc.cell_rise ? "Z1 " : "Z0 ";
      EXPECT_EQ(arc.cell_rise.has_value(), !arc.cell_fall.has_value());
    } else {
      ASSERT_EQ(arc.type, ArcType::three_state_disable);
      EXPECT_FALSE(arc.positive);
      seen += arc.cell_rise ? "0Z" : "1Z";
      const Table& delay = arc.cell_rise ? *arc.cell_rise : *arc.cell_fall;
      EXPECT_EQ(delay.index_2.size(), 1u);
    }
  }
  const std::map<std::string, std::string> expected{
      {"!A0&!A1&!S", "Z0 0Z"}, {"!A0&A1&!S", "Z0 0Z"}, {"!A0&!A1&S", "Z0 0Z"}, {"A0&!A1&S", "Z0 0Z"},
      {"A0&!A1&!S", "Z1 1Z"},  {"A0&A1&!S", "Z1 1Z"},  {"!A0&A1&S", "Z1 1Z"},  {"A0&A1&S", "Z1 1Z"},
  };
  EXPECT_EQ(tables, expected);

  // a power group per state, with the wake-up on the rail X goes to and the sleep edge on the other
  std::size_t groups = 0;
  for (const InternalPower& power : x.power) {
    if (power.related_pin != "SLEEP_B") continue;
    ++groups;
    EXPECT_TRUE(power.rise_power && power.fall_power) << power.when;
  }
  EXPECT_EQ(groups, 8u);
}

TEST(PairModel, OpenStaReadsItsLiberty) {
  LibraryModel library;
  library.name = "rung_clamp__tt";
  library.corner = {"tt", "tt", 1.8, 25, {}};
  library.cells = {read_cell_model(rc_mux2fh_1_logic(), 22.5, mux2fh_setup(), mux2fh_output())};
  ScratchFolder folder;
  write_file_atomically((folder / "rc.lib").string(), write_liberty(library));
  write_text(folder / "read.tcl", "read_liberty rc.lib\nreport_lib_cell rung_clamp__tt/rc_mux2fh_1\n");
  const ToolRun run = run_tool("sta -no_init -no_splash -exit read.tcl", folder.path());
  ASSERT_NE(run.status, 127) << "sta is not on PATH";
  EXPECT_EQ(run.status, 0) << run.output;
  EXPECT_TRUE(complaints(run.output).empty()) << run.output;
  EXPECT_NE(run.output.find("VPWRV power"), std::string::npos) << run.output;
  EXPECT_NE(run.output.find("VGNDV ground"), std::string::npos) << run.output;
}
