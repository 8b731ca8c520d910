#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "spice/spice.h"

using namespace rungclamp;

namespace {

std::string spice_case(const std::string& name) {
  return std::string(RUNGCLAMP_SOURCE_DIR) + "/tests/cases/spice/" + name;
}

void expect_error(const std::string& name, const std::string& where, const std::string& text) {
  SCOPED_TRACE(name);
  try {
    read_spice(spice_case(name));
    ADD_FAILURE() << "no error";
  } catch (const SpiceError& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find(name + where), std::string::npos) << message;
    EXPECT_NE(message.find(text), std::string::npos) << message;
  }
}

}  // namespace

TEST(SpiceNumber, ReadsSuffixesAndUnits) {
  const std::pair<const char*, double> cases[] = {
      {"0.65", 0.65},   {"650n", 650e-9}, {"0.65u", 0.65e-6}, {"6.5e-7", 6.5e-7}, {"6.5E-7", 6.5e-7},
      {"1meg", 1e6},    {"1MEG", 1e6},    {"1M", 1e-3},       {"1mil", 25.4e-6}, {"2.5k", 2.5e3},
      {"1t", 1e12},     {"1g", 1e9},      {"3f", 3e-15},      {"1p", 1e-12},     {"1a", 1e-18},
      {"0.65um", 0.65e-6}, {"10v", 10},   {".5", 0.5},        {"-1.5", -1.5},    {"1MEGohm", 1e6},
  };
  for (const auto& [text, expected] : cases) {
    const auto value = parse_spice_number(text);
    ASSERT_TRUE(value) << text;
    EXPECT_NEAR(*value, expected, std::fabs(expected) * 1e-12) << text;
  }
}

TEST(SpiceNumber, RejectsGarbage) {
  for (const char* text : {"", "abc", "u", ".", "-", "1e", "1e+", "0.6.5", "1..2", "1u5", "1k-", "1e999", "w"}) {
    EXPECT_FALSE(parse_spice_number(text)) << text;
  }
}

TEST(SpiceNumber, LengthsInNanometres) {
  for (double value : {0.65, 650e-9, 0.65e-6, 6.5e-7}) EXPECT_NEAR(spice_length_nm(value), 650.0, 1e-6) << value;
}

TEST(SpiceReader, ReadsSyntaxCase) {
  const SpiceNetlist netlist = read_spice(spice_case("syntax.spice"));
  ASSERT_EQ(netlist.subckts.size(), 1u);
  EXPECT_TRUE(netlist.devices.empty());
  ASSERT_EQ(netlist.comments.size(), 2u);
  EXPECT_EQ(netlist.comments[1].line, 5);

  const SpiceSubckt& top = netlist.subckts[0];
  EXPECT_EQ(top.name, "top");
  EXPECT_EQ(top.ports, (std::vector<std::string>{"A", "B", "Y", "VDD", "VSS"}));
  ASSERT_EQ(top.devices.size(), 6u);

  const SpiceDevice& xm2 = top.devices[1];
  EXPECT_EQ(xm2.kind, 'X');
  EXPECT_EQ(xm2.line, 4);
  EXPECT_EQ(xm2.nodes, (std::vector<std::string>{"Y", "A", "VDD", "VDD"}));
  EXPECT_EQ(xm2.model, "sky130_fd_pr__pfet_01v8");

  // one width in each of the four forms
  for (int i = 0; i < 4; ++i) {
    const SpiceDevice& device = top.devices[i];
    ASSERT_TRUE(device.width_nm && device.length_nm) << device.name;
    EXPECT_NEAR(*device.width_nm, 650.0, 1e-6) << device.name;
    EXPECT_NEAR(*device.length_nm, 150.0, 1e-6) << device.name;
  }
  EXPECT_EQ(top.devices[2].kind, 'M');
  EXPECT_EQ(top.devices[2].model, "nmos");
  EXPECT_EQ(top.devices[3].params.at("nf"), 1.0);

  EXPECT_EQ(top.devices[4].kind, 'R');
  EXPECT_NEAR(top.devices[4].value, 1.5e3, 1e-9);
  EXPECT_EQ(top.devices[5].kind, 'C');
  EXPECT_EQ(top.devices[5].nodes, (std::vector<std::string>{"Y", "VSS"}));
  EXPECT_NEAR(top.devices[5].value, 2e-15, 1e-27);
}

TEST(SpiceReader, FailsWithFileAndLine) {
  expect_error("garbled.spice", ":3:", "cannot parse");
  expect_error("include.spice", ":2:", ".include is not allowed");
  expect_error("lib.spice", ":2:", ".lib is not allowed");
  expect_error("few_nodes_m.spice", ":3:", "too few nodes");
  expect_error("few_nodes_r.spice", ":3:", "two nodes and a value");
  expect_error("few_nodes_x.spice", ":6:", "X1 connects 1, subcircuit inner has 2");
  expect_error("bad_number.spice", ":4:", "bad number 0.6.5");
  expect_error("orphan_continuation.spice", ":2:", "continuation");
  expect_error("open_subckt.spice", ":2:", "no .ends");
  expect_error("after_end.spice", ":6:", "after .end");
}

TEST(SpiceReader, FailsOnEmptyOrMissingFile) {
  expect_error("empty.spice", ":", "empty");
  expect_error("missing.spice", ":", "cannot open");
}

TEST(SpiceDevices, TransistorsByModelAndSleepDevicesByGate) {
  auto device = [](char kind, std::vector<std::string> nodes, const std::string& model) {
    SpiceDevice element;
    element.kind = kind;
    element.nodes = std::move(nodes);
    element.model = model;
    return element;
  };
  const SpiceDevice footer = device('X', {"vgndv", "SLEEP_B", "VGND", "VNB"}, "sky130_fd_pr__nfet_01v8");
  const SpiceDevice header = device('X', {"vpwrv", "sleep", "VPWR", "VPB"}, "sky130_fd_pr__pfet_01v8_hvt");
  const SpiceDevice clamp = device('X', {"X", "SLEEP_B", "VPWR", "VPB"}, "sky130_fd_pr__pfet_01v8");
  const SpiceDevice three_nodes = device('X', {"a", "b", "c"}, "sky130_fd_pr__nfet_01v8");
  const SpiceDevice resistor = device('R', {"a", "b"}, "");
  EXPECT_TRUE(is_nfet(footer));
  EXPECT_FALSE(is_pfet(footer));
  EXPECT_TRUE(is_pfet(header));
  EXPECT_TRUE(is_sleep_device(footer));
  EXPECT_TRUE(is_sleep_device(header));
  // on while asleep, so logic
  EXPECT_FALSE(is_sleep_device(clamp));
  EXPECT_FALSE(is_mos(three_nodes));
  EXPECT_FALSE(is_sleep_device(three_nodes));
  EXPECT_FALSE(is_mos(resistor));
}
