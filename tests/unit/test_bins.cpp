#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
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

    // a footer between the two logic points fails against the lower one
    set_judged(figures, footer, 5e-13);
    const auto findings = judge_bins({figures}, library()).findings;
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
  EXPECT_NE(text.find("| least | 1.00 |"), std::string::npos);
  EXPECT_NE(text.find("| nfet_01v8 0.42/0.18 | 0.00123 |"), std::string::npos);
}
