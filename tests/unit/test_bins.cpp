#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "characterise/ngspice.h"
#include "benches/bins.h"

using namespace rungclamp;

namespace {

std::string source(const std::string& path) { return std::string(RUNGCLAMP_SOURCE_DIR) + "/" + path; }

std::string text_of(const std::string& path) {
  std::ifstream input(source(path));
  std::stringstream text;
  text << input.rdbuf();
  return text.str();
}

std::string joined(const std::vector<std::string>& findings) {
  std::string text;
  for (const auto& finding : findings) text += finding + "\n";
  return text;
}

const BinPoint footer{"nfet_01v8", 420, 180};
const BinPoint logic_lvt{"nfet_01v8_lvt", 420, 150};
const BinPoint logic_pfet{"pfet_01v8", 650, 250};

DrawnDevice device(const std::string& name, const BinPoint& point, bool sleep) {
  DrawnDevice drawn;
  drawn.cell = "inv_footer";
  drawn.file = "inv_footer.spice";
  drawn.line = 5;
  drawn.name = name;
  drawn.point = point;
  drawn.sleep = sleep;
  return drawn;
}

// A footer and two logic devices
std::vector<DrawnDevice> library() {
  return {device("XMF0", footer, true), device("XMN", logic_lvt, false), device("XMP", logic_pfet, false)};
}

// Every swept point of the library at off, the logic points at bar
CornerFigures corner_figures(const std::string& corner, double off, double bar) {
  CornerFigures figures;
  figures.corner = corner;
  for (const auto& point : sweep_points(library())) figures.points[point].off = off;
  figures.points[logic_lvt].off = bar;
  figures.points[logic_pfet].off = 2 * bar;
  return figures;
}

// The MUX2 case: every swept point at 1 fA per um, the lvt nfet at 1 pA and the pfet at 3 pA
const BinPoint mux_lvt{"nfet_01v8_lvt", 420, 180};
const BinPoint mux_pfet{"pfet_01v8", 500, 250};
const BinPoint mux_header{"pfet_01v8_hvt", 840, 250};
const BinPoint mux_footer{"nfet_01v8", 420, 180};
const BinPoint a0_nfet{"nfet_01v8", 840, 200};
const BinPoint a0_pfet{"pfet_01v8_hvt", 650, 250};

std::vector<DrawnDevice> mux_devices() {
  std::vector<std::string> files;
  return read_drawn_devices(source("tests/cases/bins/mux_library"), files);
}

CornerFigures mux_figures(const std::string& corner) {
  CornerFigures figures;
  figures.corner = corner;
  for (const auto& point : sweep_points(mux_devices())) figures.points[point].off = 1e-15;
  figures.points[mux_lvt].off = 1e-12;
  figures.points[mux_pfet].off = 3e-12;
  return figures;
}

void set_judged(CornerFigures& figures, const BinPoint& point, double off) {
  for (const auto& judged : judged_points(point)) figures.points[judged].off = off;
}

}  // namespace

TEST(DeviceBins, SweepLengthsKeepNeighboursAtOrAbove015) {
  EXPECT_EQ(sweep_lengths_nm(), (std::vector<int>{150, 155, 175, 180, 185, 195, 200, 205, 245, 250, 255}));
}

TEST(DeviceBins, JudgedPointsAreLengthAndWidthNeighbours) {
  EXPECT_EQ(judged_points({"nfet_01v8", 420, 150}),
            (std::vector<BinPoint>{{"nfet_01v8", 420, 150}, {"nfet_01v8", 420, 155}, {"nfet_01v8", 500, 150}}));
  EXPECT_EQ(judged_points({"pfet_01v8_hvt", 1000, 180}),
            (std::vector<BinPoint>{{"pfet_01v8_hvt", 1000, 180},
                                   {"pfet_01v8_hvt", 1000, 175},
                                   {"pfet_01v8_hvt", 1000, 185},
                                   {"pfet_01v8_hvt", 840, 180}}));
  // a drawn width between sweep widths
  EXPECT_EQ(judged_points({"nfet_01v8", 675, 250}),
            (std::vector<BinPoint>{{"nfet_01v8", 675, 250},
                                   {"nfet_01v8", 675, 245},
                                   {"nfet_01v8", 675, 255},
                                   {"nfet_01v8", 650, 250},
                                   {"nfet_01v8", 740, 250}}));
}

TEST(DeviceBins, SweepHoldsEveryDrawnPointAndItsNeighbours) {
  const auto points = sweep_points({device("XM", {"nfet_01v8", 675, 160}, true)});
  EXPECT_EQ(points.size(), 4u * 7 * 11 + 5);
  for (const auto& point : judged_points({"nfet_01v8", 675, 160})) {
    EXPECT_TRUE(std::binary_search(points.begin(), points.end(), point)) << point_text(point);
  }
}

TEST(DeviceBins, SleepFigureMustBeStrictlyBelowTheBar) {
  const double bar = 1.0e-12;
  const std::pair<double, bool> cases[] = {{0.999e-12, true}, {1.0e-12, false}, {1.001e-12, false}};
  for (const auto& [judged, passes] : cases) {
    SCOPED_TRACE(judged);
    CornerFigures figures = corner_figures("tt", 1e-15, bar);
    set_judged(figures, footer, judged);
    const BinJudgement judgement = judge_bins({figures}, library());
    EXPECT_EQ(judgement.findings.empty(), passes) << joined(judgement.findings);

    bool listed = false;
    for (const auto& sleep : judgement.sleep_points) listed = listed || sleep.point == footer;
    EXPECT_EQ(listed, passes);
  }
}

TEST(DeviceBins, WorstNeighbourJudgesAPoint) {
  const BinPoint shorter{"nfet_01v8", 420, 175};
  const BinPoint longer{"nfet_01v8", 420, 185};
  const BinPoint wider{"nfet_01v8", 500, 180};
  const BinPoint narrower{"nfet_01v8", 420, 180};
  const BinPoint middle{"nfet_01v8", 500, 180};
  const BinPoint widest{"nfet_01v8", 550, 180};

  // L - 5 nm worse than L + 5 nm, and the reverse
  for (const auto& [worse, better] : {std::pair{shorter, longer}, std::pair{longer, shorter}}) {
    CornerFigures figures = corner_figures("tt", 1e-15, 1e-12);
    figures.points[worse].off = 3e-13;
    figures.points[better].off = 2e-13;
    const Worst judged = judged_off(figures, footer);
    EXPECT_EQ(judged.point, worse) << point_text(judged.point);
    EXPECT_DOUBLE_EQ(judged.off, 3e-13);
  }

  // lower width worse, then upper
  for (const auto& [worse, better] : {std::pair{narrower, widest}, std::pair{widest, narrower}}) {
    CornerFigures figures = corner_figures("tt", 1e-15, 1e-12);
    figures.points[worse].off = 3e-13;
    figures.points[better].off = 2e-13;
    const Worst judged = judged_off(figures, middle);
    EXPECT_EQ(judged.point, worse) << point_text(judged.point);
  }

  // a neighbour over the bar fails the footer
  CornerFigures figures = corner_figures("tt", 1e-15, 1e-12);
  figures.points[wider].off = 1.5e-12;
  const auto findings = judge_bins({figures}, library()).findings;
  ASSERT_EQ(findings.size(), 1u) << joined(findings);
  EXPECT_NE(findings[0].find("nfet_01v8 0.50/0.18 leaks 1.5 pA/um"), std::string::npos) << findings[0];
}

TEST(DeviceBins, LeastLogicPointIsTheBar) {
  for (const auto& [low, high] : {std::pair{logic_lvt, logic_pfet}, std::pair{logic_pfet, logic_lvt}}) {
    CornerFigures figures = corner_figures("tt", 1e-15, 1e-12);
    figures.points[low].off = 4e-13;
    figures.points[high].off = 9e-13;
    const Worst bar = least_logic(figures, {logic_lvt, logic_pfet});
    EXPECT_EQ(bar.point, low);
    EXPECT_DOUBLE_EQ(bar.off, 4e-13);
  }

  // a footer between two lvt points fails against the lower one
  const BinPoint other_lvt{"nfet_01v8_lvt", 650, 180};
  auto drawn = library();
  drawn.push_back(device("XMN2", other_lvt, false));
  for (const auto& [low, high] : {std::pair{logic_lvt, other_lvt}, std::pair{other_lvt, logic_lvt}}) {
    CornerFigures figures = corner_figures("tt", 1e-15, 1e-12);
    figures.points[low].off = 4e-13;
    figures.points[high].off = 9e-13;
    set_judged(figures, footer, 5e-13);
    const auto findings = judge_bins({figures}, drawn).findings;
    ASSERT_EQ(findings.size(), 1u) << joined(findings);
    EXPECT_NE(findings[0].find("least logic point " + point_text(low) + " at 0.4 pA/um"), std::string::npos)
        << findings[0];
  }
}

TEST(DeviceBins, DrawnSleepDeviceOffASleepPointFails) {
  // the last corner over the bar, then the first
  for (const std::size_t over : {std::size_t{1}, std::size_t{0}}) {
    std::vector<CornerFigures> corners = {corner_figures("tt", 1e-15, 1e-12), corner_figures("ss", 1e-15, 1e-12)};
    corners[over].points[footer].off = 2e-12;
    const std::string name = corners[over].corner;
    SCOPED_TRACE(name);
    const BinJudgement judgement = judge_bins(corners, library());

    ASSERT_EQ(judgement.findings.size(), 1u) << joined(judgement.findings);
    const std::string& finding = judgement.findings[0];
    for (const std::string& part : std::vector<std::string>{
             "cell inv_footer", "XMF0", "inv_footer.spice:5", "nfet_01v8 0.42/0.18 is not a sleep point at " + name,
             "leaks 2 pA/um", "least logic point nfet_01v8_lvt 0.42/0.15 at 1 pA/um"}) {
      EXPECT_NE(finding.find(part), std::string::npos) << part << " in " << finding;
    }

    // the footer and the wider point it judges are off the list, the others stay
    std::vector<BinPoint> listed;
    for (const auto& sleep : judgement.sleep_points) listed.push_back(sleep.point);
    EXPECT_EQ(std::count(listed.begin(), listed.end(), footer), 0);
    EXPECT_EQ(std::count(listed.begin(), listed.end(), BinPoint{"nfet_01v8", 500, 180}), 0);
    EXPECT_EQ(std::count(listed.begin(), listed.end(), BinPoint{"nfet_01v8", 420, 150}), 1);
    EXPECT_EQ(listed.size(), sleep_types.size() * sweep_widths_nm.size() * main_lengths_nm.size() - 2);
  }
}

TEST(DeviceBins, SleepDeviceOfALogicTypeFails) {
  auto drawn = library();
  drawn.push_back(device("XMX", logic_lvt, true));
  const auto findings = judge_bins({corner_figures("tt", 1e-15, 1e-12)}, drawn).findings;
  ASSERT_EQ(findings.size(), 1u) << joined(findings);
  EXPECT_NE(findings[0].find("XMX"), std::string::npos) << findings[0];
  EXPECT_NE(findings[0].find("must be nfet_01v8 or pfet_01v8_hvt"), std::string::npos) << findings[0];
}

TEST(DeviceBins, NoLogicPointFails) {
  EXPECT_THROW(judge_bins({corner_figures("tt", 1e-15, 1e-12)}, {device("XMF0", footer, true)}), BinsError);
  EXPECT_THROW(least_logic(corner_figures("tt", 1e-15, 1e-12), {}), BinsError);
}

TEST(DeviceBins, DevicesTakeTheirRoleFromGateAndType) {
  std::map<std::string, DeviceRole> roles;
  for (const auto& drawn : mux_devices()) roles[drawn.name] = device_role(drawn);
  EXPECT_EQ(roles.at("XMF1"), DeviceRole::sleep);
  EXPECT_EQ(roles.at("XMH1"), DeviceRole::sleep);
  EXPECT_EQ(roles.at("XMN1"), DeviceRole::low_vt);
  EXPECT_EQ(roles.at("XMP1"), DeviceRole::low_vt);
  // the clamp, a pfet_01v8 gated by SLEEP_B
  EXPECT_EQ(roles.at("XMC"), DeviceRole::low_vt);
  // the always-on A0 inverter
  EXPECT_EQ(roles.at("XMN3"), DeviceRole::high_vt);
  EXPECT_EQ(roles.at("XMP3"), DeviceRole::high_vt);

  // high-Vt nfets on another net and on SLEEP
  roles.clear();
  for (const auto& drawn : drawn_devices(read_spice(source("tests/cases/bins/sleep_ports.spice")), "sleep_ports")) {
    roles[drawn.name] = device_role(drawn);
  }
  EXPECT_EQ(roles.at("XMS"), DeviceRole::high_vt);
  EXPECT_EQ(roles.at("XMD"), DeviceRole::high_vt);
  EXPECT_EQ(roles.at("XMU"), DeviceRole::low_vt);
}

TEST(DeviceBins, EachPolarityHasItsOwnBar) {
  const BinJudgement judgement = judge_bins({mux_figures("tt")}, mux_devices());
  EXPECT_TRUE(judgement.findings.empty()) << joined(judgement.findings);
  ASSERT_EQ(judgement.polarities.size(), 2u);
  EXPECT_EQ(judgement.polarities[0].logic, std::vector<BinPoint>{mux_lvt});
  EXPECT_EQ(judgement.polarities[0].bars.at(0).point, mux_lvt);
  EXPECT_EQ(judgement.polarities[1].logic, std::vector<BinPoint>{mux_pfet});
  EXPECT_EQ(judgement.polarities[1].bars.at(0).point, mux_pfet);

  ASSERT_EQ(judgement.high_vt_points.size(), 2u);
  EXPECT_EQ(judgement.high_vt_points[0].point, a0_nfet);
  EXPECT_EQ(judgement.high_vt_points[1].point, a0_pfet);
  for (const auto& held : judgement.high_vt_points) {
    EXPECT_EQ(held.cells, std::vector<std::string>{"mux_header"});
    EXPECT_TRUE(held.below);
  }
}

TEST(DeviceBins, HeaderMustBeStrictlyBelowThePfetBar) {
  // the pfet bar is 3 pA/um and the lvt bar 1 pA/um, which a header need not meet
  const std::pair<double, bool> cases[] = {{2.999e-12, true}, {3.0e-12, false}, {3.001e-12, false}};
  for (const auto& [judged, passes] : cases) {
    SCOPED_TRACE(judged);
    CornerFigures figures = mux_figures("tt");
    figures.points[mux_header].off = judged;
    const BinJudgement judgement = judge_bins({figures}, mux_devices());

    bool listed = false;
    for (const auto& sleep : judgement.sleep_points) listed = listed || sleep.point == mux_header;
    EXPECT_EQ(listed, passes);
    if (passes) {
      EXPECT_TRUE(judgement.findings.empty()) << joined(judgement.findings);
      continue;
    }
    // both fingers
    ASSERT_EQ(judgement.findings.size(), 2u) << joined(judgement.findings);
    for (const std::string& part : std::vector<std::string>{
             "cell mux_header, XMH1", "pfet_01v8_hvt 0.84/0.25 is not a sleep point at tt",
             "least logic point pfet_01v8 0.50/0.25 at 3 pA/um"}) {
      EXPECT_NE(judgement.findings[0].find(part), std::string::npos) << part << " in " << judgement.findings[0];
    }
    EXPECT_NE(judgement.findings[1].find("XMH2"), std::string::npos) << judgement.findings[1];
  }
}

TEST(DeviceBins, FooterIsJudgedAgainstTheLvtPointsOnly) {
  // a pfet logic point below the footer leaves it a sleep point
  CornerFigures figures = mux_figures("tt");
  figures.points[mux_pfet].off = 3e-13;
  set_judged(figures, mux_footer, 5e-13);
  BinJudgement judgement = judge_bins({figures}, mux_devices());
  EXPECT_TRUE(judgement.findings.empty()) << joined(judgement.findings);

  // just over the lvt bar, with the pfet bar well above it
  figures = mux_figures("tt");
  set_judged(figures, mux_footer, 1.001e-12);
  judgement = judge_bins({figures}, mux_devices());
  ASSERT_EQ(judgement.findings.size(), 2u) << joined(judgement.findings);
  for (const auto& finding : judgement.findings) {
    EXPECT_NE(finding.find("nfet_01v8 0.42/0.18 is not a sleep point at tt"), std::string::npos) << finding;
    EXPECT_NE(finding.find("least logic point nfet_01v8_lvt 0.42/0.18 at 1 pA/um"), std::string::npos) << finding;
  }
}

TEST(DeviceBins, HighVtDeviceSetsNoBar) {
  // the A0 inverter leaks far less than the footer and the header, as drawn at the MUX2's points it does
  CornerFigures figures = mux_figures("tt");
  set_judged(figures, mux_footer, 5e-13);
  set_judged(figures, mux_header, 2e-12);
  figures.points[a0_nfet].off = 1e-16;
  figures.points[a0_pfet].off = 1e-16;
  const BinJudgement judgement = judge_bins({figures}, mux_devices());
  EXPECT_TRUE(judgement.findings.empty()) << joined(judgement.findings);
  EXPECT_EQ(judgement.polarities[0].bars.at(0).point, mux_lvt);
  EXPECT_EQ(judgement.polarities[1].bars.at(0).point, mux_pfet);

  std::vector<BinPoint> listed;
  for (const auto& sleep : judgement.sleep_points) listed.push_back(sleep.point);
  EXPECT_EQ(std::count(listed.begin(), listed.end(), mux_footer), 1);
  EXPECT_EQ(std::count(listed.begin(), listed.end(), mux_header), 1);
}

TEST(DeviceBins, HighVtDeviceOverItsBarFails) {
  // each device at its bar, just under and just over, the nfet against the lvt bar and the pfet against the pfet bar
  for (const auto& [point, name, bar] :
       {std::tuple{a0_nfet, std::string("XMN3"), 1e-12}, std::tuple{a0_pfet, std::string("XMP3"), 3e-12}}) {
    for (const auto& [scale, passes] : {std::pair{0.999, true}, std::pair{1.0, false}, std::pair{1.001, false}}) {
      SCOPED_TRACE(name + " at " + std::to_string(scale));
      CornerFigures figures = mux_figures("tt");
      figures.points[point].off = scale * bar;
      const BinJudgement judgement = judge_bins({figures}, mux_devices());

      for (const auto& held : judgement.high_vt_points) EXPECT_EQ(held.below, passes || !(held.point == point));
      if (passes) {
        EXPECT_TRUE(judgement.findings.empty()) << joined(judgement.findings);
        continue;
      }
      ASSERT_EQ(judgement.findings.size(), 1u) << joined(judgement.findings);
      const std::string& finding = judgement.findings[0];
      for (const std::string& part : std::vector<std::string>{
               "cell mux_header, " + name, point_text(point) + " is high-Vt but not a sleep device",
               "not below its bar at tt", "least logic point " + point_text(point.type == "nfet_01v8" ? mux_lvt
                                                                                                       : mux_pfet)}) {
        EXPECT_NE(finding.find(part), std::string::npos) << part << " in " << finding;
      }
    }
  }

  // over the bar at the second corner only
  std::vector<CornerFigures> corners = {mux_figures("tt"), mux_figures("ss")};
  corners[1].points[a0_nfet].off = 2e-12;
  const BinJudgement judgement = judge_bins(corners, mux_devices());
  ASSERT_EQ(judgement.findings.size(), 1u) << joined(judgement.findings);
  EXPECT_NE(judgement.findings[0].find("not below its bar at ss: nfet_01v8 0.84/0.20 leaks 2 pA/um"),
            std::string::npos)
      << judgement.findings[0];
}

TEST(DeviceBins, WorstNeighbourJudgesHeadersAndHighVtDevices) {
  // L - 5 nm and L + 5 nm, then the narrower and wider width, each the worse in turn: one over the bar, one under
  struct Case {
    BinPoint point;
    BinPoint first;
    BinPoint second;
    double bar;
  };
  const Case cases[] = {
      {a0_nfet, {"nfet_01v8", 840, 195}, {"nfet_01v8", 840, 205}, 1e-12},
      {a0_nfet, {"nfet_01v8", 740, 200}, {"nfet_01v8", 1000, 200}, 1e-12},
      {a0_pfet, {"pfet_01v8_hvt", 650, 245}, {"pfet_01v8_hvt", 650, 255}, 3e-12},
      {a0_pfet, {"pfet_01v8_hvt", 550, 250}, {"pfet_01v8_hvt", 740, 250}, 3e-12},
      {mux_header, {"pfet_01v8_hvt", 840, 245}, {"pfet_01v8_hvt", 840, 255}, 3e-12},
      {mux_header, {"pfet_01v8_hvt", 740, 250}, {"pfet_01v8_hvt", 1000, 250}, 3e-12},
  };
  for (const auto& test : cases) {
    for (const auto& [worse, better] : {std::pair{test.first, test.second}, std::pair{test.second, test.first}}) {
      SCOPED_TRACE(point_text(test.point) + ", worse " + point_text(worse));
      CornerFigures figures = mux_figures("tt");
      figures.points[worse].off = 1.5 * test.bar;
      figures.points[better].off = 0.5 * test.bar;
      const Worst judged = judged_off(figures, test.point);
      EXPECT_EQ(judged.point, worse) << point_text(judged.point);

      const BinJudgement judgement = judge_bins({figures}, mux_devices());
      ASSERT_FALSE(judgement.findings.empty());
      for (const auto& finding : judgement.findings) {
        EXPECT_NE(finding.find(point_text(worse) + " leaks "), std::string::npos) << finding;
      }
      for (const auto& held : judgement.high_vt_points) {
        if (held.point == test.point) {
          EXPECT_EQ(held.judged.at(0).point, worse);
        }
      }
    }
  }
}

TEST(DeviceBins, PolarityWithoutALowVtPointFails) {
  // a header and a high-Vt pfet, and no pfet_01v8
  std::vector<std::string> files;
  const auto drawn = read_drawn_devices(source("tests/cases/bins/no_pfet_logic"), files);
  CornerFigures figures;
  figures.corner = "tt";
  for (const auto& point : sweep_points(drawn)) figures.points[point].off = 1e-15;
  try {
    judge_bins({figures}, drawn);
    ADD_FAILURE() << "no error";
  } catch (const BinsError& error) {
    EXPECT_NE(std::string(error.what()).find("no pfet_01v8 logic point in the schematics to judge cell header_only"),
              std::string::npos)
        << error.what();
  }

  // a high-Vt nfet and no lvt nfet
  const auto no_lvt = std::vector<DrawnDevice>{device("XMN", a0_nfet, false), device("XMP", logic_pfet, false)};
  try {
    judge_bins({corner_figures("tt", 1e-15, 1e-12)}, no_lvt);
    ADD_FAILURE() << "no error";
  } catch (const BinsError& error) {
    EXPECT_NE(std::string(error.what()).find("no nfet_01v8_lvt logic point"), std::string::npos) << error.what();
  }

  // no pfet at all: no bar for headers is needed, and none is judged
  const BinJudgement judgement =
      judge_bins({corner_figures("tt", 1e-15, 1e-12)}, {device("XMF0", footer, true), device("XMN", logic_lvt, false)});
  EXPECT_TRUE(judgement.findings.empty()) << joined(judgement.findings);
  EXPECT_TRUE(judgement.polarities[1].bars.empty());
  for (const auto& sleep : judgement.sleep_points) EXPECT_EQ(sleep.point.type, "nfet_01v8");
}

TEST(DeviceBins, MissingFigureFails) {
  // a drawn point
  CornerFigures figures = corner_figures("tt", 1e-15, 1e-12);
  figures.points.erase(logic_pfet);
  EXPECT_THROW(judge_bins({figures}, library()), BinsError);

  // a neighbour that judges a drawn sleep point
  figures = corner_figures("tt", 1e-15, 1e-12);
  figures.points.erase({"nfet_01v8", 420, 185});
  EXPECT_THROW(judge_bins({figures}, library()), BinsError);
}

TEST(DeviceBins, ReadsASweepLog) {
  const std::vector<BinPoint> points = {footer};
  const CornerFigures figures = read_sweep_log(text_of("tests/cases/bins/good.out"), "good.out", points, "tt");
  const PointFigures& entry = figures.points.at(footer);
  EXPECT_NEAR(entry.off, 1.1e-14, 1e-20);
  EXPECT_NEAR(entry.on_linear, 85.5e-6, 1e-12);
  EXPECT_NEAR(entry.on_saturated, 392e-6, 1e-12);
  const JunctionFigures& junction = figures.junctions.at("nfet_01v8");
  EXPECT_TRUE(junction.area.resolved);
  EXPECT_NEAR(junction.area.value, 1.48e-15, 1e-21);
  EXPECT_NEAR(junction.edge.value, 3.23e-16, 1e-22);

  const CornerFigures tiny =
      read_sweep_log(text_of("tests/cases/bins/junction_unresolved.out"), "junction_unresolved.out", points, "tt");
  EXPECT_FALSE(tiny.junctions.at("nfet_01v8").area.resolved);
  EXPECT_TRUE(tiny.junctions.at("nfet_01v8").edge.resolved);
}

TEST(DeviceBins, CurrentStepIsTheCoarsestGrid) {
  const double step = std::ldexp(1.0, -59);
  EXPECT_EQ(current_step({2491 * step, 2591 * step, 2592 * step}), step);
  EXPECT_EQ(current_step({2592 * step, 2491 * step}), step);
  // every current an even multiple reads as twice the step
  EXPECT_EQ(current_step({2490 * step, 2592 * step}), 2 * step);

  // figures on no grid: the last printed digit
  EXPECT_EQ(current_step({4.62e-15, 6.1e-15, 3.692e-14}), 1e-28);

  EXPECT_THROW(current_step({}), BinsError);
  EXPECT_THROW(current_step({2491 * step, 0}), BinsError);
  EXPECT_THROW(current_step({-2491 * step}), BinsError);
}

TEST(DeviceBins, JunctionFloorIsTheLargerBound) {
  const double step = std::ldexp(1.0, -59);
  // steps over the relative bound, then the reverse
  EXPECT_EQ(junction_floor(4e-15, step), junction_steps * step);
  EXPECT_EQ(junction_floor(4e-3, step), 4e-3 * junction_resolution);
}

TEST(DeviceBins, TypeGivesTheLargerFigureOrTheSmallerBound) {
  const JunctionFigure small{1e-17, true};
  const JunctionFigure large{2e-17, true};
  const JunctionFigure tight{3e-18, false};
  const JunctionFigure loose{4e-17, false};
  auto same = [](const JunctionFigure& a, const JunctionFigure& b) {
    return a.value == b.value && a.resolved == b.resolved;
  };
  for (const auto& [first, second, given] : {std::tuple{small, large, large}, std::tuple{large, small, large},
                                             std::tuple{tight, loose, tight}, std::tuple{loose, tight, tight},
                                             std::tuple{small, loose, small}, std::tuple{loose, small, small},
                                             std::tuple{large, tight, large}, std::tuple{tight, large, large}}) {
    const JunctionFigure reported = reported_junction(first, second);
    EXPECT_TRUE(same(reported, given)) << first.value << " and " << second.value << " gave " << reported.value;
  }
}

TEST(DeviceBins, JunctionFigureAtTheStepFloor) {
  // bare drain 2491 steps of 2^-59 A, area 100 steps more (at the floor), edge 101 (one past)
  const double step = std::ldexp(1.0, -59);
  const CornerFigures figures =
      read_sweep_log(text_of("tests/cases/bins/junction_floor.out"), "junction_floor.out", {footer}, "sf_cold");
  const JunctionFigures& junction = figures.junctions.at("nfet_01v8");
  EXPECT_FALSE(junction.area.resolved);
  EXPECT_EQ(junction.area.value, junction_steps * step / junction_area_um2);
  EXPECT_TRUE(junction.edge.resolved);
  EXPECT_EQ(junction.edge.value, (junction_steps + 1) * step / junction_edge_um);
}

TEST(DeviceBins, JunctionDipOfAStepIsRoundingButThreeFail) {
  // the area device reads one step of 2^-59 A under the bare drain, then three
  EXPECT_NO_THROW(read_sweep_log(text_of("tests/cases/bins/junction_dip_one_step.out"), "junction_dip_one_step.out",
                                 {footer}, "sf_cold"));
  try {
    read_sweep_log(text_of("tests/cases/bins/junction_dip_three_steps.out"), "junction_dip_three_steps.out", {footer},
                   "sf_cold");
    ADD_FAILURE() << "no error";
  } catch (const BinsError& error) {
    EXPECT_NE(std::string(error.what()).find("lowers its current"), std::string::npos) << error.what();
  }
}

TEST(DeviceBins, BadSweepLogsFail) {
  const std::vector<BinPoint> points = {footer};
  EXPECT_THROW(read_sweep_log(text_of("tests/cases/bins/garbled.out"), "garbled.out", points, "tt"), NgspiceError);
  EXPECT_THROW(read_sweep_log(text_of("tests/cases/bins/cut.out"), "cut.out", points, "tt"), NgspiceError);
  EXPECT_THROW(read_sweep_log("", "empty.out", points, "tt"), NgspiceError);
  for (const std::string name : {"missing_figure.out", "wrong_sign.out", "junction_below.out"}) {
    SCOPED_TRACE(name);
    EXPECT_THROW(read_sweep_log(text_of("tests/cases/bins/" + name), name, points, "tt"), BinsError);
  }

  // a swept point the log has no figure for
  EXPECT_THROW(read_sweep_log(text_of("tests/cases/bins/good.out"), "good.out", {footer, logic_lvt}, "tt"), BinsError);
}

TEST(DeviceBins, DeckHasOneOpAndEveryDevice) {
  setenv("PDK_ROOT", "/pdk", 0);
  const Corner corner{"ss", "ss", 1.6, 100, {}};
  const std::string deck = sweep_deck({footer, logic_pfet}, corner);
  EXPECT_NE(deck.find("xo0 do0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=1e-06\nvo0 do0 0 {vdd}\n"),
            std::string::npos)
      << deck;
  EXPECT_NE(deck.find("xl1 dl1 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.65 l=0.25 ad=1e-06\nvl1 dl1 0 -0.1\n"),
            std::string::npos)
      << deck;
  EXPECT_NE(deck.find("xja_pfet_01v8_0 dja_pfet_01v8_0 0 0 0 sky130_fd_pr__pfet_01v8 w=0.65 l=0.25 ad=1 pd=0.65\n"),
            std::string::npos)
      << deck;
  EXPECT_NE(deck.find("ad=1e-06 pd=100.42\n"), std::string::npos) << deck;
  EXPECT_EQ(deck.find("\nop\n"), deck.rfind("\nop\n"));
  EXPECT_NE(deck.find("i(vje_pfet_01v8_0)"), std::string::npos) << deck;
  EXPECT_NO_THROW(check_one_thread(deck, "sweep"));
}

TEST(DeviceBins, ReadsDrawnDevicesAndSleepGates) {
  const auto drawn = drawn_devices(read_spice(source("tests/cases/bins/sleep_ports.spice")), "sleep_ports");
  ASSERT_EQ(drawn.size(), 7u);
  EXPECT_EQ(drawn[0].name, "XM1");
  EXPECT_EQ(drawn[0].cell, "inner");
  EXPECT_FALSE(drawn[0].sleep);
  EXPECT_EQ(drawn[1].name, "XMP");
  EXPECT_FALSE(drawn[1].sleep);
  EXPECT_EQ(drawn[2].name, "XMH");
  EXPECT_TRUE(drawn[2].sleep);
  EXPECT_EQ(drawn[2].point, (BinPoint{"pfet_01v8_hvt", 1000, 250}));
  EXPECT_EQ(drawn[3].name, "XMF");
  EXPECT_TRUE(drawn[3].sleep);
  EXPECT_EQ(drawn[4].name, "XMS");
  EXPECT_FALSE(drawn[4].sleep);
  // on while asleep: a pfet gated by SLEEP_B and an nfet gated by SLEEP
  EXPECT_EQ(drawn[5].name, "XMU");
  EXPECT_FALSE(drawn[5].sleep);
  EXPECT_EQ(drawn[6].name, "XMD");
  EXPECT_FALSE(drawn[6].sleep);
}

TEST(DeviceBins, UnsweptOrUnreadableSchematicsFail) {
  EXPECT_THROW(drawn_devices(read_spice(source("tests/cases/bins/other_model.spice")), "other_model"), BinsError);
  EXPECT_THROW(drawn_devices(read_spice(source("tests/cases/bins/odd_width.spice")), "odd_width"), BinsError);

  std::vector<std::string> files;
  EXPECT_THROW(read_drawn_devices(source("tests/cases/bins/empty_library"), files), BinsError);
  EXPECT_THROW(read_drawn_devices(source("tests/cases/bins/no_such_folder"), files), BinsError);
  const auto drawn = read_drawn_devices(source("tests/cases/bins/library"), files);
  ASSERT_EQ(files.size(), 1u);
  EXPECT_EQ(drawn.size(), 4u);
}

TEST(DeviceBins, NgspiceVersion) {
  EXPECT_EQ(ngspice_version_of(text_of("tests/cases/bins/ngspice_version.txt")), "ngspice-45");
  EXPECT_EQ(ngspice_version_of("** ngspice-42.1 : Circuit level simulation program"), "ngspice-42.1");
  EXPECT_THROW(ngspice_version_of(text_of("tests/cases/bins/ngspice_version_garbled.txt")), BinsError);
  EXPECT_THROW(ngspice_version_of(""), BinsError);
}

TEST(DeviceBins, KitAndItsVersion) {
  const std::string kits = source("tests/cases/bins/kits/");
  EXPECT_EQ(kit_text("", kits + "nodeinfo"), "sky130A of open_pdks 1.0.493 (sky130_fd_pr afc63d29f811)");
  EXPECT_EQ(kit_text("sky130A", kits + "nodeinfo"), "sky130A of open_pdks 1.0.493 (sky130_fd_pr afc63d29f811)");
  EXPECT_EQ(kit_text("", kits + "sources"), "sky130A of open_pdks 3e0e31dcce8519a7dbb82590346db16d91b7244f");
  EXPECT_EQ(kit_text("", kits + "unversioned"), "sky130A (no version file)");

  EXPECT_THROW(kit_text("nokit", kits + "nodeinfo"), BinsError);
  EXPECT_THROW(kit_text("", kits + "garbled_nodeinfo"), BinsError);
  EXPECT_THROW(kit_text("", kits + "garbled_sources"), BinsError);
}

TEST(DeviceBins, DocumentIsRepeatable) {
  Corner tt;
  tt.name = "tt";
  CornerFigures figures = corner_figures("tt", 1.234e-15, 1e-12);
  figures.junctions["nfet_01v8"] = {{1.48e-15, true}, {3.2e-30, false}};
  const BinJudgement judgement = judge_bins({figures}, library());
  const BinsSource made{"rungclamp devices --limits limits.toml --cells library",
                        "e218539",
                        {"library/inv_footer/inv_footer.spice"},
                        "ngspice-45",
                        "sky130A of open_pdks 1.0.493"};

  std::ostringstream first;
  std::ostringstream second;
  write_bins_doc(first, {tt}, {figures}, judgement, made);
  write_bins_doc(second, {tt}, {figures}, judgement, made);
  EXPECT_EQ(first.str(), second.str());

  const std::string text = first.str();
  EXPECT_EQ(text.rfind("<!-- Generated by make devices (rungclamp devices)", 0), 0u);
  EXPECT_NE(text.find("\nThey were made with ngspice-45 and the kit sky130A of open_pdks 1.0.493, and another "
                      "ngspice or kit changes them.\n"),
            std::string::npos);
  EXPECT_NE(text.find("| 0.42 | 0.18 | 0.00123 |"), std::string::npos);
  EXPECT_NE(text.find("| nfet_01v8 | 0.00148 | < 3.20e-18 |"), std::string::npos);
  EXPECT_NE(text.find("\n" + std::string(bins_commit_line) + "e218539.\n"), std::string::npos);
  EXPECT_NE(text.find("| bar for nfet_01v8 | 1.00 |"), std::string::npos);
  EXPECT_NE(text.find("| bar for pfet_01v8_hvt | 2.00 |"), std::string::npos);
  EXPECT_NE(text.find("| nfet_01v8 0.42/0.18 | 0.00123 |"), std::string::npos);
  EXPECT_NE(text.find("The schematics draw no such device."), std::string::npos);
}

TEST(DeviceBins, DocumentListsHighVtDevicesUnderTheirBars) {
  Corner tt;
  tt.name = "tt";
  std::vector<std::string> files;
  const auto drawn = read_drawn_devices(source("tests/cases/bins/mux_library"), files);
  const BinJudgement judgement = judge_bins({mux_figures("tt")}, drawn);
  const BinsSource made{"rungclamp devices", "e218539", files, "ngspice-45", "sky130A"};
  std::ostringstream doc;
  write_bins_doc(doc, {tt}, {mux_figures("tt")}, judgement, made);
  const std::string text = doc.str();
  EXPECT_NE(text.find("| bar for nfet_01v8 | | 1.00 |\n| nfet_01v8 0.84/0.20 | mux_header | 0.00100 |\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("| bar for pfet_01v8_hvt | | 3.00 |\n| pfet_01v8_hvt 0.65/0.25 | mux_header | 0.00100 |\n"),
            std::string::npos)
      << text;
  EXPECT_EQ(text.find("not below its bar at some corner"), std::string::npos);
}
