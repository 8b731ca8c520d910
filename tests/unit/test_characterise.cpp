#include <gtest/gtest.h>

#include <fstream>
#include <sstream>
#include <string>

#include "characterise/corners.h"
#include "benches/footer.h"
#include "characterise/ngspice.h"
#include "support/scratch.h"

using namespace rungclamp;
using test_support::case_path;

namespace {

std::string text_of(const std::string& name) { return test_support::read_text(case_path(name)); }

NgspiceOutput parsed(const std::string& name) { return parse_ngspice_output(text_of(name), name); }

void expect_ngspice_error(const std::string& name, const std::string& text) {
  SCOPED_TRACE(name);
  try {
    parsed(name);
    ADD_FAILURE() << "no error";
  } catch (const NgspiceError& error) {
    EXPECT_NE(std::string(error.what()).find(text), std::string::npos) << error.what();
  }
}

}  // namespace

// ngspice output

TEST(NgspiceOutput, ReadsMeasuresWithTheirTrailingTimes) {
  const NgspiceOutput output = parsed("ngspice/good.out");
  EXPECT_DOUBLE_EQ(output.single("footed_rise"), 7.81e-11);
  EXPECT_DOUBLE_EQ(output.single("shorted_fall"), 1.487e-10);
  EXPECT_FALSE(output.has("targ"));
}

TEST(NgspiceOutput, ErrorLinesFail) {
  expect_ngspice_error("ngspice/measure_failed.out", ":3: Error: measure");
  expect_ngspice_error("ngspice/no_model.out", "Error on line 21");
}

TEST(NgspiceOutput, GarbledOrEmptyFails) {
  expect_ngspice_error("ngspice/garbled.out", "footed_rise is not a number: 7.81x-11");
  expect_ngspice_error("ngspice/cut.out", "no figures printed");
}

TEST(NgspiceOutput, SingleNeedsExactlyOneValue) {
  const NgspiceOutput output = parse_ngspice_output("a = 1\na = 2\nb = 3\n", "twice");
  EXPECT_THROW(output.single("a"), NgspiceError);
  EXPECT_THROW(output.single("c"), NgspiceError);
  EXPECT_DOUBLE_EQ(output.single("b"), 3);
}

TEST(NgspiceRun, MissingPdkFailsBeforeRunning) {
  Corner corner{"tt", "tt", 1.8, 25, {}};
  const char* saved = std::getenv("PDK_ROOT");
  const std::string kept = saved ? saved : "";
  ::unsetenv("PDK_ROOT");
  EXPECT_THROW(corner_header(corner), NgspiceError);
  if (saved) ::setenv("PDK_ROOT", kept.c_str(), 1);
}

// corners

TEST(Corners, ReadsEveryCornerInOrder) {
  const auto corners = read_corners(case_path("corners/good.toml"));
  ASSERT_EQ(corners.size(), 2u);
  EXPECT_EQ(corners[0].name, "tt");
  EXPECT_DOUBLE_EQ(corners[0].params.at("vddl"), 1.2);
  EXPECT_EQ(corners[1].process, "ss");
  EXPECT_DOUBLE_EQ(corners[1].temp, 100);
  EXPECT_EQ(find_corner(corners, "hot").vdd, 1.6);
  EXPECT_THROW(find_corner(corners, "nokit"), CornerError);
}

TEST(Corners, IncompleteOrGarbledFilesFail) {
  for (const std::string name : {"no_temp.toml", "no_corner.toml", "garbled.toml", "text_vdd.toml", "missing.toml"}) {
    SCOPED_TRACE(name);
    EXPECT_THROW(read_corners(case_path("corners/" + name)), CornerError);
  }
}

// footer penalty

TEST(FooterShort, ReplacesEverySleepDeviceAndKeepsTheRest) {
  const std::string text = short_sleep_devices(case_path("footer/gated.spice"), "gated", "gated_shorted");
  EXPECT_NE(text.find(".subckt gated_shorted A SLEEP SLEEP_B"), std::string::npos) << text;
  EXPECT_NE(text.find("RXH vpwrv VPWR 1m\n"), std::string::npos) << text;
  EXPECT_NE(text.find("RXF vgndv VGND 1m\n"), std::string::npos) << text;
  EXPECT_EQ(text.find("XF vgndv SLEEP_B"), std::string::npos) << text;
  EXPECT_EQ(text.find("XH vpwrv SLEEP"), std::string::npos) << text;
  EXPECT_EQ(text.find(".subckt gated "), std::string::npos) << text;
  EXPECT_EQ(text.find("+ l=0.25"), std::string::npos) << text;
  EXPECT_NE(text.find("XP Y A vpwrv VPB"), std::string::npos) << text;
  EXPECT_NE(text.find("C1 Y VGND 1f"), std::string::npos) << text;
  EXPECT_NE(text.find(".ends"), std::string::npos) << text;
}

TEST(FooterShort, KeepsAPullUpThatIsOnWhileAsleep) {
  // shorting the pull-up too would tie the inner node to VPWR in the reference,
  // as it would X of rc_xor2f_1 through its clamp
  const std::string text = short_sleep_devices(case_path("footer/pullup.spice"), "pullup", "pullup_shorted");
  EXPECT_NE(text.find("RXF vgndv VGND 1m\n"), std::string::npos) << text;
  EXPECT_NE(text.find("XU m SLEEP_B VPWR VPB"), std::string::npos) << text;
  EXPECT_EQ(text.find("RXU"), std::string::npos) << text;
}

TEST(FooterShort, NamedEndsTakesTheNewName) {
  const std::string text =
      short_sleep_devices(case_path("footer/gated_named_ends.spice"), "gated", "gated_shorted");
  EXPECT_NE(text.find(".ends gated_shorted\n"), std::string::npos) << text;
  EXPECT_EQ(text.find(".ends gated\n"), std::string::npos) << text;
}

TEST(FooterShort, MuxLosesBothFooterAndHeader) {
  const std::string netlist = std::string(RUNGCLAMP_SOURCE_DIR) + "/tests/cases/characterise/mux2fh.spice";
  const std::string text = short_sleep_devices(netlist, "rc_mux2fh_1", "rc_mux2fh_1_shorted");
  for (int finger = 1; finger <= 6; ++finger) {
    EXPECT_NE(text.find("\nRXMH" + std::to_string(finger) + " vpwrv VPWR 1m\n"), std::string::npos) << text;
  }
  for (int finger = 1; finger <= 8; ++finger) {
    EXPECT_NE(text.find("\nRXMF" + std::to_string(finger) + " vgndv VGND 1m\n"), std::string::npos) << text;
  }
  // no device is gated by either sleep pin, which only the .subckt line names
  const std::size_t body = text.find('\n');
  EXPECT_EQ(text.find(" SLEEP ", body), std::string::npos) << text;
  EXPECT_EQ(text.find(" SLEEP_B ", body), std::string::npos) << text;
  // the always-on A0 inverter is high-Vt but gated by A0
  EXPECT_NE(text.find("\nXMP3 n0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt"), std::string::npos) << text;
  EXPECT_NE(text.find("\nXMN3 n0 A0 VGND VNB sky130_fd_pr__nfet_01v8 "), std::string::npos) << text;
}

TEST(FooterShort, HeaderWrittenSupplyFirst) {
  const std::string text = short_sleep_devices(case_path("mux2_leak/reversed.spice"), "rc_mux2fh_1", "copy");
  EXPECT_NE(text.find("\nRXH1 VPWR vpwrv 1m\nRXH2 vpwrv VPWR 1m\n"), std::string::npos) << text;
  EXPECT_EQ(text.find("+ l=0.25"), std::string::npos) << text;
  EXPECT_NE(text.find("\nRXF1 vgndv VGND 1m\n"), std::string::npos) << text;
}

TEST(FooterShort, CellWithoutSleepDeviceOrMissingFails) {
  EXPECT_THROW(short_sleep_devices(case_path("footer/ungated.spice"), "ungated", "x"), FooterError);
  EXPECT_THROW(short_sleep_devices(case_path("footer/gated.spice"), "nokit_cell", "x"), FooterError);
  EXPECT_THROW(short_sleep_devices(case_path("footer/missing.spice"), "gated", "x"), FooterError);
  EXPECT_THROW(short_sleep_devices(case_path("spice/garbled.spice"), "gated", "x"), FooterError);
}

TEST(FooterPenalty, SlowestIsTheLargestInEitherOrder) {
  FooterPenalty first_worse{{{"rise", 1.2, 1.0}, {"fall", 1.05, 1.0}}, {}, {}, {}};
  FooterPenalty second_worse{{{"rise", 1.05, 1.0}, {"fall", 1.2, 1.0}}, {}, {}, {}};
  EXPECT_NEAR(first_worse.largest_pct(), 20, 1e-9);
  EXPECT_NEAR(second_worse.largest_pct(), 20, 1e-9);
  EXPECT_NEAR(first_worse.mean_pct(), 12.5, 1e-9);
}

TEST(FooterPenalty, NegativePenaltyIsKeptAndBadDelaysFail) {
  FooterPenalty faster{{{"rise", 0.9, 1.0}, {"fall", 0.95, 1.0}}, {}, {}, {}};
  EXPECT_NEAR(faster.largest_pct(), -5, 1e-9);
  EXPECT_THROW((FooterPenalty{{{"rise", 0, 1.0}}, {}, {}, {}}.largest_pct()), FooterError);
  EXPECT_THROW(FooterPenalty{}.mean_pct(), FooterError);
}

TEST(FooterPenalty, ReadsTheFourDelays) {
  const FooterPenalty penalty = read_footer_penalty(parsed("ngspice/good.out"), 1.8, 7.1, 2443.33);
  ASSERT_EQ(penalty.edges.size(), 2u);
  EXPECT_NEAR(penalty.edges[0].penalty_pct(), (7.81 / 7.11 - 1) * 100, 1e-9);
  // the fall is the slower of its two runs: after the rise for the footed
  // cell, from the operating point for the shorted one
  EXPECT_DOUBLE_EQ(penalty.edges[1].footed, 1.491e-10);
  EXPECT_DOUBLE_EQ(penalty.edges[1].shorted, 1.5e-10);
  EXPECT_DOUBLE_EQ(penalty.slew_ps.at("footed fall"), 117.3);
  EXPECT_DOUBLE_EQ(penalty.slew_ps.at("shorted fall"), 120);
  EXPECT_NEAR(penalty.energy_fj.at("shorted fall"), 1.8 * 17.2 - 1.8 * 0.405e-3 * 2.44333e-3 - 7.1 * 1.8 * 1.8, 1e-6);
  EXPECT_THROW(read_footer_penalty(parsed("ngspice/missing_fall.out"), 1.8, 7.1, 2443.33), NgspiceError);
}

TEST(FooterPenalty, EnergyByHand) {
  // footed, input fall: 1.8 V x 17.1681 fC, less 1.8 V x 0.405 pA x 2.443 ns of leakage and 7.1 fF x 1.8 V^2
  const FooterPenalty penalty = read_footer_penalty(parsed("ngspice/good.out"), 1.8, 7.1, 2443.33);
  EXPECT_NEAR(penalty.energy_fj.at("footed fall"), 30.90258 - 0.0000018 - 23.004, 1e-3);
  // input rise: no load term, and the supply takes charge back
  EXPECT_NEAR(penalty.energy_fj.at("footed rise"), -1.8 * 1.50942, 1e-3);

  std::string text = text_of("ngspice/good.out");
  text.erase(text.find("shorted_fall_idle"), std::string("shorted_fall_idle    =  -4.051190e-13\n").size());
  EXPECT_THROW(read_footer_penalty(parse_ngspice_output(text, "cut"), 1.8, 7.1, 2443.33), NgspiceError);
}

TEST(FooterPenalty, OutputMustSettleBeforeTheNextEdge) {
  // the footed output is 0.19 V from its rail at 1.8 V (just past 10%), then 0.17 V (just inside)
  EXPECT_THROW(read_footer_penalty(parsed("ngspice/unsettled.out"), 1.8, 7.1, 2443.33), FooterError);
  EXPECT_NO_THROW(read_footer_penalty(parsed("ngspice/nearly_settled.out"), 1.8, 7.1, 2443.33));
  // and the fall from the operating point, 0.19 V and 0.17 V under VPWR
  EXPECT_THROW(read_footer_penalty(parsed("ngspice/op_unsettled.out"), 1.8, 7.1, 2443.33), FooterError);
  EXPECT_NO_THROW(read_footer_penalty(parsed("ngspice/op_nearly_settled.out"), 1.8, 7.1, 2443.33));
}

TEST(FooterPenalty, FindingsJustPastEachLimit) {
  const FooterPenalty at_limits{{{"rise", 1.2, 1.0}, {"fall", 1.0, 1.0}}, {}, {}, {}};
  EXPECT_TRUE(footer_findings(at_limits, 20, 10).empty());
  const auto largest = footer_findings(at_limits, 19.99, 10);
  ASSERT_EQ(largest.size(), 1u);
  EXPECT_NE(largest[0].find("largest penalty"), std::string::npos);
  const auto mean = footer_findings(at_limits, 20, 9.99);
  ASSERT_EQ(mean.size(), 1u);
  EXPECT_NE(mean[0].find("mean penalty"), std::string::npos);
}

TEST(FooterPointDeck, WindowGrowsWithTheLoad) {
  FooterPoint light;
  FooterPoint heavy;
  heavy.load_ff = 200;
  EXPECT_NEAR(settle_window_ps(light), 2000 + 50 / 0.6 + 500, 1e-9);
  EXPECT_NEAR(settle_window_ps(heavy), 2000 + 50 / 0.6 + 10000, 1e-9);
}

TEST(SpecRow, ReadsBoundsAndCorners) {
  const SpecRow row = read_spec_row(case_path("corners/rows.toml"), "penalty");
  EXPECT_DOUBLE_EQ(*row.max, 20);
  EXPECT_FALSE(row.min.has_value());
  EXPECT_TRUE(row.applies_at("ss"));
  EXPECT_FALSE(row.applies_at("ff"));
  EXPECT_TRUE(read_spec_row(case_path("corners/rows.toml"), "everywhere").applies_at("ff"));
  EXPECT_THROW(read_spec_row(case_path("corners/rows.toml"), "nokit_row"), CornerError);
  EXPECT_THROW(read_spec_row(case_path("corners/rows.toml"), "text_max"), CornerError);
  EXPECT_THROW(read_spec_row(case_path("corners/missing.toml"), "penalty"), CornerError);
}

