#include "benches/parity_chain.h"

#include <cmath>
#include <sstream>

#include "benches/footer.h"
#include "spice/spice.h"

namespace rungclamp {

namespace {

constexpr double first_edge_ps = 1000;
constexpr double largest_step_ps = 5;
const char* const versions[] = {"footed", "shorted"};
const char* const edges[] = {"rise", "fall"};

double ramp_ps(const ChainSetup& setup) { return setup.slew_ps / 0.6; }

// node k of a chain: the input for 0, stage k's output, and the load gate's output for stages + 1
std::string node(const std::string& version, std::size_t k) { return k == 0 ? "in" : version + std::to_string(k); }

std::string figure(const std::string& version, const std::string& edge, const std::string& what) {
  return version + "_" + edge + "_" + what;
}

std::string instance(const SpiceSubckt& subckt, const std::string& netlist, const std::string& version, std::size_t k,
                     const std::string& model) {
  std::string line = "X" + version + std::to_string(k);
  for (const std::string& port : subckt.ports) {
    const std::string name = lowercase(port);
    if (name == "a") line += " " + node(version, k - 1);
    else if (name == "x") line += " " + node(version, k);
    else if (name == "b" || name == "vgnd" || name == "vnb") line += " 0";
    else if (name == "sleep_b") line += " awake";
    else if (name == "vpwr" || name == "vpb") line += " vdd";
    else throw ParityChainError(netlist + ": port " + port + " of " + subckt.name + " is not one the chain connects");
  }
  return line + " " + model + "\n";
}

double sum(const std::vector<double>& values) {
  double total = 0;
  for (double value : values) total += value;
  return total;
}

double read(const NgspiceOutput& output, const std::string& name) {
  try {
    return output.single(name);
  } catch (const NgspiceError& error) {
    throw ParityChainError(error.what());
  }
}

}  // namespace

void check_chain_logic(const CellLogic& logic) {
  const bool pins = logic.inputs == std::vector<std::string>{"A", "B", "SLEEP_B"} && logic.outputs.size() == 1 &&
                    logic.outputs.front().pin == "X";
  auto level = [&](bool a) { return logic.level(logic.outputs.front(), {{"A", a}, {"B", false}, {"SLEEP_B", true}}); };
  if (!pins || level(false) != Level::low || level(true) != Level::high) {
    throw ParityChainError(logic.name + ": the parity chain takes a cell whose X follows A with B low and SLEEP_B high");
  }
}

double chain_window_ps(const ChainSetup& setup) {
  return 2000 + ramp_ps(setup) + 600 * static_cast<double>(setup.stages);
}

std::string parity_chain_deck(const std::string& netlist_path, const std::string& cell, const Corner& corner,
                              const ChainSetup& setup) {
  if (setup.stages == 0) throw ParityChainError("a chain needs at least one stage");
  SpiceNetlist netlist;
  try {
    netlist = read_spice(netlist_path);
  } catch (const SpiceError& error) {
    throw ParityChainError(error.what());
  }
  const SpiceSubckt* subckt = netlist.find_subckt(cell);
  if (subckt == nullptr) throw ParityChainError(netlist_path + ": no subcircuit " + cell);
  const std::string reference = cell + "_shorted";

  const double ramp = ramp_ps(setup);
  const double window = chain_window_ps(setup);
  const double second_edge = first_edge_ps + window;
  const double stop = second_edge + window;
  const double half = corner.vdd / 2;

  std::ostringstream deck;
  deck << "* parity chain of " << setup.stages << " " << cell << " at " << corner.name << ", " << setup.slew_ps
       << " ps input, footed and shorted\n"
       << corner_header(corner) << ".include " << std::filesystem::absolute(netlist_path).string() << "\n"
       << short_sleep_devices(netlist_path, cell, reference) << "Vdd vdd 0 {vdd}\nVawake awake 0 {vdd}\n"
       << "Vin in 0 pwl(0 0 " << deck_number(first_edge_ps) << "p 0 " << deck_number(first_edge_ps + ramp) << "p {vdd} "
       << deck_number(second_edge) << "p {vdd} " << deck_number(second_edge + ramp) << "p 0)\n";

  // the last gate is the load, as the next gate of the tree would be
  for (const std::string version : versions) {
    deck << "* " << version << "\n";
    for (std::size_t k = 1; k <= setup.stages + 1; ++k) {
      deck << instance(*subckt, netlist_path, version, k, version == std::string("footed") ? cell : reference);
    }
  }

  // Every output starts low with the input. Without these, the operating point
  // of the chain with low gmin needs true gmin stepping, and its warning fails
  // the run.
  for (const std::string version : versions) {
    for (std::size_t k = 1; k <= setup.stages + 1; ++k) deck << ".nodeset v(" << node(version, k) << ")=0\n";
  }

  // A largest step of 5 ps instead of the characteriser's fiftieth of the ramp
  // halves the run. At 10 ps the chain delays moved by under 0.1%.
  deck << control_block() << "tran " << deck_number(std::max(1.0, ramp / 50)) << "p " << deck_number(stop) << "p 0 "
       << deck_number(largest_step_ps) << "p\n";
  for (const std::string edge : edges) {
    const double begin = edge == "rise" ? first_edge_ps : second_edge;
    const double end = begin + window;
    const std::string sense = edge + "=1";
    deck << "meas tran in_" << edge << " when v(in)=" << deck_number(half) << " " << sense << "\n";
    for (const std::string version : versions) {
      for (std::size_t k = 1; k <= setup.stages; ++k) {
        deck << "meas tran " << figure(version, edge, std::to_string(k)) << " when v(" << node(version, k)
             << ")=" << deck_number(half) << " td=" << deck_number(begin) << "p " << sense << "\n";
      }
      for (std::size_t k = 1; k <= setup.stages + 1; ++k) {
        deck << "meas tran " << figure(version, edge, "settled_" + std::to_string(k)) << " find v(" << node(version, k)
             << ") at=" << deck_number(end - 1) << "p\n";
      }
    }
    const std::string last = node("footed", setup.stages);
    deck << "meas tran " << figure("footed", edge, "t20") << " when v(" << last << ")=" << deck_number(0.2 * corner.vdd)
         << " td=" << deck_number(begin) << "p " << sense << "\n"
         << "meas tran " << figure("footed", edge, "t80") << " when v(" << last << ")=" << deck_number(0.8 * corner.vdd)
         << " td=" << deck_number(begin) << "p " << sense << "\n";
  }
  deck << ".endc\n.end\n";
  return deck.str();
}

double ChainEdge::footed_total() const { return sum(footed); }
double ChainEdge::shorted_total() const { return sum(shorted); }

const ChainEdge& ChainPenalty::slowest() const {
  if (edges.empty()) throw ParityChainError("no chain edge measured");
  const ChainEdge* worst = nullptr;
  for (const ChainEdge& edge : edges) {
    if (edge.footed.empty() || edge.footed.size() != edges.front().footed.size() ||
        edge.shorted.size() != edge.footed.size()) {
      throw ParityChainError("input " + edge.edge + ": chains of different lengths");
    }
    for (std::size_t k = 0; k < edge.footed.size(); ++k) {
      if (!(edge.footed[k] > 0) || !(edge.shorted[k] > 0)) {
        throw ParityChainError("input " + edge.edge + ": stage " + std::to_string(k + 1) + " delay not positive");
      }
    }
    if (worst == nullptr || edge.penalty_pct() > worst->penalty_pct()) worst = &edge;
  }
  return *worst;
}

double ChainPenalty::mean_pct() const {
  slowest();
  double total = 0;
  for (const ChainEdge& edge : edges) total += edge.penalty_pct();
  return total / static_cast<double>(edges.size());
}

ChainPenalty read_parity_chain(const NgspiceOutput& output, const ChainSetup& setup, double vdd) {
  ChainPenalty penalty;
  for (const std::string edge : edges) {
    ChainEdge measured;
    measured.edge = edge;
    const double input = read(output, "in_" + edge);
    for (const std::string version : versions) {
      std::vector<double>& stages = version == std::string("footed") ? measured.footed : measured.shorted;
      double previous = input;
      for (std::size_t k = 1; k <= setup.stages; ++k) {
        const double crossing = read(output, figure(version, edge, std::to_string(k)));
        if (!(crossing > previous)) {
          throw ParityChainError(output.source + ": " + version + " stage " + std::to_string(k) + " crossed 50% before its input on the " + edge);
        }
        stages.push_back(crossing - previous);
        previous = crossing;
      }
      // every node, the load gate's output too, must have reached its new rail
      const double rail = edge == "rise" ? vdd : 0;
      for (std::size_t k = 1; k <= setup.stages + 1; ++k) {
        const double level = read(output, figure(version, edge, "settled_" + std::to_string(k)));
        if (std::fabs(level - rail) > 0.1 * vdd) {
          throw ParityChainError(output.source + ": " + version + " node " + node(version, k) + " at " +
                                 deck_number(level) + " V at the end of the " + edge + " window, not within 10% of " +
                                 deck_number(rail) + " V");
        }
      }
    }
    measured.footed_transition = read(output, figure("footed", edge, "t80")) - read(output, figure("footed", edge, "t20"));
    if (edge == "fall") measured.footed_transition = -measured.footed_transition;
    if (!(measured.footed_transition > 0)) {
      throw ParityChainError(output.source + ": the last footed stage's " + edge + " transition is not positive");
    }
    penalty.edges.push_back(measured);
  }
  penalty.slowest();
  return penalty;
}

std::vector<std::string> chain_findings(const ChainPenalty& penalty, double max_slowest_pct, double max_mean_pct) {
  std::vector<std::string> findings;
  const ChainEdge& slowest = penalty.slowest();
  if (slowest.penalty_pct() > max_slowest_pct) {
    findings.push_back("chain penalty on the input " + slowest.edge + " " + deck_number(slowest.penalty_pct()) +
                       "% over " + deck_number(max_slowest_pct) + "%");
  }
  if (penalty.mean_pct() > max_mean_pct) {
    findings.push_back("mean chain penalty " + deck_number(penalty.mean_pct()) + "% over " + deck_number(max_mean_pct) +
                       "%");
  }
  return findings;
}

ChainPenalty run_parity_chain(const std::string& netlist_path, const std::string& cell, const Corner& corner,
                              const ChainSetup& setup, const std::filesystem::path& folder) {
  if (!std::filesystem::is_regular_file(netlist_path)) throw ParityChainError(netlist_path + ": no netlist");
  return read_parity_chain(run_ngspice(folder, parity_chain_deck(netlist_path, cell, corner, setup)), setup, corner.vdd);
}

}  // namespace rungclamp
