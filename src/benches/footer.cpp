#include "benches/footer.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>

#include "spice/spice.h"

namespace rungclamp {

namespace {

const SpiceSubckt& find_cell(const SpiceNetlist& netlist, const std::string& cell) {
  for (const auto& subckt : netlist.subckts) {
    if (same_name(subckt.name, cell)) return subckt;
  }
  throw FooterError(netlist.file + ": no subcircuit " + cell);
}

SpiceNetlist read_netlist(const std::string& path) {
  try {
    return read_spice(path);
  } catch (const SpiceError& error) {
    throw FooterError(error.what());
  }
}

}  // namespace

std::string short_sleep_devices(const std::string& netlist_path, const std::string& cell, const std::string& renamed) {
  const SpiceNetlist netlist = read_netlist(netlist_path);
  const SpiceSubckt& subckt = find_cell(netlist, cell);

  // first line of each sleep device, with the resistor that replaces it
  std::map<int, std::string> replaced;
  for (const auto& device : subckt.devices) {
    if (!is_sleep_device(device)) continue;
    replaced[device.line] = "R" + device.name + " " + device.nodes[0] + " " + device.nodes[2] + " 1m";
  }
  if (replaced.empty()) throw FooterError(netlist_path + ": " + cell + " has no sleep device (an nfet gated by SLEEP_B or a pfet gated by SLEEP)");
  try {
    return rewrite_subckt(netlist_path, subckt, renamed, replaced);
  } catch (const SpiceError& error) {
    throw FooterError(error.what());
  }
}

std::string PointEdge::measure() const {
  std::string name;
  if (!side.empty()) {
    name = lowercase(pin) + "_";
    for (const auto& [held, high] : side) name += lowercase(held) + (high ? "1_" : "0_");
  }
  return name + (input_rises ? "rise" : "fall");
}

std::string PointEdge::label() const {
  if (side.empty()) return input_rises ? "rise" : "fall";
  std::string text = pin + (input_rises ? " rise" : " fall");
  for (const auto& [held, high] : side) text += ", " + held + (high ? " high" : " low");
  return text;
}

namespace {

// "input" for one data input, else the pin and its held inputs, as "A, B low"
std::string pair_label(const PointEdge& edge) {
  if (edge.side.empty()) return "input";
  std::string text = edge.pin;
  for (const auto& [held, high] : edge.side) text += ", " + held + (high ? " high" : " low");
  return text;
}

// Edges come as a rise and then the fall of the same input with the same held inputs
void check_pairs(const std::vector<PointEdge>& edges) {
  if (edges.empty() || edges.size() % 2 != 0) throw FooterError("the one-point edges are not rise and fall pairs");
  for (std::size_t i = 0; i < edges.size(); i += 2) {
    const PointEdge& rise = edges[i];
    const PointEdge& fall = edges[i + 1];
    if (!rise.input_rises || fall.input_rises || rise.pin != fall.pin || rise.side != fall.side ||
        rise.output_rises == fall.output_rises) {
      throw FooterError("edge " + rise.label() + " is not followed by its own fall");
    }
  }
}

double near_rail(double level, double vdd) { return std::min(std::fabs(level), std::fabs(vdd - level)); }

}  // namespace

std::vector<PointEdge> point_edges(const CellLogic& logic) {
  if (logic.outputs.size() != 1) throw FooterError(logic.name + ": the one-point bench takes a cell with one output");
  std::vector<PointEdge> edges;
  for (const Toggle& toggle : find_toggles(logic)) {
    if (toggle.type() != ArcType::combinational || toggle.pin == logic.switch_pin || toggle.pin == logic.header_pin) {
      continue;
    }
    State side = toggle.side;
    if (!logic.switch_pin.empty()) {
      auto sleep = side.find(logic.switch_pin);
      if (sleep == side.end() || !sleep->second) continue;
      side.erase(sleep);
    }
    if (!logic.header_pin.empty()) {
      auto sleep = side.find(logic.header_pin);
      if (sleep == side.end() || sleep->second) continue;
      side.erase(sleep);
    }
    edges.push_back({toggle.pin, side, toggle.pin_rises, toggle.to == Level::high});
  }
  if (edges.empty()) throw FooterError(logic.name + ": no awake edge moves the output");
  check_pairs(edges);
  return edges;
}

std::vector<PointEdge> inverting_edges(const std::string& pin) { return {{pin, {}, true, false}, {pin, {}, false, true}}; }

double FooterPenalty::largest_pct() const {
  if (edges.empty()) throw FooterError("no edges measured");
  double worst = 0;
  for (std::size_t i = 0; i < edges.size(); ++i) {
    if (edges[i].footed <= 0 || edges[i].shorted <= 0) throw FooterError(edges[i].edge + ": delay not positive");
    worst = i == 0 ? edges[i].penalty_pct() : std::max(worst, edges[i].penalty_pct());
  }
  return worst;
}

double FooterPenalty::mean_pct() const {
  largest_pct();
  double sum = 0;
  for (const auto& edge : edges) sum += edge.penalty_pct();
  return sum / static_cast<double>(edges.size());
}

SlowestEdge slowest_edge(const FooterPenalty& penalty, const std::vector<PointEdge>& edges, const std::string& version,
                         bool output_rises) {
  if (penalty.edges.size() != edges.size() || (version == "kit" && penalty.kit.size() != edges.size())) {
    throw FooterError("the " + version + " delays do not match the edges");
  }
  std::optional<SlowestEdge> slowest;
  for (std::size_t i = 0; i < edges.size(); ++i) {
    if (edges[i].output_rises != output_rises) continue;
    const std::string label = edges[i].label();
    double delay = 0;
    if (version == "footed") {
      delay = penalty.edges[i].footed;
    } else if (version == "shorted") {
      delay = penalty.edges[i].shorted;
    } else if (version == "kit") {
      delay = penalty.kit[i].second;
    } else {
      throw FooterError("no version " + version);
    }
    auto slew = penalty.slew_ps.find(version + " " + label);
    if (slew == penalty.slew_ps.end()) throw FooterError("no " + version + " slew for " + label);
    if (!slowest || delay > slowest->delay_s) slowest = SlowestEdge{label, delay, slew->second};
  }
  if (!slowest) throw FooterError(std::string("no edge moves the output ") + (output_rises ? "up" : "down"));
  return *slowest;
}

std::vector<std::pair<std::string, double>> cycle_energies_fj(const FooterPenalty& penalty,
                                                              const std::vector<PointEdge>& edges,
                                                              const std::string& version) {
  check_pairs(edges);
  auto energy = [&](const PointEdge& edge) {
    auto found = penalty.energy_fj.find(version + " " + edge.label());
    if (found == penalty.energy_fj.end()) throw FooterError("no " + version + " energy for " + edge.label());
    return found->second;
  };
  std::vector<std::pair<std::string, double>> cycles;
  for (std::size_t i = 0; i < edges.size(); i += 2) {
    cycles.emplace_back(pair_label(edges[i]), energy(edges[i]) + energy(edges[i + 1]));
  }
  return cycles;
}

double mean_cycle_energy_fj(const std::vector<std::pair<std::string, double>>& cycles) {
  if (cycles.empty()) throw FooterError("no input cycle");
  double sum = 0;
  for (const auto& [label, energy] : cycles) sum += energy;
  return sum / static_cast<double>(cycles.size());
}

std::string footer_point_deck(const std::string& netlist_path, const std::string& cell, const Corner& corner,
                              const FooterPoint& point, const std::vector<PointEdge>& given) {
  const SpiceNetlist netlist = read_netlist(netlist_path);
  const SpiceSubckt& subckt = find_cell(netlist, cell);
  const std::string reference = cell + "_shorted";

  // port connections, the same for every instance but the output and supply
  std::vector<std::string> inputs;
  std::string output;
  std::vector<std::string> nodes;
  for (const std::string& port : subckt.ports) {
    const std::string name = lowercase(port);
    if (name == "vpwr" || name == "vpb") {
      nodes.push_back("SUPPLY");
    } else if (name == "sleep_b") {
      nodes.push_back("vdd");
    } else if (name == "vgnd" || name == "vnb" || name == "sleep") {
      nodes.push_back("0");
    } else if (name == "y" || name == "x") {
      if (!output.empty()) throw FooterError(cell + ": more than one output");
      output = port;
      nodes.push_back("OUT");
    } else {
      inputs.push_back(port);
      nodes.push_back("in_" + name);
    }
  }
  if (output.empty()) throw FooterError(cell + ": no output Y or X");
  if (inputs.empty()) throw FooterError(cell + ": no data input");
  if (given.empty() && inputs.size() != 1) {
    throw FooterError(cell + ": the one-point bench needs the logic of a cell with several data inputs");
  }
  const std::vector<PointEdge> edges = given.empty() ? inverting_edges(inputs.front()) : given;
  check_pairs(edges);

  // every edge holds exactly the cell's data inputs
  std::set<std::string> ports;
  for (const std::string& input : inputs) ports.insert(lowercase(input));
  for (const PointEdge& edge : edges) {
    std::set<std::string> named{lowercase(edge.pin)};
    for (const auto& [held, high] : edge.side) named.insert(lowercase(held));
    if (named != ports || named.size() != edge.side.size() + 1) {
      throw FooterError(cell + ": edge " + edge.label() + " does not hold exactly the data inputs of the cell");
    }
  }

  // each instance has its own supply, so its energy can be told apart
  auto connect = [](const std::string& node, const std::string& version) {
    if (node == "OUT") return "out_" + version;
    if (node == "SUPPLY") return "vdd_" + version;
    return node;
  };
  auto instance = [&](const std::string& version, const std::string& model) {
    std::string line = "X" + version;
    for (const std::string& node : nodes) line += " " + connect(node, version);
    return line + " " + model + "\nV" + version + " vdd_" + version + " 0 {vdd}\n";
  };
  std::vector<std::string> versions{"footed", "shorted"};
  std::string kit;
  if (!point.kit_cell.empty()) {
    // the kit cell's ports by name
    const SpiceNetlist kit_netlist = read_netlist(point.kit_netlist);
    const SpiceSubckt& kit_subckt = find_cell(kit_netlist, point.kit_cell);
    kit = std::string(".include ") + point_kit_name + "\nXkit";
    for (const std::string& port : kit_subckt.ports) {
      auto found = std::find_if(subckt.ports.begin(), subckt.ports.end(),
                                [&](const std::string& other) { return same_name(other, port); });
      if (found == subckt.ports.end() || is_sleep_port(port)) {
        throw FooterError(point.kit_cell + ": port " + port + " is no port of " + cell);
      }
      kit += " " + connect(nodes[static_cast<std::size_t>(found - subckt.ports.begin())], "kit");
    }
    kit += " " + point.kit_cell + "\nVkit vdd_kit 0 {vdd}\nCkit out_kit 0 " + std::to_string(point.load_ff) + "f\n";
    versions.push_back("kit");
  }

  // 20% to 80% in slew_ps is a full ramp of slew_ps / 0.6. Each edge gets a
  // window that grows with the load, and the output must have reached a rail
  // by the end of it. Each pair of edges runs in a transient of its own from
  // the operating point of its held inputs, as a load run of the grid does,
  // so nodes that float in one state (the stack node of rc_xor2f_1) do not
  // carry charge from the pair before it. The fall runs once more from the
  // operating point with the pin high, as the grid's return edges do.
  const double ramp = point.slew_ps / 0.6;
  const double window = settle_window_ps(point);
  auto edge_time = [&](std::size_t index) { return 1000 + (index % 2) * window; };
  const double stop = edge_time(1) + window;
  const std::string vdd = deck_number(corner.vdd);

  std::ostringstream deck;
  deck << "* footer penalty of " << cell << " at " << corner.name << ", " << point.load_ff << " fF, "
       << point.slew_ps << " ps\n"
       << corner_header(corner) << ".include " << point_cell_name << "\n"
       << short_sleep_devices(netlist_path, cell, reference) << "Vdd vdd 0 {vdd}\n";
  for (const std::string& input : inputs) {
    const std::string name = lowercase(input);
    deck << "Vin_" << name << " in_" << name << " 0 pwl(0 0)\n";
  }
  deck << instance("footed", cell) << instance("shorted", reference)
       << "Cfooted out_footed 0 " << point.load_ff << "f\n"
       << "Cshorted out_shorted 0 " << point.load_ff << "f\n"
       << kit << control_block();
  const double half = corner.vdd / 2;
  const double low = 0.2 * corner.vdd;
  const double high = 0.8 * corner.vdd;
  for (std::size_t pair = 0; pair < edges.size(); pair += 2) {
    // the pin rises and falls, every other data input holds its level
    for (const std::string& input : inputs) {
      const std::string name = lowercase(input);
      deck << "alter @vin_" << name << "[pwl] = [ 0p ";
      if (same_name(input, edges[pair].pin)) {
        deck << "0 " << deck_number(edge_time(0)) << "p 0 " << deck_number(edge_time(0) + ramp) << "p " << vdd << " "
             << deck_number(edge_time(1)) << "p " << vdd << " " << deck_number(edge_time(1) + ramp) << "p 0 ]\n";
        continue;
      }
      bool level = false;
      for (const auto& [held, value] : edges[pair].side) {
        if (same_name(held, input)) level = value;
      }
      deck << (level ? vdd : std::string("0")) << " ]\n";
    }
    // A fixed step of 1 ps, finer than the grid's near this point, moved no
    // delay or slew of rc_xor2f_1 at tt by 0.03% against 0.2 ps.
    deck << "tran 1p " << deck_number(stop) << "p\n";
    for (const std::string& version : versions) {
      const std::string out = "v(out_" + version + ")";
      for (std::size_t i = pair; i < pair + 2; ++i) {
        const PointEdge& edge = edges[i];
        const std::string name = version + "_" + edge.measure();
        const double start = edge_time(i);
        const double end = start + window;
        const std::string from = " td=" + deck_number(start) + "p";
        deck << "meas tran " << name << " trig v(in_" << lowercase(edge.pin) << ") val=" << half << from
             << (edge.input_rises ? " rise=1" : " fall=1") << " targ " << out << " val=" << half << from << " cross=1\n"
             << "meas tran " << name << "_slew trig " << out << " val=" << (edge.output_rises ? low : high) << from
             << (edge.output_rises ? " rise=1" : " fall=1") << " targ " << out << " val="
             << (edge.output_rises ? high : low) << from << (edge.output_rises ? " rise=1" : " fall=1") << "\n"
             << "meas tran " << name << "_settled find " << out << " at=" << end - 1 << "p\n"
             << "meas tran " << name << "_charge integ i(v" << version << ") from=" << start << "p to=" << end << "p\n"
             << "meas tran " << name << "_idle avg i(v" << version << ") from=" << end - 101 << "p to=" << end - 1
             << "p\n";
        if (i > 0 && edge.input_rises) {
          deck << "meas tran " << name << "_start find " << out << " at=" << start - 1 << "p\n";
        }
      }
    }

    // the fall again, from the operating point with the pin high
    const PointEdge& fall = edges[pair + 1];
    deck << "alter @vin_" << lowercase(fall.pin) << "[pwl] = [ 0p " << vdd << " " << deck_number(edge_time(0)) << "p "
         << vdd << " " << deck_number(edge_time(0) + ramp) << "p 0 ]\n"
         << "tran 1p " << deck_number(edge_time(0) + window) << "p\n";
    for (const std::string& version : versions) {
      const std::string out = "v(out_" + version + ")";
      const std::string name = version + "_" + fall.measure() + "_op";
      const double start = edge_time(0);
      const double end = start + window;
      const std::string from = " td=" + deck_number(start) + "p";
      const std::string out_edge = fall.output_rises ? " rise=1" : " fall=1";
      deck << "meas tran " << name << " trig v(in_" << lowercase(fall.pin) << ") val=" << half << from
           << " fall=1 targ " << out << " val=" << half << from << " cross=1\n"
           << "meas tran " << name << "_slew trig " << out << " val=" << (fall.output_rises ? low : high) << from
           << out_edge << " targ " << out << " val=" << (fall.output_rises ? high : low) << from << out_edge << "\n"
           << "meas tran " << name << "_settled find " << out << " at=" << end - 1 << "p\n"
           << "meas tran " << name << "_charge integ i(v" << version << ") from=" << start << "p to=" << end << "p\n"
           << "meas tran " << name << "_idle avg i(v" << version << ") from=" << end - 101 << "p to=" << end - 1
           << "p\n";
    }
  }
  deck << ".endc\n.end\n";
  return deck.str();
}

double settle_window_ps(const FooterPoint& point) { return 2000 + point.slew_ps / 0.6 + 50 * point.load_ff; }

FooterPenalty read_footer_penalty(const NgspiceOutput& output, double vdd, double load_ff, double window_ps,
                                  const std::vector<PointEdge>& given) {
  const std::vector<PointEdge> edges = given.empty() ? inverting_edges("") : given;
  check_pairs(edges);
  const bool with_kit = output.has("kit_" + edges.front().measure());
  std::vector<std::string> versions{"footed", "shorted"};
  if (with_kit) versions.push_back("kit");

  // delay, slew and supply energy of one edge, less leakage, and less the
  // load's C V^2 where the output rises
  struct Timed {
    double delay = 0;
    double slew_ps = 0;
    double energy_fj = 0;
  };
  auto timed = [&](const std::string& name, const PointEdge& edge, const std::string& window_text) {
    const double level = output.single(name + "_settled");
    if (near_rail(level, vdd) > 0.1 * vdd) {
      throw FooterError(output.source + ": " + name.substr(0, name.find('_')) + " output at " + std::to_string(level) +
                        " V at the end of the " + edge.label() + window_text + ", not within 10% of a rail");
    }
    Timed result;
    result.delay = output.single(name);
    result.slew_ps = output.single(name + "_slew") * 1e12;
    double energy = -vdd * (output.single(name + "_charge") - output.single(name + "_idle") * window_ps * 1e-12);
    if (edge.output_rises) energy -= load_ff * 1e-15 * vdd * vdd;
    result.energy_fj = energy * 1e15;
    return result;
  };

  // A fall is the slower of its run after the rise and its run from the
  // operating point, and its slew and energy come with it.
  FooterPenalty penalty;
  for (std::size_t i = 0; i < edges.size(); ++i) {
    const PointEdge& edge = edges[i];
    const std::string measure = edge.measure();
    std::map<std::string, Timed> by_version;
    for (const std::string& version : versions) {
      // the output sits at a rail before a pair's rise
      if (i > 0 && edge.input_rises) {
        const double level = output.single(version + "_" + measure + "_start");
        if (near_rail(level, vdd) > 0.1 * vdd) {
          throw FooterError(output.source + ": " + version + " output at " + std::to_string(level) + " V before " +
                            edge.label() + ", not within 10% of a rail");
        }
      }
      Timed chosen = timed(version + "_" + measure, edge, " window");
      if (!edge.input_rises) {
        const Timed from_op = timed(version + "_" + measure + "_op", edge, " window from the operating point");
        if (from_op.delay > chosen.delay) chosen = from_op;
      }
      by_version[version] = chosen;
      penalty.energy_fj[version + " " + edge.label()] = chosen.energy_fj;
      penalty.slew_ps[version + " " + edge.label()] = chosen.slew_ps;
    }
    penalty.edges.push_back({edge.label(), by_version["footed"].delay, by_version["shorted"].delay});
    if (with_kit) penalty.kit.emplace_back(edge.label(), by_version["kit"].delay);
  }
  penalty.largest_pct();
  return penalty;
}

std::vector<std::string> footer_findings(const FooterPenalty& penalty, double max_largest_pct, double max_mean_pct) {
  std::vector<std::string> findings;
  if (penalty.largest_pct() > max_largest_pct) {
    findings.push_back("largest penalty " + std::to_string(penalty.largest_pct()) + "% over " +
                       std::to_string(max_largest_pct) + "%");
  }
  if (penalty.mean_pct() > max_mean_pct) {
    findings.push_back("mean penalty " + std::to_string(penalty.mean_pct()) + "% over " + std::to_string(max_mean_pct) +
                       "%");
  }
  return findings;
}

FooterPenalty run_footer_point(const std::string& netlist_path, const std::string& cell, const Corner& corner,
                               const FooterPoint& point, const std::filesystem::path& folder,
                               const std::vector<PointEdge>& edges) {
  namespace fs = std::filesystem;
  const std::string deck = footer_point_deck(netlist_path, cell, corner, point, edges);
  fs::create_directories(folder);
  forget_run(folder);
  fs::copy_file(netlist_path, folder / point_cell_name, fs::copy_options::overwrite_existing);
  if (!point.kit_cell.empty()) fs::copy_file(point.kit_netlist, folder / point_kit_name, fs::copy_options::overwrite_existing);
  return read_footer_penalty(run_ngspice(folder, deck), corner.vdd, point.load_ff, settle_window_ps(point), edges);
}

FooterPenalty read_footer_point(const std::string& netlist_path, const std::string& cell, const Corner& corner,
                                const FooterPoint& point, const std::filesystem::path& folder,
                                const std::vector<PointEdge>& edges) {
  const NgspiceOutput output = read_finished_run(folder, footer_point_deck(netlist_path, cell, corner, point, edges));
  try {
    require_same_subckt((folder / point_cell_name).string(), netlist_path, cell);
    if (!point.kit_cell.empty()) require_same_subckt((folder / point_kit_name).string(), point.kit_netlist, point.kit_cell);
  } catch (const SpiceError& error) {
    throw FooterError(error.what());
  }
  return read_footer_penalty(output, corner.vdd, point.load_ff, settle_window_ps(point), edges);
}

const PenaltyPoint& GridPenalty::slowest() const {
  if (points.empty()) throw FooterError("no grid point has a reference delay of at least 20 ps");
  std::size_t worst = 0;
  for (std::size_t i = 1; i < points.size(); ++i) {
    if (points[i].pct() > points[worst].pct()) worst = i;
  }
  return points[worst];
}

double GridPenalty::mean_pct() const {
  slowest();
  double sum = 0;
  for (const PenaltyPoint& point : points) sum += point.pct();
  return sum / static_cast<double>(points.size());
}

GridPenalty compare_grid(const std::vector<ToggleTables>& footed, const std::vector<ToggleTables>& shorted,
                         double min_reference_ps) {
  if (footed.size() != shorted.size()) throw FooterError("the footed and shorted cells have different input edges");
  GridPenalty penalty;
  for (const ToggleTables& edge : footed) {
    auto match = std::find_if(shorted.begin(), shorted.end(), [&](const ToggleTables& other) {
      return other.toggle.pin == edge.toggle.pin && other.toggle.output == edge.toggle.output &&
             other.toggle.pin_rises == edge.toggle.pin_rises && other.toggle.side == edge.toggle.side;
    });
    if (match == shorted.end()) throw FooterError("the shorted cell has no edge of " + edge.toggle.pin + " like the footed one");
    if (match->delay_ns.size() != edge.delay_ns.size()) throw FooterError("tables of different shapes");
    for (std::size_t i = 0; i < edge.delay_ns.size(); ++i) {
      if (match->delay_ns[i].size() != edge.delay_ns[i].size()) throw FooterError("tables of different shapes");
      for (std::size_t j = 0; j < edge.delay_ns[i].size(); ++j) {
        const double reference = match->delay_ns[i][j];
        if (reference * 1000 < min_reference_ps) {
          ++penalty.left_out;
          continue;
        }
        if (i >= edge.energy_pj.size() || j >= edge.energy_pj[i].size()) {
          throw FooterError("the footed cell's energy table is smaller than its delay table");
        }
        if (i >= edge.slew_ns.size() || j >= edge.slew_ns[i].size()) {
          throw FooterError("the footed cell's slew table is smaller than its delay table");
        }
        penalty.points.push_back(
            {edge.toggle, i, j, edge.delay_ns[i][j], reference, edge.energy_pj[i][j], edge.slew_ns[i][j]});
      }
    }
  }
  penalty.slowest();
  return penalty;
}

const PenaltyPoint& grid_point(const GridPenalty& penalty, const PointEdge& edge,
                               const std::vector<std::string>& sleep_pins, std::size_t slew_index,
                               std::size_t load_index) {
  const PenaltyPoint* found = nullptr;
  for (const PenaltyPoint& candidate : penalty.points) {
    State side = candidate.toggle.side;
    for (const std::string& pin : sleep_pins) side.erase(pin);
    if (candidate.slew_index != slew_index || candidate.load_index != load_index || candidate.toggle.pin != edge.pin ||
        candidate.toggle.pin_rises != edge.input_rises || side != edge.side) {
      continue;
    }
    if (found != nullptr) throw FooterError("the grid has two points for the input " + edge.label());
    found = &candidate;
  }
  if (found == nullptr) throw FooterError("the grid has no point for the input " + edge.label());
  return *found;
}

namespace {

std::string edge_text(const Toggle& toggle) {
  std::string text = toggle.pin + (toggle.pin_rises ? " rising" : " falling");
  for (const auto& [pin, value] : toggle.side) text += std::string(", ") + pin + (value ? " high" : " low");
  return text;
}

}  // namespace

void report_grid_penalty(std::ostream& out, const std::string& cell, const std::string& corner, const Grid& grid,
                         const GridPenalty& penalty) {
  const PenaltyPoint& slowest = penalty.slowest();
  if (slowest.slew_index >= grid.slew_ps.size() || slowest.load_index >= grid.load_ff.size()) {
    throw FooterError(cell + ": the slowest point lies outside the grid");
  }
  out << cell << " " << corner << ": " << penalty.points.size() << " points with a reference delay of at least "
      << footer_reference_min_ps << " ps, " << penalty.left_out << " left out\n"
      << cell << " " << corner << ": slowest is " << edge_text(slowest.toggle) << " at "
      << grid.slew_ps[slowest.slew_index] << " ps, " << grid.load_ff[slowest.load_index] << " fF, "
      << slowest.footed_ns * 1000 << " ps footed against " << slowest.shorted_ns * 1000 << " ps shorted\n";
  if (penalty.shorted_cpu_s) {
    out << cell << " " << corner << ": shorted grid in " << std::lround(*penalty.shorted_cpu_s) << " s of ngspice CPU\n";
  }
  out << cell << "_penalty_slowest_pct = " << penalty.slowest_pct() << "\n"
      << cell << "_penalty_mean_pct = " << penalty.mean_pct() << "\n"
      << "penalty_slowest_pct = " << penalty.slowest_pct() << "\n"
      << "penalty_mean_pct = " << penalty.mean_pct() << "\n";
}

GridPenalty footer_grid_penalty(const CellLogic& logic, const SimSetup& setup, const std::filesystem::path& characterised,
                                const std::filesystem::path& folder, const std::filesystem::path& shorted_run) {
  namespace fs = std::filesystem;
  fs::create_directories(folder);

  // the footed grid as the characteriser ran it, awake data arcs only
  SimSetup full = setup;
  full.data_arcs_only = false;
  std::vector<ToggleTables> footed;
  for (ToggleTables& tables : read_toggle_tables(logic, full, read_cell_deck(logic, full, characterised))) {
    if (tables.toggle.type() == ArcType::combinational && tables.toggle.pin != logic.switch_pin) {
      footed.push_back(std::move(tables));
    }
  }

  // the shorted copy, simulated here or read back from an earlier run
  CellLogic reference = logic;
  reference.name = logic.name + "_shorted";
  SimSetup awake = setup;
  awake.netlist = (folder / "shorted.spice").string();
  awake.data_arcs_only = true;
  {
    std::ofstream netlist(awake.netlist);
    netlist << short_sleep_devices(setup.netlist, logic.name, reference.name);
    if (!netlist) throw FooterError(awake.netlist + ": cannot write");
  }
  const NgspiceOutput output = shorted_run.empty() ? run_cell_deck(reference, awake, folder / "shorted")
                                                   : read_cell_deck(reference, awake, shorted_run);
  GridPenalty penalty = compare_grid(footed, read_toggle_tables(reference, awake, output));
  if (shorted_run.empty()) penalty.shorted_cpu_s = output.cpu_s;
  return penalty;
}

}  // namespace rungclamp
