#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iomanip>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "benches/crosscheck.h"
#include "benches/mux2_crosscheck.h"
#include "benches/mux2_leak.h"
#include "cells/registry.h"
#include "cli/cli.h"
#include "support/expect.h"
#include "support/scratch.h"

using namespace rungclamp;
using namespace rungclamp::test_support;

namespace {

namespace fs = std::filesystem;

const std::string limits = std::string(RUNGCLAMP_SOURCE_DIR) + "/signoff/rung_clamp.limits.toml";
const std::string mux2_schematic = std::string(RUNGCLAMP_SOURCE_DIR) + "/tests/cases/characterise/mux2fh.spice";

SpiceSubckt subckt(const std::string& path, const std::string& name) {
  const SpiceNetlist netlist = read_spice(path);
  const SpiceSubckt* found = netlist.find_subckt(name);
  if (found == nullptr) throw std::runtime_error(path + ": no " + name);
  return *found;
}

// What a mux2_leak_deck run prints, from the currents given by state name;
// states left out get 1 pA, and every shorted Rule 1 state 10 pA
struct Printed {
  double vdd = 1.8;
  std::map<std::string, double> sleep, kit, shorted, probed;

  std::string text() const {
    std::ostringstream out;
    out << std::setprecision(15) << "v(vdd) = " << vdd << "\n";
    auto value = [](const std::map<std::string, double>& given, const std::string& name, double fallback) {
      auto found = given.find(name);
      return found == given.end() ? fallback : found->second;
    };
    for (const Mux2State& state : mux2_states()) {
      out << "sleep_" << state.name() << "_pa = " << value(sleep, state.name(), 1.0) << "\n"
          << "kit_" << state.name() << "_pa = " << value(kit, state.name(), 1.0) << "\n";
    }
    for (const Mux2State& state : rule_one_states()) {
      const double current = value(sleep, state.name(), 1.0);
      out << "shorted_" << state.name() << "_pa = " << value(shorted, state.name(), 10.0) << "\n"
          << "probed_" << state.name() << "_pa = " << value(probed, state.name(), current) << "\n"
          << "header_channel_" << state.name() << "_pa = 0.001\n"
          << "header_body_" << state.name() << "_pa = 0.1\n"
          << "rail_" << state.name() << "_v = 0.3\n";
    }
    return out.str();
  }

  Mux2Leakage read() const { return read_mux2_leakage(parse_ngspice_output(text(), "printed"), 1.8); }
};

SpecRow row(const std::string& name) { return read_spec_row(limits, name); }

int cli(const std::vector<std::string>& args, std::string& out, std::string& err) {
  std::ostringstream output, errors;
  const int status = run_cli(args, registered_cells(), output, errors);
  out = output.str();
  err = errors.str();
  return status;
}

}  // namespace

// states

TEST(Mux2States, NamedAsBenchLeakageNamesThem) {
  const std::vector<Mux2State> states = mux2_states();
  ASSERT_EQ(states.size(), 8u);
  EXPECT_EQ(states.front().name(), "a00a10s0");
  EXPECT_EQ(states[5].name(), "a01a10s1");
  EXPECT_EQ(states[5].label(), "A0 1, A1 0, S 1");
  EXPECT_EQ(states.back().name(), "a01a11s1");

  const std::vector<Mux2State> rule_one = rule_one_states();
  ASSERT_EQ(rule_one.size(), 2u);
  EXPECT_EQ(rule_one[0].name(), "a01a10s0");
  EXPECT_EQ(rule_one[1].name(), "a01a10s1");

  EXPECT_TRUE(mux2_state("A01A10S1").s);
  EXPECT_THROW(mux2_state("a01a10"), Mux2Error);
  EXPECT_THROW(mux2_state("sleep_a1"), Mux2Error);
}

// headers

TEST(Mux2Headers, TheSchematicHasSixOnOneRail) {
  const SpiceSubckt cell = subckt(mux2_schematic, "rc_mux2fh_1");
  const Headers headers = find_headers(cell);
  EXPECT_EQ(headers.devices.size(), 6u);
  EXPECT_EQ(headers.rail, "vpwrv");
  for (const SpiceDevice* device : headers.devices) EXPECT_EQ(device->name.substr(0, 3), "XMH");
}

TEST(Mux2Headers, EitherWayRound) {
  const Headers headers = find_headers(subckt(case_path("mux2_leak/reversed.spice"), "rc_mux2fh_1"));
  EXPECT_EQ(headers.devices.size(), 2u);
  EXPECT_EQ(headers.rail, "vpwrv");
}

TEST(Mux2Headers, NoneOrPlacedOtherwiseFails) {
  expect_error<Mux2Error>([] { find_headers(subckt(case_path("mux2_leak/no_header.spice"), "rc_mux2fh_1")); },
                          "has no header");
  expect_error<Mux2Error>([] { find_headers(subckt(case_path("mux2_leak/misplaced.spice"), "rc_mux2fh_1")); },
                          "XH1 is gated by SLEEP but does not lie from VPWR");
  expect_error<Mux2Error>([] { find_headers(subckt(case_path("mux2_leak/two_rails.spice"), "rc_mux2fh_1")); },
                          "two virtual supplies");
}

TEST(Mux2Short, OneSourceForTheWholeHeaderAndTheFooterKept) {
  const std::string text = short_header(mux2_schematic, "rc_mux2fh_1", "rc_mux2fh_1_shorted");
  EXPECT_NE(text.find(".subckt rc_mux2fh_1_shorted A0 A1 S SLEEP SLEEP_B VGND VNB VPB VPWR X\n"), std::string::npos);
  EXPECT_NE(text.find("\nvheader_short VPWR vpwrv 0\n"), std::string::npos) << text;
  EXPECT_EQ(text.find("\nvheader_short", text.find("\nvheader_short") + 1), std::string::npos);
  EXPECT_NE(text.find("\n* XMH6 shorted by vheader_short\n"), std::string::npos);
  for (const std::string name : {"XMH1 ", "XMH2 ", "XMH6 ", "RXMH"}) EXPECT_EQ(text.find("\n" + name), std::string::npos) << name;
  EXPECT_NE(text.find("\nXMF1 vgndv SLEEP_B VGND VNB"), std::string::npos);
  EXPECT_NE(text.find("\nXMP3 n0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt"), std::string::npos);
  EXPECT_NE(text.find(".ends rc_mux2fh_1_shorted\n"), std::string::npos);
}

TEST(Mux2Short, ReversedFingerAndItsContinuation) {
  const std::string text = short_header(case_path("mux2_leak/reversed.spice"), "rc_mux2fh_1", "copy");
  EXPECT_NE(text.find("\nvheader_short VPWR vpwrv 0\n* XH2 shorted by vheader_short\n"), std::string::npos) << text;
  EXPECT_EQ(text.find("+ l=0.25"), std::string::npos) << text;
  EXPECT_NE(text.find("\nXF1 vgndv SLEEP_B"), std::string::npos) << text;
  EXPECT_NE(text.find("\nC1 vpwrv VGND 1f"), std::string::npos) << text;
}

TEST(Mux2Short, NoHeaderMissingOrGarbledFails) {
  expect_error<Mux2Error>([] { short_header(case_path("mux2_leak/no_header.spice"), "rc_mux2fh_1", "x"); },
                          "has no header (a pfet gated by SLEEP) to short");
  EXPECT_THROW(short_header(case_path("mux2_leak/missing.spice"), "rc_mux2fh_1", "x"), Mux2Error);
  EXPECT_THROW(short_header(case_path("spice/garbled.spice"), "rc_mux2fh_1", "x"), Mux2Error);
  EXPECT_THROW(short_header(mux2_schematic, "rc_mux2fh_2", "x"), Mux2Error);
}

TEST(Mux2Probe, HeadersOnTheirOwnSources) {
  const std::string text = probe_headers(mux2_schematic, "rc_mux2fh_1", "rc_mux2fh_1_probed");
  EXPECT_NE(text.find("X\nvheader_channel VPWR probe_header_channel 0\nvheader_body VPB probe_header_body 0\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("\nXMH1 vpwrv SLEEP probe_header_channel probe_header_body sky130_fd_pr__pfet_01v8_hvt w=0.84 "
                      "l=0.25\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("\nXMP3 n0 A0 VPWR VPB"), std::string::npos) << text;
  EXPECT_NE(text.find("\nXMF8 vgndv SLEEP_B VGND VNB"), std::string::npos) << text;
}

TEST(Mux2Probe, ReversedFingerKeepsItsContinuation) {
  const std::string text = probe_headers(case_path("mux2_leak/reversed.spice"), "rc_mux2fh_1", "copy");
  EXPECT_NE(text.find("\nXH1 probe_header_channel SLEEP vpwrv probe_header_body sky130_fd_pr__pfet_01v8_hvt w=0.84\n"
                      "+ l=0.25\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("\nXH2 vpwrv SLEEP probe_header_channel probe_header_body"), std::string::npos) << text;
  EXPECT_THROW(probe_headers(case_path("mux2_leak/no_header.spice"), "rc_mux2fh_1", "x"), Mux2Error);
}

// deck

TEST(Mux2Deck, EveryInstanceOnItsOwnSuppliesInPortOrder) {
  const SpiceSubckt cell = subckt(mux2_schematic, "rc_mux2fh_1");
  const SpiceSubckt kit = subckt(case_path("mux2_leak/kit_mux2.spice"), "sky130_fd_sc_hd__mux2_1");
  const std::string deck = mux2_leak_deck(".lib models tt\n", "title", cell, kit, find_headers(cell));
  EXPECT_NO_THROW(check_one_thread(deck, "deck"));
  EXPECT_EQ(deck.rfind("* title\n.lib models tt\n.option itl1=2000\n", 0), 0u) << deck;
  EXPECT_NE(deck.find("\nxsleep_a01a10s1 hi 0 hi hi 0 0 0 vpb_sleep_a01a10s1 vpwr_sleep_a01a10s1 x_sleep_a01a10s1 "
                      "rc_mux2fh_1\n"),
            std::string::npos)
      << deck;
  EXPECT_NE(deck.find("\nxkit_a00a11s0 0 hi 0 0 0 vpb_kit_a00a11s0 vpwr_kit_a00a11s0 x_kit_a00a11s0 "
                      "sky130_fd_sc_hd__mux2_1\n"),
            std::string::npos);
  EXPECT_NE(deck.find("\nxshorted_a01a10s0 hi 0 0 hi 0 0 0 vpb_shorted_a01a10s0 vpwr_shorted_a01a10s0 "
                      "x_shorted_a01a10s0 rc_mux2fh_1_shorted\n"),
            std::string::npos);
  EXPECT_EQ(deck.find("xshorted_a00"), std::string::npos);
  EXPECT_EQ(deck.find("xprobed_a01a11"), std::string::npos);
  EXPECT_NE(deck.find("\nvpb_probed_a01a10s1 vpb_probed_a01a10s1 0 {vdd}\n"), std::string::npos);
  EXPECT_NE(deck.find("let sleep_a00a10s0_pa = -1e12*(i(vpwr_sleep_a00a10s0) + i(vpb_sleep_a00a10s0))"),
            std::string::npos);
  EXPECT_NE(deck.find("let header_body_a01a10s0_pa = 1e12*i(v.xprobed_a01a10s0.vheader_body)"), std::string::npos);
  EXPECT_NE(deck.find("let rail_a01a10s1_v = v(xprobed_a01a10s1.vpwrv)"), std::string::npos);
  EXPECT_NE(deck.find("print v(x_shorted_a01a10s1) v(xshorted_a01a10s1.sb) v(xshorted_a01a10s1.vpwrv)"),
            std::string::npos)
      << deck;
}

TEST(Mux2Deck, APortTheBenchDoesNotKnowOrLacksFails) {
  const SpiceSubckt cell = subckt(mux2_schematic, "rc_mux2fh_1");
  const SpiceSubckt short_kit = subckt(case_path("mux2_leak/kit_no_s.spice"), "sky130_fd_sc_hd__mux2_1");
  expect_error<Mux2Error>([&] { mux2_leak_deck("", "t", cell, short_kit, find_headers(cell)); },
                          "sky130_fd_sc_hd__mux2_1 has no port S");
  SpiceSubckt extra = cell;
  extra.ports.push_back("VDDH");
  expect_error<Mux2Error>([&] { mux2_leak_deck("", "t", extra, cell, find_headers(cell)); },
                          "port VDDH is not one the bench drives");
}

// reading

TEST(Mux2Read, FiguresOfARealRun) {
  const NgspiceOutput output = parse_ngspice_output(
      read_text(case_path("mux2_crosscheck/run/rc_mux2fh_1/ngspice.out")), "ngspice.log");
  const Mux2Leakage leakage = read_mux2_leakage(output, 1.8);
  EXPECT_EQ(leakage.worst_sleep().state.name(), "a01a10s1");
  EXPECT_NEAR(leakage.worst_sleep().pa, 4.80064, 1e-4);
  EXPECT_EQ(leakage.worst_cut().state.name(), "a01a10s0");
  EXPECT_NEAR(leakage.header_cut_ratio(), 0.257854, 1e-5);
  ASSERT_EQ(leakage.rule_one.size(), 2u);
  const RuleOneCurrents& first = leakage.rule_one.front();
  EXPECT_NEAR(first.rest_pa(), first.sleep_pa - first.header_body_pa - first.header_channel_pa, 1e-12);
  EXPECT_NEAR(first.rail_v, 0.3291, 1e-4);
}

TEST(Mux2Read, WorstStatesInEitherOrder) {
  Printed first;
  first.sleep = {{"a00a10s0", 5.0}, {"a01a11s1", 4.0}};
  first.kit = {{"a00a10s0", 9.0}, {"a01a11s1", 8.0}};
  Printed last;
  last.sleep = {{"a00a10s0", 4.0}, {"a01a11s1", 5.0}};
  last.kit = {{"a00a10s0", 8.0}, {"a01a11s1", 9.0}};
  EXPECT_EQ(first.read().worst_sleep().state.name(), "a00a10s0");
  EXPECT_EQ(last.read().worst_sleep().state.name(), "a01a11s1");
  EXPECT_EQ(first.read().worst_kit().state.name(), "a00a10s0");
  EXPECT_EQ(last.read().worst_kit().state.name(), "a01a11s1");
  EXPECT_DOUBLE_EQ(first.read().leakage_kit_ratio(), 5.0 / 9.0);
  EXPECT_DOUBLE_EQ(last.read().leakage_kit_ratio(), 5.0 / 9.0);
}

TEST(Mux2Read, WorstCutInEitherOrder) {
  // the larger current need not be the larger ratio
  Printed first;
  first.sleep = {{"a01a10s0", 2.0}, {"a01a10s1", 3.0}};
  first.shorted = {{"a01a10s0", 8.0}, {"a01a10s1", 100.0}};
  Printed last;
  last.sleep = {{"a01a10s0", 3.0}, {"a01a10s1", 2.0}};
  last.shorted = {{"a01a10s0", 100.0}, {"a01a10s1", 8.0}};
  EXPECT_EQ(first.read().worst_cut().state.name(), "a01a10s0");
  EXPECT_EQ(last.read().worst_cut().state.name(), "a01a10s1");
  EXPECT_DOUBLE_EQ(first.read().header_cut_ratio(), 0.25);
  EXPECT_DOUBLE_EQ(last.read().header_cut_ratio(), 0.25);
}

TEST(Mux2Read, HeaderCutJustPastItsRow) {
  Printed at;
  at.sleep = {{"a01a10s0", 2.5}};
  at.kit = {{"a00a10s0", 10.0}};
  at.shorted = {{"a01a10s0", 10.0}};
  Printed past = at;
  past.sleep = {{"a01a10s0", 2.501}};
  EXPECT_TRUE(mux2_findings(at.read(), row("mux2_sleep_leakage"), row("mux2_header_cut"), "tt").empty());
  const auto findings = mux2_findings(past.read(), row("mux2_sleep_leakage"), row("mux2_header_cut"), "ss");
  ASSERT_EQ(findings.size(), 1u);
  EXPECT_EQ(findings.front(), "header cut 0.2501 in A0 1, A1 0, S 0, over 0.25");
  // the rows bind tt and ss only
  EXPECT_TRUE(mux2_findings(past.read(), row("mux2_sleep_leakage"), row("mux2_header_cut"), "ff").empty());
}

TEST(Mux2Read, KitRatioJustPastItsRow) {
  Printed at;
  at.sleep = {{"a00a11s0", 4.0}};
  at.kit = {{"a01a11s1", 2.0}};
  Printed past = at;
  past.sleep = {{"a00a11s0", 4.002}};
  EXPECT_TRUE(mux2_findings(at.read(), row("mux2_sleep_leakage"), row("mux2_header_cut"), "tt").empty());
  const auto findings = mux2_findings(past.read(), row("mux2_sleep_leakage"), row("mux2_header_cut"), "tt");
  ASSERT_EQ(findings.size(), 1u);
  EXPECT_EQ(findings.front(), "worst sleep state 2.001 times sky130_fd_sc_hd__mux2_1, over 2");
}

TEST(Mux2Read, MissingRepeatedOrGarbledFigureFails) {
  const std::string good = Printed().text();
  EXPECT_NO_THROW(read_mux2_leakage(parse_ngspice_output(good, "good"), 1.8));

  std::string missing = good;
  missing.erase(missing.find("header_body_a01a10s1_pa"), std::string("header_body_a01a10s1_pa = 0.1\n").size());
  expect_error<NgspiceError>([&] { read_mux2_leakage(parse_ngspice_output(missing, "missing"), 1.8); },
                             "no figure header_body_a01a10s1_pa");

  const std::string repeated = good + "kit_a00a10s1_pa = 1\n";
  expect_error<NgspiceError>([&] { read_mux2_leakage(parse_ngspice_output(repeated, "repeated"), 1.8); },
                             "printed 2 times");

  std::string garbled = good;
  garbled.replace(garbled.find("kit_a00a10s1_pa = 1"), 19, "kit_a00a10s1_pa = 1x");
  EXPECT_THROW(parse_ngspice_output(garbled, "garbled"), NgspiceError);
  EXPECT_THROW(parse_ngspice_output(read_text(case_path("mux2_leak/garbled.out")), "garbled.out"), NgspiceError);
}

TEST(Mux2Read, CurrentNotAboveZeroWrongVddOrDisturbedProbeFails) {
  Printed zero;
  zero.kit = {{"a01a11s0", 0.0}};
  expect_error<Mux2Error>([&] { zero.read(); }, "kit_a01a11s0_pa = 0, not above 0");
  Printed negative;
  negative.shorted = {{"a01a10s1", -3.0}};
  expect_error<Mux2Error>([&] { negative.read(); }, "shorted_a01a10s1_pa = -3, not above 0");

  Printed other_vdd;
  other_vdd.vdd = 1.6;
  expect_error<Mux2Error>([&] { other_vdd.read(); }, "v(vdd) = 1.6, the corner's vdd is 1.8");

  Printed within;
  within.probed = {{"a01a10s0", 1.0099}};
  EXPECT_NO_THROW(within.read());
  Printed disturbed;
  disturbed.probed = {{"a01a10s0", 1.0101}};
  expect_error<Mux2Error>([&] { disturbed.read(); }, "the probed copy draws 1.0101 pA in A0 1, A1 0, S 0");
}

TEST(Mux2Report, DefinesTheCurrentAndPrintsTheFigures) {
  Printed printed;
  printed.sleep = {{"a01a10s0", 2.0}};
  printed.shorted = {{"a01a10s0", 10.0}};
  std::ostringstream out;
  report_mux2_leakage(out, "tt", printed.read());
  const std::string text = out.str();
  EXPECT_NE(text.find("sleep supply current is the current drawn from VPWR and VPB together"), std::string::npos);
  EXPECT_NE(text.find("rc_mux2fh_1 tt Rule 1, A0 1, A1 0, S 0: header channel 0.001 pA from VPWR and body 0.1 pA "
                      "from VPB, 1.899 pA through the rest of the cell, virtual supply at 0.3 V\n"),
            std::string::npos)
      << text;
  const NgspiceOutput figures = parse_ngspice_output(text, "report");
  EXPECT_DOUBLE_EQ(figures.single("header_cut_ratio"), 0.2);
  EXPECT_DOUBLE_EQ(figures.single("leakage_kit_ratio"), 2.0);
  EXPECT_DOUBLE_EQ(figures.single("sleep_worst_pa"), 2.0);
  EXPECT_DOUBLE_EQ(figures.single("kit_worst_pa"), 1.0);
  EXPECT_EQ(figures.values.size(), 4u);
}

// runs

TEST(Mux2Run, MissingGarbledOrHeaderlessNetlistFailsBeforeAnyRun) {
  ScratchFolder folder;
  Mux2Run run;
  run.kit_netlist = case_path("mux2_leak/kit_mux2.spice");
  run.vdd = 1.8;
  run.corner = "tt";
  run.folder = folder / "run";
  for (const auto& [netlist, text] : std::vector<std::pair<std::string, std::string>>{
           {case_path("mux2_leak/missing.spice"), "no netlist"},
           {case_path("spice/garbled.spice"), "garbled.spice"},
           {case_path("mux2_leak/no_header.spice"), "has no header"},
           {case_path("mux2_leak/kit_mux2.spice"), "no subcircuit rc_mux2fh_1"}}) {
    run.netlist = netlist;
    expect_error<Mux2Error>([&] { run_mux2_leak(run); }, text);
  }
  run.netlist = mux2_schematic;
  run.kit_netlist = case_path("mux2_leak/missing.spice");
  expect_error<Mux2Error>([&] { run_mux2_leak(run); }, "no netlist");
  EXPECT_FALSE(fs::exists(folder / "run" / "deck.sp"));
}

// ngspice loads the models and stops at the first device without a model bin
TEST(Mux2Run, FailedNgspiceRunFails) {
  ScratchFolder folder;
  const Corner corner = find_corner(read_corners(limits), "tt");
  Mux2Run run;
  run.netlist = case_path("mux2_leak/no_model_bin.spice");
  run.kit_netlist = case_path("mux2_leak/kit_mux2.spice");
  run.header = corner_header(corner);
  run.corner = corner.name;
  run.vdd = corner.vdd;
  run.folder = folder / "run";
  expect_error<NgspiceError>([&] { run_mux2_leak(run); }, "Error on line");
}

TEST(Mux2Command, OptionsGoTogether) {
  std::string out, err;
  EXPECT_EQ(cli({"mux2-leak", "--netlist", mux2_schematic, "--out", "x"}, out, err), 2);
  EXPECT_NE(err.find("--netlist, --corner and --out go together"), std::string::npos) << err;
  EXPECT_EQ(cli({"mux2-leak", "rc_mux2fh_1"}, out, err), 2);
  EXPECT_NE(err.find("mux2-leak takes no plain arguments"), std::string::npos) << err;
}

// crosscheck

TEST(Mux2Crosscheck, AgreementEdges) {
  EXPECT_TRUE(mux2_figures_agree(105, 100));
  EXPECT_TRUE(mux2_figures_agree(95, 100));
  EXPECT_FALSE(mux2_figures_agree(105.01, 100));
  EXPECT_FALSE(mux2_figures_agree(94.99, 100));
  EXPECT_FALSE(mux2_figures_agree(2.0, 1.0));
  EXPECT_FALSE(mux2_figures_agree(0.5, 1.0));
  EXPECT_FALSE(mux2_figures_agree(0.0, 0.0));
  EXPECT_FALSE(mux2_figures_agree(-1.0, -1.0));
  EXPECT_FALSE(mux2_figures_agree(NAN, 1.0));
}

namespace {

// The stored run of the schematic at tt, copied so a test may change it
struct StoredRun {
  ScratchFolder folder;
  Mux2CrosscheckOptions options;

  StoredRun() {
    // the logs are kept as .out, because the repository keeps no .log files
    fs::copy(case_path("mux2_crosscheck/run"), folder / "run", fs::copy_options::recursive);
    fs::rename(folder / "run" / "rc_mux2fh_1" / "ngspice.out", folder / "run" / "rc_mux2fh_1" / "ngspice.log");
    fs::rename(folder / "run" / "command.out", folder / "run" / "command.log");
    options.run = (folder / "run").string();
    options.netlist = (folder / "run" / "rc_mux2fh_1" / "cell.spice").string();
    options.kit_netlist = case_path("mux2_leak/kit_mux2.spice");
    options.limits = limits;
    options.corner = "tt";
    options.state = "a01a10s0";
    options.out = (folder / "second").string();
  }

  fs::path log() const { return folder / "run" / "rc_mux2fh_1" / "ngspice.log"; }

  // replaces one printed figure of the run's log, and writes the bench log
  // that such a run would have printed
  void set(const std::string& name, double value) {
    std::string text = read_text(log());
    const std::size_t start = text.find("\n" + name + " = ") + 1;
    const std::size_t end = text.find('\n', start);
    std::ostringstream line;
    line << std::setprecision(15) << name << " = " << value;
    text.replace(start, end - start, line.str());
    write_text(log(), text);
    std::ostringstream report;
    report_mux2_leakage(report, "tt", read_mux2_leakage(parse_ngspice_output(text, "log"), 1.8));
    write_text(folder / "run" / "command.log", report.str());
  }
};

NodeVoltages run_voltages(const std::string& version, const std::string& state) {
  const NgspiceOutput output = parse_ngspice_output(
      read_text(case_path("mux2_crosscheck/run/rc_mux2fh_1/ngspice.out")), "ngspice.log");
  return instance_voltages(output, subckt(mux2_schematic, "rc_mux2fh_1"), version, mux2_state(state), 1.8);
}

std::vector<std::string> cut_names(const std::vector<CutDevice>& cut) {
  std::vector<std::string> names;
  for (const CutDevice& element : cut) names.push_back(element.device->name);
  return names;
}

}  // namespace

TEST(Mux2Cut, WithTheHeaderOnlyVpwrAndVpb) {
  const SpiceSubckt cell = subckt(mux2_schematic, "rc_mux2fh_1");
  const auto cut = supply_cut(cell, run_voltages("sleep", "a01a10s0"), 1.8, false);
  // every pfet through its body, the A0 pfet and the headers through VPWR too
  EXPECT_EQ(cut_names(cut), (std::vector<std::string>{"XMP1", "XMP2", "XMP3", "XMP4", "XMP5", "XMP6", "XMH1", "XMH2",
                                                      "XMH3", "XMH4", "XMH5", "XMH6"}));
  for (const CutDevice& element : cut) {
    EXPECT_EQ(element.header, element.device->name.rfind("XMH", 0) == 0) << element.device->name;
    EXPECT_TRUE(element.supply_side[3]) << element.device->name;
    EXPECT_FALSE(element.supply_side[1]) << element.device->name;
  }
  EXPECT_TRUE(cut[6].supply_side[2]);
  EXPECT_FALSE(cut[6].supply_side[0]);
}

TEST(Mux2Cut, ShortedTakesInWhatTheOnPfetsJoin) {
  const SpiceSubckt cell = subckt(mux2_schematic, "rc_mux2fh_1");
  const auto cut = supply_cut(cell, run_voltages("shorted", "a01a10s0"), 1.8, true);
  EXPECT_EQ(cut_names(cut), (std::vector<std::string>{"XMP1", "XMN1", "XMP2", "XMN2", "XMP3", "XMN4", "XMP4", "XMN5",
                                                      "XMP5", "XMP6", "XMN6"}));
  // n1 is on the supply side, m is not
  EXPECT_TRUE(cut[5].supply_side[2]);
  EXPECT_FALSE(cut[5].supply_side[0]);
}

TEST(Mux2Cut, NotClearlyOffOrGroundOnTheSupplySideFails) {
  const SpiceSubckt cell = subckt(mux2_schematic, "rc_mux2fh_1");
  NodeVoltages volts = run_voltages("shorted", "a01a10s0");
  volts["s"] = 0.6;
  expect_error<CrosscheckError>([&] { supply_cut(cell, volts, 1.8, true); },
                                "XMN1 crosses the supply cut with 0.5311 V of overdrive");

  SpiceSubckt grounded = cell;
  SpiceDevice tie;
  tie.kind = 'R';
  tie.name = "RTIE";
  tie.nodes = {"VGND", "vpwrv"};
  grounded.devices.push_back(tie);
  expect_error<CrosscheckError>([&] { supply_cut(grounded, run_voltages("shorted", "a01a10s0"), 1.8, true); },
                                "VGND is on the supply side");

  const NgspiceOutput output = parse_ngspice_output("v(x_sleep_a01a10s0) = 1\n", "short");
  expect_error<NgspiceError>([&] { instance_voltages(output, cell, "sleep", mux2_state("a01a10s0"), 1.8); },
                             "no figure v(xsleep_a01a10s0.sb)");
}

TEST(Mux2Cut, CurrentsBySideAndTerminal) {
  const SpiceSubckt cell = subckt(mux2_schematic, "rc_mux2fh_1");
  const auto cut = supply_cut(cell, run_voltages("sleep", "a01a10s0"), 1.8, false);
  const std::string deck = cut_elements(cut, "e") + cut_print(cut, "e");
  EXPECT_NE(deck.find("\nxe_6 ne_6_d ne_6_g ne_6_s ne_6_b sky130_fd_pr__pfet_01v8_hvt l=0.25 w=0.84\n"),
            std::string::npos)
      << deck;
  EXPECT_NE(deck.find("\nve_6_s ne_6_s 0 1.8\n"), std::string::npos);
  EXPECT_NE(deck.find("let e_6_b = -1e12*i(ve_6_b)\n"), std::string::npos);
  EXPECT_EQ(deck.find("e_6_d ="), std::string::npos);

  std::ostringstream printed;
  for (std::size_t k = 0; k < cut.size(); ++k) {
    for (const char* terminal : {"d", "s", "b"}) {
      const std::size_t t = std::string("dgsb").find(terminal[0]);
      if (cut[k].supply_side[t]) printed << "e_" << k << "_" << terminal << " = " << (k + 1) * (t == 3 ? 10 : 1) << "\n";
    }
  }
  const CutCurrents currents = cut_currents(parse_ngspice_output(printed.str(), "second"), cut, "e");
  // bodies 10 to 120 a device, the A0 pfet's and the headers' VPWR terminals 3 and 7 to 12
  EXPECT_DOUBLE_EQ(currents.header_body_pa, 10.0 * (7 + 8 + 9 + 10 + 11 + 12));
  EXPECT_DOUBLE_EQ(currents.header_channel_pa, 7 + 8 + 9 + 10 + 11 + 12);
  EXPECT_DOUBLE_EQ(currents.supply_pa, 10.0 * 78 + 3 + 57);
}

TEST(Mux2Crosscheck, StoredRunPasses) {
  StoredRun stored;
  std::ostringstream out;
  EXPECT_TRUE(run_mux2_crosscheck(stored.options, out)) << out.str();
  EXPECT_NE(out.str().find("header shorted, supply side VPB, VPWR, X, n1, sb, vpwrv, 11 devices across"),
            std::string::npos)
      << out.str();
}

// Each comparison stands alone, so one run of the second deck serves both faults
TEST(Mux2Crosscheck, DoubledShortedCurrentOrSwappedHeaderCurrentsFail) {
  StoredRun stored;
  const NgspiceOutput output = parse_ngspice_output(read_text(stored.log()), "log");
  const double channel = output.single("header_channel_a01a10s0_pa");
  const double body = output.single("header_body_a01a10s0_pa");
  stored.set("shorted_a01a10s0_pa", 2 * output.single("shorted_a01a10s0_pa"));
  stored.set("header_channel_a01a10s0_pa", body);
  stored.set("header_body_a01a10s0_pa", channel);
  std::ostringstream out;
  EXPECT_FALSE(run_mux2_crosscheck(stored.options, out)) << out.str();
  const std::string text = out.str();
  EXPECT_NE(text.find("sleep supply current, header shorted: bench 6.3131 pA, second 3.1566 pA, more than 5% apart"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("header channel current: bench 0.10984 pA, second 0.00031745 pA, more than 5% apart"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("header body current: bench 0.00031398 pA, second 0.10972 pA, more than 5% apart"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("sleep supply current: bench 0.81393 pA, second 0.81334 pA\n"), std::string::npos) << text;
}

TEST(Mux2Crosscheck, PrintedFigureThatDisagreesFails) {
  StoredRun stored;
  std::string text = read_text(stored.folder / "run" / "command.log");
  text.replace(text.find("header_cut_ratio = 0.257854"), 27, "header_cut_ratio = 0.2");
  write_text(stored.folder / "run" / "command.log", text);
  std::ostringstream out;
  expect_error<CrosscheckError>([&] { run_mux2_crosscheck(stored.options, out); },
                                "header_cut_ratio = 0.2, but the run's states give 0.25785");
}

TEST(Mux2Crosscheck, RunOfOtherNetlistsOrNoneFails) {
  {
    StoredRun stored;
    stored.options.netlist = case_path("mux2_leak/reversed.spice");
    std::ostringstream out;
    expect_error<CrosscheckError>([&] { run_mux2_crosscheck(stored.options, out); }, "rc_mux2fh_1 differs from");
  }
  {
    StoredRun stored;
    write_text(stored.folder / "run" / "rc_mux2fh_1" / "shorted.spice",
               probe_headers(stored.options.netlist, "rc_mux2fh_1", "rc_mux2fh_1_shorted"));
    std::ostringstream out;
    expect_error<CrosscheckError>([&] { run_mux2_crosscheck(stored.options, out); },
                                  "not the netlist with its header shorted");
  }
  {
    StoredRun stored;
    fs::remove(stored.folder / "run" / "rc_mux2fh_1" / "ngspice.done");
    std::ostringstream out;
    expect_error<NgspiceError>([&] { run_mux2_crosscheck(stored.options, out); }, "the run did not finish");
  }
  {
    StoredRun stored;
    stored.options.corner = "ss";
    std::ostringstream out;
    expect_error<CrosscheckError>([&] { run_mux2_crosscheck(stored.options, out); },
                                  "analysis at 25 C, corner ss is at 100 C");
  }
  {
    StoredRun stored;
    stored.options.state = "a00a10s0";
    std::ostringstream out;
    expect_error<CrosscheckError>([&] { run_mux2_crosscheck(stored.options, out); }, "not a Rule 1 state");
  }
  {
    StoredRun stored;
    stored.options.run = (stored.folder / "none").string();
    std::ostringstream out;
    EXPECT_THROW(run_mux2_crosscheck(stored.options, out), std::runtime_error);
  }
}
