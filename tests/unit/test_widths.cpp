#include <gtest/gtest.h>

#include <filesystem>
#include <string>
#include <vector>

#include "characterise/ngspice.h"
#include "characterise/corners.h"
#include "benches/widths.h"

using namespace rungclamp;

namespace {

std::string source(const std::string& path) { return std::string(RUNGCLAMP_SOURCE_DIR) + "/" + path; }

std::vector<std::string> check(const std::string& name) {
  return check_template_widths_file(source("tests/cases/widths/" + name));
}

std::string joined(const std::vector<std::string>& findings) {
  std::string text;
  for (const auto& finding : findings) text += finding + "\n";
  return text;
}

void expect_one(const std::string& name, const std::string& where, const std::string& text) {
  SCOPED_TRACE(name);
  const auto findings = check(name);
  ASSERT_EQ(findings.size(), 1u) << joined(findings);
  EXPECT_NE(findings[0].find(name + where), std::string::npos) << findings[0];
  EXPECT_NE(findings[0].find(text), std::string::npos) << findings[0];
}

}  // namespace

TEST(TemplateWidths, EverySchematicPasses) {
  namespace fs = std::filesystem;
  int schematics = 0;
  for (const auto& cell : fs::directory_iterator(source("cells"))) {
    if (!cell.is_directory()) continue;
    for (const auto& file : fs::directory_iterator(cell.path())) {
      if (file.path().extension() != ".spice") continue;
      ++schematics;
      const auto findings = check_template_widths_file(file.path().string());
      EXPECT_TRUE(findings.empty()) << joined(findings);
    }
  }
  EXPECT_GT(schematics, 0);
}

TEST(TemplateWidths, EachModelFailsJustUnderItsMinimum) {
  for (const std::string type : {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt"}) {
    expect_one(type + "_under.spice", ":4:", "below the " + type + " minimum");
    EXPECT_TRUE(check(type + "_at.spice").empty()) << joined(check(type + "_at.spice"));
  }
}

TEST(TemplateWidths, NfetOf036FailsThoughTheRulesAllowIt) {
  expect_one("nfet_01v8_036.spice", ":4:", "W is 0.36 um, below the nfet_01v8 minimum of 0.42 um");
}

TEST(TemplateWidths, LengthAtLeastTemplateMinimum) {
  EXPECT_TRUE(check("long_l.spice").empty()) << joined(check("long_l.spice"));
  expect_one("short_l.spice", ":4:", "L is 0.145 um, below the template minimum of 0.15 um");
}

TEST(TemplateWidths, RejectsIncompleteDevices) {
  const auto findings = check("incomplete.spice");
  ASSERT_EQ(findings.size(), 3u) << joined(findings);
  EXPECT_NE(findings[0].find(":4: XM1 has no w"), std::string::npos);
  EXPECT_NE(findings[1].find(":5: XM2 has no l"), std::string::npos);
  EXPECT_NE(findings[2].find(":6: XM3: nf other than 1"), std::string::npos);
}

TEST(TemplateWidths, RejectsNetlistWithoutMos) {
  const auto findings = check("no_mos.spice");
  ASSERT_FALSE(findings.empty());
  EXPECT_NE(findings[0].find("no MOS devices"), std::string::npos) << joined(findings);
}

TEST(TemplateWidths, RejectsOtherModels) {
  const auto findings = check("unknown_model.spice");
  ASSERT_EQ(findings.size(), 3u) << joined(findings);
  EXPECT_NE(findings[0].find(":5: XM2: model sky130_fd_pr__nfet_g5v0d10v5 is not one"), std::string::npos);
  EXPECT_NE(findings[1].find(":6: XM3: model nokit__nfet_01v8 is not one"), std::string::npos);
  EXPECT_NE(findings[2].find(":7: M4: model nokit_nmos is not one"), std::string::npos);
}

TEST(TemplateWidths, StatementGivesTheSmallestWidth) {
  EXPECT_TRUE(check("smallest_first.spice").empty()) << joined(check("smallest_first.spice"));
  EXPECT_TRUE(check("smallest_last.spice").empty()) << joined(check("smallest_last.spice"));
  expect_one("stated_largest.spice", ":2:", "pfet_01v8 1 um, the smallest pfet_01v8 is 0.42 um");
}

TEST(TemplateWidths, StatementGivesTheLengthAtTheSmallestWidth) {
  expect_one("stated_wrong_l.spice", ":2:",
             "statement gives nfet_01v8 at L 0.15 um, the nfet_01v8 devices of 0.42 um have L 0.18 um");
  expect_one("smallest_mixed_l.spice", ":2:",
             "statement gives nfet_01v8 at L 0.18 um, the nfet_01v8 devices of 0.42 um have L 0.18 um, 0.25 um");
  EXPECT_TRUE(check("smallest_two_l.spice").empty()) << joined(check("smallest_two_l.spice"));
  expect_one("stated_extra_l.spice", ":2:",
             "statement gives nfet_01v8 at L 0.18 um, 0.25 um, the nfet_01v8 devices of 0.42 um have L 0.18 um");
  expect_one("stated_l_twice.spice", ":2:", "statement names nfet_01v8 at L 0.18 um twice");
  expect_one("stated_two_widths.spice", ":2:", "statement gives nfet_01v8 at two widths");

  const auto no_length = check("stated_no_l.spice");
  ASSERT_FALSE(no_length.empty());
  EXPECT_NE(no_length[0].find(":2: cannot read \"nfet_01v8 0.42 um\""), std::string::npos) << joined(no_length);
}

TEST(TemplateWidths, StatementMatchesTheTypesUsed) {
  expect_one("statement_missing.spice", ":", "no smallest-widths statement");

  const auto garbled = check("statement_garbled.spice");
  ASSERT_FALSE(garbled.empty());
  EXPECT_NE(garbled[0].find(":2: cannot read \"nfet_01v8 0.65\""), std::string::npos) << joined(garbled);
  expect_one("stated_absent.spice", ":2:", "has no nfet_01v8_lvt");
  expect_one("stated_omits.spice", ":2:", "omits pfet_01v8");
}

TEST(TemplateWidths, ChecksInsideLocalSubcircuitsOnly) {
  EXPECT_TRUE(check("local_subckt.spice").empty()) << joined(check("local_subckt.spice"));
}

TEST(TemplateWidths, UnreadableInputFails) {
  for (const std::string name : {"garbled.spice", "empty.spice", "missing.spice"}) {
    const auto findings = check_template_widths_file(source("tests/cases/spice/" + name));
    ASSERT_EQ(findings.size(), 1u) << name;
    EXPECT_NE(findings[0].find(name + ":"), std::string::npos) << findings[0];
  }
}

TEST(WidthPoints, OnePointPerDistinctTypeWidthAndLength) {
  const auto points = width_points(read_spice(source("tests/cases/widths/smallest_first.spice")));
  ASSERT_EQ(points.size(), 3u);
  EXPECT_EQ(points[0].device, "XMN");
  EXPECT_EQ(points[1].device, "XMP0");
  EXPECT_EQ(points[2].device, "XMP1");
  EXPECT_DOUBLE_EQ(points[2].length_nm, 250);

  const auto repeated = width_points(read_spice(source("tests/cases/widths/smallest_mixed_l.spice")));
  EXPECT_EQ(repeated.size(), 2u);
  const auto same = width_points(read_spice(source("tests/cases/bins/repeated_point.spice")));
  ASSERT_EQ(same.size(), 1u);
  EXPECT_EQ(same[0].device, "XM1");
}

TEST(WidthPoints, DeckHasOneDeviceAndOneFigurePerPoint) {
  setenv("PDK_ROOT", "/pdk", 0);
  const Corner corner{"tt", "tt", 1.8, 25, {}};
  const auto points = width_points(read_spice(source("tests/cases/widths/smallest_first.spice")));
  const std::string deck = width_deck(points, corner);
  EXPECT_NE(deck.find("x1 d1 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"), std::string::npos) << deck;
  EXPECT_NE(deck.find("v1 d1 0 {-vdd}\n"), std::string::npos) << deck;
  EXPECT_NE(deck.find("x0 d0 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"), std::string::npos) << deck;
  EXPECT_NE(deck.find("print i(v2)\n"), std::string::npos) << deck;
  EXPECT_EQ(deck.find("x3 "), std::string::npos) << deck;
  EXPECT_EQ(deck.find("\nop\n"), deck.rfind("\nop\n"));
  EXPECT_NO_THROW(check_one_thread(deck, "widths"));
}

TEST(WidthPoints, MissingFigureFails) {
  const std::string path = source("tests/cases/widths/smallest_first.spice");
  const auto points = width_points(read_spice(path));
  const auto output = parse_ngspice_output("i(v0) = -1.0e-4\ni(v2) = 2.0e-4\n", "cut.log");
  const auto findings = missing_width_figures(path, points, output);
  ASSERT_EQ(findings.size(), 1u);
  EXPECT_NE(findings[0].find("smallest_first.spice:5: XMP0 (pfet_01v8 W 0.42 um L 0.15 um): ngspice printed no figure"),
            std::string::npos)
      << findings[0];
  EXPECT_TRUE(missing_width_figures(path, points, parse_ngspice_output("i(v0) = 1\ni(v1) = 1\ni(v2) = 1\n", "full.log"))
                  .empty());
}

TEST(WidthPoints, UnreadableSchematicFails) {
  Corner corner;
  corner.name = "tt";
  const auto findings = run_width_points(source("tests/cases/spice/garbled.spice"), corner, "unused");
  ASSERT_EQ(findings.size(), 1u);
  EXPECT_NE(findings[0].find("garbled.spice:"), std::string::npos) << findings[0];

  const auto empty = run_width_points(source("tests/cases/widths/no_mos.spice"), corner, "unused");
  ASSERT_EQ(empty.size(), 1u);
  EXPECT_NE(empty[0].find("no template MOS device"), std::string::npos) << empty[0];
}
