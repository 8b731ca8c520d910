#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include "characterise/ngspice.h"
#include "benches/crosscheck.h"
#include "support/expect.h"

using namespace rungclamp;
using namespace rungclamp::test_support;

namespace {

std::string source(const std::string& path) { return std::string(RUNGCLAMP_SOURCE_DIR) + "/" + path; }
std::string case_path(const std::string& name) { return source("tests/cases/crosscheck/" + name); }

const std::string kit = "sky130_fd_sc_hd__inv_1";

std::string case_text(const std::string& name) {
  std::ifstream input(case_path(name));
  std::stringstream text;
  text << input.rdbuf();
  return text.str();
}

SpiceSubckt case_cell(const std::string& name) {
  const SpiceNetlist netlist = read_spice(case_path(name));
  return netlist.subckts.at(0);
}

Corner ss_corner() {
  Corner corner;
  corner.name = "ss";
  corner.process = "ss";
  corner.vdd = 1.6;
  corner.temp = 100;
  return corner;
}

BenchState footed_asleep() {
  BenchState state;
  state.cell = "footed";
  state.state = "sleep_a1";
  state.mode = BenchMode::sleep;
  state.vdd = 1.6;
  state.temp = 100;
  state.leakage_pw = 20;
  state.output_v = 1.5;
  state.virtual_ground_v = 1.25;
  return state;
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

// bench log

TEST(CrosscheckBench, ReadsSleepState) {
  const BenchState state = read_bench_state(case_path("bench_ss.txt"), "rc_invf_1", kit, "sleep_a1");
  EXPECT_EQ(state.mode, BenchMode::sleep);
  EXPECT_DOUBLE_EQ(state.temp, 100);
  EXPECT_DOUBLE_EQ(state.vdd, 1.6);
  EXPECT_DOUBLE_EQ(state.leakage_pw, 22.86289282893428);
  EXPECT_DOUBLE_EQ(state.output_v, 1.595535579553829);
  EXPECT_DOUBLE_EQ(state.virtual_ground_v, 1.359391489513441);
}

TEST(CrosscheckBench, ReadsAwakeStateWithoutVoltages) {
  const BenchState state = read_bench_state(case_path("bench_ss.txt"), "RC_INVF_1", kit, "awake_a1");
  EXPECT_EQ(state.mode, BenchMode::awake);
  EXPECT_DOUBLE_EQ(state.leakage_pw, 1580.333852668758);
}

TEST(CrosscheckBench, MissingVoltageFails) {
  expect_error<NgspiceError>([] { read_bench_state(case_path("bench_no_vgndv.txt"), "rc_invf_1", kit, "sleep_a1"); },
                             "no figure v(xrc_invf_1_sleep_a1.vgndv)");
}

TEST(CrosscheckBench, GarbledLogFails) {
  expect_error<NgspiceError>([] { read_bench_state(case_path("bench_garbled.txt"), "rc_invf_1", kit, "sleep_a1"); },
                             "is not a number: 1.35939l489513441e+00");
}

TEST(CrosscheckBench, MissingFileFails) {
  expect_error<CrosscheckError>([] { read_bench_state(case_path("bench_absent.txt"), "rc_invf_1", kit, "sleep_a1"); },
                                "cannot read the bench log");
}

TEST(CrosscheckBench, MissingTemperatureFails) {
  expect_error<CrosscheckError>([] { read_bench_state(case_path("bench_no_temp.txt"), "rc_invf_1", kit, "sleep_a1"); },
                                "0 analysis temperatures");
}

TEST(CrosscheckBench, MissingStateFails) {
  expect_error<NgspiceError>([] { read_bench_state(case_path("bench_ss.txt"), "rc_invf_1", kit, "sleep_a2"); },
                             "no figure rc_invf_1_sleep_a2_pw");
  expect_error<NgspiceError>([] { read_bench_state(case_path("bench_ss.txt"), "nokit", kit, "sleep_a1"); },
                             "no figure nokit_sleep_a1_pw");
  expect_error<CrosscheckError>([] { read_bench_state(case_path("bench_ss.txt"), "rc_invf_1", kit, "a1"); },
                                "none of sleep_");
}

TEST(CrosscheckBench, WorstAndMeanInEitherOrder) {
  // bench_ss has the larger sleep state last, bench_larger_first has it first
  for (const char* name : {"bench_ss.txt", "bench_larger_first.txt"}) {
    const NgspiceOutput output = parse_ngspice_output(case_text(name), name);
    EXPECT_NO_THROW(check_bench_summary(output, "rc_invf_1", "sleep")) << name;
    EXPECT_NO_THROW(check_bench_summary(output, "rc_invf_1", "awake")) << name;
  }
}

TEST(CrosscheckBench, WrongWorstOrMeanFails) {
  expect_error<CrosscheckError>([] { read_bench_state(case_path("bench_wrong_worst.txt"), "rc_invf_1", kit, "sleep_a1"); },
                                "rc_invf_1_sleep_worst_pw = 7.685227454, but the 2 states printed give 22.86289283");
  expect_error<CrosscheckError>([] { read_bench_state(case_path("bench_wrong_mean.txt"), "rc_invf_1", kit, "awake_a1"); },
                                "rc_invf_1_awake_mean_pw = 1580.333853, but the 2 states printed give 797.9170925");
}

TEST(CrosscheckBench, ReadsKitState) {
  const BenchState state = read_bench_state(case_path("bench_ss.txt"), "rc_invf_1", kit, "kit_a0");
  EXPECT_EQ(state.mode, BenchMode::kit);
  EXPECT_EQ(state.kit, "inv_1");
  EXPECT_DOUBLE_EQ(state.leakage_pw, 6.554254361468281);
  EXPECT_DOUBLE_EQ(state.output_v, 0);
}

TEST(CrosscheckBench, KitNameWithoutLibrary) {
  EXPECT_EQ(bench_name("sky130_fd_sc_hd__inv_1"), "inv_1");
  EXPECT_EQ(bench_name("SKY130_FD_SC_HD__INV_1"), "inv_1");
  EXPECT_EQ(bench_name("inv_1"), "inv_1");
}

TEST(CrosscheckBench, KitWorstAndRatiosInEitherOrder) {
  // bench_ss has the larger kit state first, bench_kit_larger_last has it last
  for (const char* name : {"bench_ss.txt", "bench_kit_larger_last.txt"}) {
    const NgspiceOutput output = parse_ngspice_output(case_text(name), name);
    EXPECT_NO_THROW(check_kit_summary(output, "rc_invf_1", kit)) << name;
  }
  EXPECT_DOUBLE_EQ(read_bench_state(case_path("bench_kit_larger_last.txt"), "rc_invf_1", kit, "kit_a1").leakage_pw,
                   6.554254361468281);
}

TEST(CrosscheckBench, WrongKitWorstOrRatioFails) {
  const struct {
    const char* name;
    const char* error;
  } cases[] = {
      {"bench_wrong_kit_worst.txt", "inv_1_worst_pw = 3.790939784, but the 2 states printed give 6.554254361"},
      {"bench_wrong_sleep_kit_ratio.txt", "sleep_kit_ratio = 1.744126148, but the states printed give 3.488252297"},
      {"bench_wrong_awake_kit_ratio.txt", "awake_kit_ratio = 121.7403305, but the states printed give 241.1157342"},
      {"bench_wrong_active_sleep_ratio.txt", "active_sleep_ratio = 69.12221758, but the states printed give 52.24001248"},
  };
  for (const auto& wrong : cases) {
    SCOPED_TRACE(wrong.name);
    expect_error<CrosscheckError>([&] { read_bench_state(case_path(wrong.name), "rc_invf_1", kit, "sleep_a1"); },
                                  wrong.error);
  }
}

TEST(CrosscheckBench, MissingOrGarbledKitLineFails) {
  expect_error<CrosscheckError>([] { read_bench_state(case_path("bench_no_kit_state.txt"), "rc_invf_1", kit, "sleep_a1"); },
                                "inv_1 has states a0, but the sleep states of rc_invf_1 are a0, a1");
  expect_error<NgspiceError>([] { read_bench_state(case_path("bench_no_kit_state.txt"), "rc_invf_1", kit, "kit_a1"); },
                             "no figure inv_1_a1_pw");
  expect_error<NgspiceError>([] { read_bench_state(case_path("bench_no_kit_worst.txt"), "rc_invf_1", kit, "kit_a0"); },
                             "no figure inv_1_worst_pw");
  expect_error<NgspiceError>([] { read_bench_state(case_path("bench_no_ratio.txt"), "rc_invf_1", kit, "sleep_a1"); },
                             "no figure active_sleep_ratio");
  expect_error<NgspiceError>([] { read_bench_state(case_path("bench_kit_garbled.txt"), "rc_invf_1", kit, "kit_a0"); },
                             "is not a number: 6.55425436l468281e+00");
  expect_error<CrosscheckError>([] { read_bench_state(case_path("bench_ss.txt"), "rc_invf_1", "nokit", "sleep_a1"); },
                                "nokit has states none, but the sleep states of rc_invf_1 are a0, a1");
}

TEST(CrosscheckBench, TwoCellsEachPrintTheirRatios) {
  // bench_two_cells_ss prints rc_invf_1's ratios before rc_xor2f_1's, and the order case swaps its sleep ratios
  for (const char* name : {"bench_two_cells_ss.txt", "bench_two_cells_ratio_order.txt"}) {
    const BenchState state = read_bench_state(case_path(name), "rc_invf_1", kit, "sleep_a1");
    EXPECT_DOUBLE_EQ(state.leakage_pw, 6.139717900754960) << name;
    EXPECT_NO_THROW(read_bench_state(case_path(name), "rc_invf_1", kit, "kit_a0")) << name;
  }
}

TEST(CrosscheckBench, TwoCellsWrongOrMissingLineFails) {
  expect_error<CrosscheckError>(
      [] { read_bench_state(case_path("bench_two_cells_wrong_ratio.txt"), "rc_invf_1", kit, "sleep_a1"); },
      "sleep_kit_ratio = 0.4683779239, 0.03949759572, but the states printed give 0.9367558478");
  expect_error<CrosscheckError>(
      [] { read_bench_state(case_path("bench_two_cells_ratio_once.txt"), "rc_invf_1", kit, "sleep_a1"); },
      "sleep_kit_ratio has 1 values for 2 cells");
  // the other cell's summary lines are held to its own states
  expect_error<CrosscheckError>(
      [] { read_bench_state(case_path("bench_two_cells_wrong_other_mean.txt"), "rc_invf_1", kit, "sleep_a1"); },
      "rc_xor2f_1_sleep_mean_pw = 0.6840902844, but the 4 states printed give 0.6768401811");
}

namespace {

// rc_invf_1 against kit_inv_1 asleep at ss, from a bench log and the netlists it ran
CrosscheckOptions sleep_at_ss(const std::string& log, const std::string& bench_netlist) {
  CrosscheckOptions options;
  options.bench_log = case_path(log);
  options.bench_netlist = case_path(bench_netlist);
  options.netlist = source("cells/rc_invf_1/rc_invf_1.spice");
  options.kit_netlist = case_path("kit_inv_1.spice");
  options.limits = source("signoff/rung_clamp.limits.toml");
  options.corner = "ss";
  options.state = "sleep_a1";
  options.out = "unused";
  return options;
}

}  // namespace

TEST(CrosscheckBench, LogOfAnotherCornerFails) {
  const CrosscheckOptions options = sleep_at_ss("bench_tt.txt", "bench_cells.spice");
  std::ostringstream out;
  expect_error<CrosscheckError>([&] { run_crosscheck(options, out); }, "analysis at 25 C, corner ss is at 100 C");
  EXPECT_EQ(out.str(), "");
}

TEST(CrosscheckBench, RunOfOtherNetlistsOrNoneFails) {
  CrosscheckOptions options = sleep_at_ss("bench_ss.txt", "bench_cells_wider_footer.spice");
  std::ostringstream out;
  expect_error<CrosscheckError>([&] { run_crosscheck(options, out); }, "rc_invf_1 differs from");
  options.bench_netlist = case_path("absent.spice");
  expect_error<CrosscheckError>([&] { run_crosscheck(options, out); }, "cannot open file");
  EXPECT_EQ(out.str(), "");
}

// selection from the netlist

TEST(CrosscheckNetlist, FooterFingersBothWaysRound) {
  const SpiceSubckt cell = case_cell("footed.spice");
  const auto footers = footer_devices(cell);
  ASSERT_EQ(footers.size(), 2u);
  EXPECT_EQ(footers[0]->name, "X0");
  EXPECT_EQ(footers[1]->name, "X1");
}

TEST(CrosscheckNetlist, ZeroAreaKeepsItsPerimeter) {
  const auto junctions = n_junctions(case_cell("zero_area.spice"), {"vgndv"});
  ASSERT_EQ(junctions.size(), 3u);
  EXPECT_EQ(junctions[1].device, "X1");
  EXPECT_DOUBLE_EQ(junctions[1].area_um2, 0);
  EXPECT_NEAR(junctions[1].perimeter_um, 1.28, 1e-12);
}

TEST(CrosscheckNetlist, JunctionsOnFloatingNodesOnly) {
  const SpiceSubckt cell = case_cell("footed.spice");
  const auto junctions = n_junctions(cell, {"Y", "vgndv"});
  ASSERT_EQ(junctions.size(), 4u);

  const struct {
    const char* device;
    const char* terminal;
    const char* node;
    double area;
    double perimeter;
  } expected[] = {
      {"X0", "drain", "vgndv", 0.2, 1.0},
      {"X1", "source", "vgndv", 0.3, 1.28},
      {"X3", "drain", "Y", 0.22, 1.48},
      // ps 0.3 is shorter than the 0.42 um gate edge
      {"X3", "source", "vgndv", 0.12, 0.0},
  };
  for (std::size_t i = 0; i < junctions.size(); ++i) {
    SCOPED_TRACE(i);
    EXPECT_EQ(junctions[i].device, expected[i].device);
    EXPECT_EQ(junctions[i].terminal, expected[i].terminal);
    EXPECT_EQ(junctions[i].node, expected[i].node);
    EXPECT_NEAR(junctions[i].area_um2, expected[i].area, 1e-12);
    EXPECT_NEAR(junctions[i].perimeter_um, expected[i].perimeter, 1e-12);
  }
  EXPECT_EQ(n_junctions(cell, {"y"}).size(), 1u);
}

TEST(CrosscheckNetlist, PullupsBothWaysRound) {
  const SpiceSubckt cell = case_cell("footed.spice");
  const auto pullups = pullup_devices(cell);
  ASSERT_EQ(pullups.size(), 2u);
  EXPECT_EQ(pullups[0]->name, "X2");
  EXPECT_EQ(pullups[1]->name, "X4");
}

TEST(CrosscheckNetlist, PulldownsBothWaysRound) {
  const SpiceSubckt cell = case_cell("kit_fingers.spice");
  const auto pulldowns = pulldown_devices(cell);
  ASSERT_EQ(pulldowns.size(), 2u);
  EXPECT_EQ(pulldowns[0]->name, "X0");
  EXPECT_EQ(pulldowns[1]->name, "X2");
}

TEST(CrosscheckNetlist, RejectsWhatTheDeckCannotStandFor) {
  expect_error<CrosscheckError>([] { footer_devices(case_cell("footer_pfet.spice")); },
                                "X4 (line 7) has its gate on SLEEP_B but is not an nfet");
  expect_error<CrosscheckError>([] { footer_devices(case_cell("footer_off_vgndv.spice")); },
                                "X1 (line 4) has its gate on SLEEP_B but is not an nfet between VGND and vgndv");
  expect_error<CrosscheckError>([] { footer_devices(case_cell("no_footer.spice")); }, "no device has its gate on SLEEP_B");
  expect_error<CrosscheckError>([] { footer_devices(case_cell("resistor.spice")); },
                                "R0 (line 8) is neither a MOS device nor a capacitor");
  expect_error<CrosscheckError>([] { n_junctions(case_cell("no_area.spice"), {"Y", "vgndv"}); }, "X3 (line 6) has no as");
  expect_error<CrosscheckError>([] { footer_devices(case_cell("multiplier.spice")); }, "X0 (line 3): m other than 1");
  expect_error<CrosscheckError>([] { pullup_devices(case_cell("pfet_off_rail.spice")); },
                                "X4 (line 7) is a pfet with no terminal on VPWR");
  expect_error<CrosscheckError>([] { n_junctions(case_cell("footed.spice"), {"A"}); }, "no n diffusion");
}

TEST(CrosscheckNetlist, RejectsWhatTheKitDeckCannotStandFor) {
  PdkRoot pdk;
  BenchState state;
  state.state = "kit_a0";
  state.mode = BenchMode::kit;
  expect_error<CrosscheckError>([&] { kit_deck(case_cell("kit_series.spice"), ss_corner(), state); },
                                "X0 (line 3) is an nfet but not between Y and VGND");
  expect_error<CrosscheckError>([&] { kit_deck(case_cell("kit_buffer.spice"), ss_corner(), state); },
                                "X0 (line 3) has its gate on mid, which is no input");
  expect_error<CrosscheckError>([&] { kit_deck(case_cell("kit_pfet_off_y.spice"), ss_corner(), state); },
                                "X1 (line 4) is a pfet but not between VPWR and Y");
  expect_error<CrosscheckError>([&] { kit_deck(case_cell("footed.spice"), ss_corner(), state); },
                                "X0 (line 3) is an nfet but not between Y and VGND");
  expect_error<CrosscheckError>([] { pulldown_devices(case_cell("footer_pfet.spice")); }, "not between Y and VGND");
}

// second deck

TEST(CrosscheckDeck, SleepDeckBiasesEachElement) {
  PdkRoot pdk;
  const SecondDeck deck = sleep_deck(case_cell("footed.spice"), ss_corner(), footed_asleep());
  const std::string& text = deck.text;
  EXPECT_EQ(text.rfind("Crosscheck of footed sleep_a1 at ss", 0), 0u) << text;
  EXPECT_TRUE(contains(text, ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ss\n")) << text;
  EXPECT_TRUE(contains(text, ".option gmin=1e-15\n")) << text;
  EXPECT_TRUE(contains(text, "xf0 nf0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=1e-06 as=1e-06\nvf0 nf0 0 1.25\n")) << text;
  EXPECT_TRUE(contains(text, "xf1 nf1 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=1e-06 as=1e-06\nvf1 nf1 0 1.25\n")) << text;
  EXPECT_TRUE(contains(text, "xj0 nj0 nj0 nj0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.2 pd=1.5 as=1e-06 ps=0.5\n"
                             "xk0 nk0 nk0 nk0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=1e-06 as=1e-06 pd=0.5 ps=0.5\n"
                             "vj0 nj0 0 1.25\nvk0 nk0 0 1.25\n"))
      << text;
  EXPECT_TRUE(contains(text, "xj2 nj2 nj2 nj2 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.22 pd=1.9 as=1e-06 ps=0.42\n"))
      << text;
  EXPECT_TRUE(contains(text, "vj2 nj2 0 1.5\n")) << text;
  EXPECT_TRUE(contains(text, "let junction_3_a = i(vk3) - i(vj3)\n")) << text;
  EXPECT_TRUE(contains(text, "let footer_0_a = -i(vf0)\n")) << text;
  EXPECT_FALSE(contains(text, "pfet")) << text;

  ASSERT_EQ(deck.elements.size(), 6u);
  EXPECT_EQ(deck.elements[1].figure, "footer_1_a");
  EXPECT_EQ(deck.elements[4].figure, "junction_2_a");
  EXPECT_EQ(deck.elements[4].label, "X3 drain junction on Y, 0.22 um2, 1.48 um, at 1.5 V");
  EXPECT_NO_THROW(check_one_thread(text, "crosscheck"));
}

TEST(CrosscheckDeck, AwakeDeckHasThePullupsOnly) {
  PdkRoot pdk;
  Corner corner = ss_corner();
  const SecondDeck deck = awake_deck(case_cell("footed.spice"), corner);
  EXPECT_TRUE(contains(deck.text, "xp0 0 hi np0 np0 sky130_fd_pr__pfet_01v8 w=0.65 l=0.25 ad=1e-06 as=1e-06\nvp0 np0 0 {vdd}\n"));
  EXPECT_TRUE(contains(deck.text, "xp1 0 hi np1 np1 sky130_fd_pr__pfet_01v8 w=0.7 l=0.25 ad=1e-06 as=1e-06\nvp1 np1 0 {vdd}\n"));
  EXPECT_FALSE(contains(deck.text, "nfet"));
  ASSERT_EQ(deck.elements.size(), 2u);
  EXPECT_EQ(deck.elements[1].figure, "pullup_1_a");
}

TEST(CrosscheckDeck, KitDeckBiasesEachElement) {
  PdkRoot pdk;
  BenchState state;
  state.state = "kit_a0";
  state.mode = BenchMode::kit;
  const SecondDeck deck = kit_deck(case_cell("kit_fingers.spice"), ss_corner(), state);
  const std::string& text = deck.text;
  EXPECT_EQ(text.rfind("Crosscheck of kitinv kit_a0 at ss", 0), 0u) << text;
  EXPECT_TRUE(contains(text, ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ss\n")) << text;
  EXPECT_TRUE(contains(text, ".option gmin=1e-15\n")) << text;
  EXPECT_TRUE(contains(text, "xn0 nn0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=1e-06 as=1e-06\nvn0 nn0 0 1.6\n")) << text;
  EXPECT_TRUE(contains(text, "xn1 nn1 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=1e-06 as=1e-06\nvn1 nn1 0 1.6\n")) << text;
  EXPECT_TRUE(contains(text, "xj0 nj0 nj0 nj0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 pd=1.82 as=1e-06 ps=0.65\n"
                             "xk0 nk0 nk0 nk0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=1e-06 as=1e-06 pd=0.65 ps=0.65\n"
                             "vj0 nj0 0 1.6\nvk0 nk0 0 1.6\n"))
      << text;
  // X2 is drawn the other way round, so its source is the diffusion on Y
  EXPECT_TRUE(contains(text, "xj1 nj1 nj1 nj1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.4 as=1e-06 ps=0.42\n"))
      << text;
  EXPECT_TRUE(contains(text, "let pulldown_1_a = -i(vn1)\n")) << text;
  EXPECT_TRUE(contains(text, "let junction_1_a = i(vk1) - i(vj1)\n")) << text;
  EXPECT_FALSE(contains(text, "pfet")) << text;
  EXPECT_FALSE(contains(text, "VGND")) << text;

  ASSERT_EQ(deck.elements.size(), 4u);
  EXPECT_EQ(deck.elements[1].figure, "pulldown_1_a");
  EXPECT_EQ(deck.elements[1].label, "X2 pull-down nfet_01v8 w 0.42 l 0.15, drain at 1.6 V");
  EXPECT_EQ(deck.elements[3].figure, "junction_1_a");
  EXPECT_EQ(deck.elements[3].label, "X2 source junction on Y, 0.12 um2, 0.98 um, at 1.6 V");
}

TEST(CrosscheckDeck, KitDeckNeedsEveryInputLow) {
  PdkRoot pdk;
  BenchState state;
  state.mode = BenchMode::kit;
  for (const char* name : {"kit_a1", "kit_a0b1", "kit_a00", "kit_"}) {
    state.state = name;
    expect_error<CrosscheckError>([&] { kit_deck(case_cell("kit_inv_1.spice"), ss_corner(), state); },
                                  std::string("every input at 0, not ") + name);
  }
  state.state = "kit_a0b0";
  EXPECT_NO_THROW(kit_deck(case_cell("kit_inv_1.spice"), ss_corner(), state));
  state.mode = BenchMode::sleep;
  expect_error<CrosscheckError>([&] { kit_deck(case_cell("kit_inv_1.spice"), ss_corner(), state); },
                                "needs a kit state");
}

TEST(CrosscheckDeck, SleepDeckNeedsSleepState) {
  PdkRoot pdk;
  BenchState state = footed_asleep();
  state.mode = BenchMode::awake;
  expect_error<CrosscheckError>([&] { sleep_deck(case_cell("footed.spice"), ss_corner(), state); },
                                "needs a sleep state");
}

// second deck output

TEST(CrosscheckOutput, CurrentsByNameInEitherOrder) {
  PdkRoot pdk;
  const SecondDeck deck = sleep_deck(case_cell("footed.spice"), ss_corner(), footed_asleep());
  SecondDeck two;
  two.elements = {deck.elements[0], deck.elements[1], deck.elements[2], deck.elements[4]};
  two.elements[3].figure = "junction_1_a";

  for (const char* name : {"second_ss.txt", "second_reversed.txt"}) {
    SCOPED_TRACE(name);
    const auto currents = element_currents(parse_ngspice_output(case_text(name), name), two);
    ASSERT_EQ(currents.size(), 4u);
    EXPECT_DOUBLE_EQ(currents[0], 2.252887112974555e-12);
    EXPECT_DOUBLE_EQ(currents[1], 1.126443556487278e-12);
    EXPECT_DOUBLE_EQ(currents[2], 8.727100331657644e-13);
    EXPECT_DOUBLE_EQ(currents[3], 2.660830933043648e-12);
    EXPECT_NEAR(total_current(currents), 6.912871635e-12, 1e-21);
  }
}

TEST(CrosscheckOutput, MissingOrGarbledSecondOutputFails) {
  PdkRoot pdk;
  SecondDeck deck;
  deck.elements = {{"f0", "footer_0_a"}, {"f1", "footer_1_a"}, {"j0", "junction_0_a"}, {"j1", "junction_1_a"}};
  expect_error<NgspiceError>(
      [&] { element_currents(parse_ngspice_output(case_text("second_missing.txt"), "second_missing.txt"), deck); },
      "no figure junction_1_a");
  expect_error<NgspiceError>([] { parse_ngspice_output(case_text("second_garbled.txt"), "second_garbled.txt"); },
                             "figure footer_1_a is not a number");
  expect_error<NgspiceError>([] { parse_ngspice_output(case_text("second_timestep.txt"), "second_timestep.txt"); },
                             "Timestep too small");
  expect_error<NgspiceError>([] { parse_ngspice_output("", "empty"); }, "no figures printed");
  expect_error<CrosscheckError>([] { total_current({}); }, "no currents");
}

TEST(CrosscheckOutput, KitCurrentsAndMissingOrGarbledLine) {
  PdkRoot pdk;
  BenchState state;
  state.state = "kit_a0";
  state.mode = BenchMode::kit;
  const SecondDeck deck = kit_deck(case_cell("kit_inv_1.spice"), ss_corner(), state);
  ASSERT_EQ(deck.elements.size(), 2u);

  const auto currents = element_currents(parse_ngspice_output(case_text("second_kit_ss.txt"), "second_kit_ss.txt"), deck);
  ASSERT_EQ(currents.size(), 2u);
  EXPECT_DOUBLE_EQ(currents[0], 2.818474620358558e-12);
  EXPECT_DOUBLE_EQ(currents[1], 1.277901395813075e-12);

  expect_error<NgspiceError>(
      [&] { element_currents(parse_ngspice_output(case_text("second_kit_missing.txt"), "second_kit_missing.txt"), deck); },
      "no figure junction_0_a");
  expect_error<NgspiceError>(
      [] { parse_ngspice_output(case_text("second_kit_garbled.txt"), "second_kit_garbled.txt"); },
      "figure pulldown_0_a is not a number");
}

TEST(CrosscheckOutput, DiodeKneeWarningIsNoError) {
  const NgspiceOutput output = parse_ngspice_output(case_text("second_ss.txt"), "second_ss.txt");
  EXPECT_EQ(output.values.size(), 4u);
}

// comparison

TEST(CrosscheckCompare, FactorOnBothSides) {
  EXPECT_TRUE(compare_leakage(1.499, 1).within);
  EXPECT_FALSE(compare_leakage(1.501, 1).within);
  EXPECT_TRUE(compare_leakage(1, 1.499).within);
  EXPECT_FALSE(compare_leakage(1, 1.501).within);
  EXPECT_TRUE(compare_leakage(1.5, 1).within);

  const Comparison comparison = compare_leakage(22.86, 27.48);
  EXPECT_NEAR(comparison.ratio, 22.86 / 27.48, 1e-15);
  EXPECT_DOUBLE_EQ(comparison.bench_pw, 22.86);
  EXPECT_DOUBLE_EQ(comparison.second_pw, 27.48);
}

TEST(CrosscheckCompare, EdgesPassAndNextValuesFail) {
  const double low = 1.0 / crosscheck_factor;
  EXPECT_TRUE(compare_leakage(1.5, 1).within);
  EXPECT_TRUE(compare_leakage(3, 2).within);
  EXPECT_TRUE(compare_leakage(1, 1.5).within);
  EXPECT_TRUE(compare_leakage(2, 3).within);
  EXPECT_TRUE(compare_leakage(low, 1).within);
  EXPECT_FALSE(compare_leakage(std::nextafter(1.5, 2.0), 1).within);
  EXPECT_FALSE(compare_leakage(std::nextafter(low, 0.0), 1).within);
  EXPECT_TRUE(compare_leakage(std::nextafter(1.5, 0.0), 1).within);
  EXPECT_TRUE(compare_leakage(std::nextafter(low, 1.0), 1).within);
}

TEST(CrosscheckCompare, RejectsFiguresNotAboveZero) {
  expect_error<CrosscheckError>([] { compare_leakage(0, 1); }, "bench leakage is not above 0");
  expect_error<CrosscheckError>([] { compare_leakage(1, -1); }, "second simulation's leakage is not above 0");
  expect_error<CrosscheckError>([] { compare_leakage(1, std::numeric_limits<double>::quiet_NaN()); }, "not above 0");
}
