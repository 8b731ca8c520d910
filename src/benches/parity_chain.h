#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/corners.h"
#include "characterise/logic.h"
#include "characterise/ngspice.h"

namespace rungclamp {

class ParityChainError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// The critical path of a parity tree with every second input at 0, after
// "A Leakage Reduction Methodology for Distributed MTCMOS" (Section II, Fig.
// 3): `stages` XOR gates in a chain, each B at 0 and SLEEP_B high, driven by
// an ideal ramp and loaded at the end by the A input of one more gate.
struct ChainSetup {
  double slew_ps = 53;  // input edge, 20% to 80%
  std::size_t stages = 8;
};

// Throws ParityChainError unless the output follows A with B low and SLEEP_B high
void check_chain_logic(const CellLogic& logic);

// Time given to each edge of the input pulse: 2 ns plus the ramp plus 250 ps a stage
double chain_window_ps(const ChainSetup& setup);

// One deck with the chain of `cell` and the same chain of its copy with every
// sleep device shorted (short_sleep_devices), both on one input source that
// rises and then falls.
std::string parity_chain_deck(const std::string& netlist_path, const std::string& cell, const Corner& corner,
                              const ChainSetup& setup);

// One edge of the input pulse through both chains. Stage k runs from its
// input's 50% crossing to its output's, in s.
struct ChainEdge {
  std::string edge;  // rise or fall, of the input and of every node
  std::vector<double> footed;
  std::vector<double> shorted;
  double footed_transition = 0;  // 20% to 80% at the last stage's output, footed chain

  double footed_total() const;
  double shorted_total() const;
  double penalty_pct() const { return (footed_total() / shorted_total() - 1) * 100; }
  double stage_penalty_pct(std::size_t stage) const { return (footed.at(stage) / shorted.at(stage) - 1) * 100; }
};

struct ChainPenalty {
  std::vector<ChainEdge> edges;

  // The edge of the largest penalty, the first of equal ones (the slowest
  // transition), and the mean over the edges. Each throws ParityChainError on
  // no edges, chains of other lengths or a delay that is not positive.
  const ChainEdge& slowest() const;
  double mean_pct() const;
};

// Reads what a parity_chain_deck run printed. Throws ParityChainError for a
// missing figure, a node that crossed before the one driving it, or a node
// not within 10% of its new rail at the end of its window.
ChainPenalty read_parity_chain(const NgspiceOutput& output, const ChainSetup& setup, double vdd);

// Findings when the slowest or the mean penalty is over its limit (in %)
std::vector<std::string> chain_findings(const ChainPenalty& penalty, double max_slowest_pct, double max_mean_pct);

ChainPenalty run_parity_chain(const std::string& netlist_path, const std::string& cell, const Corner& corner,
                              const ChainSetup& setup, const std::filesystem::path& folder);

}  // namespace rungclamp
