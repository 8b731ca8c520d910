#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "spice/spice.h"

using namespace rungclamp;

namespace {

std::string source(const std::string& path) { return std::string(RUNGCLAMP_SOURCE_DIR) + "/" + path; }

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

bool is_sleep(const std::string& node) { return lower(node) == "sleep_b" || lower(node) == "sleep"; }

// Data inputs of a cell: ports that are no supply, well, sleep control or output
std::vector<std::string> data_inputs(const SpiceSubckt& cell) {
  std::vector<std::string> inputs;
  for (const std::string& port : cell.ports) {
    const std::string name = lower(port);
    if (name == "vpwr" || name == "vgnd" || name == "vpb" || name == "vnb" || is_sleep(name) || name == "y" ||
        name == "x") {
      continue;
    }
    inputs.push_back(name);
  }
  return inputs;
}

// State names as the bench spells them: a0, a1, or a0b1 for two inputs
std::vector<std::string> states(const std::vector<std::string>& inputs) {
  std::vector<std::string> names;
  for (unsigned code = 0; code < (1u << inputs.size()); ++code) {
    std::string name;
    for (std::size_t i = 0; i < inputs.size(); ++i) {
      const unsigned bit = (code >> (inputs.size() - 1 - i)) & 1u;
      name += inputs[i] + std::to_string(bit);
    }
    names.push_back(name);
  }
  return names;
}

// What a deck lacks for one cell: each state asleep and awake, and the figures
std::vector<std::string> missing_lines(const std::string& deck, const SpiceSubckt& cell) {
  std::vector<std::string> missing;
  const std::string name = lower(cell.name);
  for (const std::string mode : {"sleep", "awake"}) {
    for (const std::string& state : states(data_inputs(cell))) {
      for (const std::string& wanted : {"\nx" + name + "_" + mode + "_" + state + " ",
                                        "\nlet " + name + "_" + mode + "_" + state + "_pw = "}) {
        if (deck.find(wanted) == std::string::npos) missing.push_back(wanted.substr(1));
      }
    }
    for (const std::string figure : {"worst", "mean"}) {
      const std::string wanted = "let " + name + "_" + mode + "_" + figure + "_pw = ";
      if (deck.find(wanted) == std::string::npos) missing.push_back(wanted);
    }
  }
  return missing;
}

std::string text_of(const std::string& path) {
  std::ifstream input(path);
  std::stringstream text;
  text << input.rdbuf();
  return lower(text.str());
}

bool has_sleep_device(const SpiceSubckt& cell) {
  for (const auto& device : cell.devices) {
    if ((device.kind == 'X' || device.kind == 'M') && device.nodes.size() == 4 && is_sleep(device.nodes[1])) return true;
  }
  return false;
}

}  // namespace

TEST(LeakageBench, EveryCellWithASleepDeviceHasEveryState) {
  namespace fs = std::filesystem;
  const std::string deck = text_of(source("benches/leakage.sp"));
  ASSERT_FALSE(deck.empty());

  int gated = 0;
  for (const auto& folder : fs::directory_iterator(source("cells"))) {
    for (const auto& file : fs::directory_iterator(folder.path())) {
      if (file.path().extension() != ".spice") continue;
      for (const auto& cell : read_spice(file.path().string()).subckts) {
        if (!has_sleep_device(cell)) continue;
        ++gated;
        const auto missing = missing_lines(deck, cell);
        std::string text;
        for (const auto& line : missing) text += "  " + line + "\n";
        EXPECT_TRUE(missing.empty()) << cell.name << " lacks in bench leakage:\n" << text;
      }
    }
  }
  EXPECT_GT(gated, 0);
}

// A cell with both SLEEP and SLEEP_B takes only legal pairs: SLEEP high and
// SLEEP_B low asleep, the other way round awake
TEST(LeakageBench, BothSleepPinsAreAlwaysALegalPair) {
  namespace fs = std::filesystem;
  const std::string deck = text_of(source("benches/leakage.sp"));
  int checked = 0;
  for (const auto& folder : fs::directory_iterator(source("cells"))) {
    for (const auto& file : fs::directory_iterator(folder.path())) {
      if (file.path().extension() != ".spice") continue;
      for (const auto& cell : read_spice(file.path().string()).subckts) {
        std::size_t sleep = cell.ports.size(), sleep_b = cell.ports.size();
        for (std::size_t i = 0; i < cell.ports.size(); ++i) {
          if (lower(cell.ports[i]) == "sleep") sleep = i;
          if (lower(cell.ports[i]) == "sleep_b") sleep_b = i;
        }
        if (sleep == cell.ports.size() || sleep_b == cell.ports.size()) continue;

        const std::string name = lower(cell.name);
        std::istringstream lines(deck);
        for (std::string line; std::getline(lines, line);) {
          std::istringstream words(line);
          std::string instance;
          words >> instance;
          const bool asleep = instance.rfind("x" + name + "_sleep_", 0) == 0;
          if (!asleep && instance.rfind("x" + name + "_awake_", 0) != 0) continue;
          std::vector<std::string> nodes;
          for (std::string word; words >> word;) nodes.push_back(word);
          ASSERT_EQ(nodes.size(), cell.ports.size() + 1) << line;
          EXPECT_EQ(nodes[sleep], asleep ? "hi" : "0") << line;
          EXPECT_EQ(nodes[sleep_b], asleep ? "0" : "hi") << line;
          ++checked;
        }
      }
    }
  }
  EXPECT_GT(checked, 0);
}

TEST(LeakageBench, ACellMissingAStateIsFound) {
  const SpiceNetlist netlist = read_spice(source("tests/cases/footer/two_inputs.spice"));
  const SpiceSubckt& cell = netlist.subckts.front();
  EXPECT_EQ(states(data_inputs(cell)), (std::vector<std::string>{"a0b0", "a0b1", "a1b0", "a1b1"}));

  const std::string deck = text_of(source("tests/cases/leakage/one_state_missing.sp"));
  const auto missing = missing_lines(deck, cell);
  ASSERT_EQ(missing.size(), 2u);
  EXPECT_EQ(missing[0], "xtwo_inputs_awake_a1b1 ");
  EXPECT_EQ(missing[1], "let two_inputs_awake_a1b1_pw = ");
}
