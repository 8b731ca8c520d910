#include "characterise/footer.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

#include "sneak/spice.h"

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

std::vector<std::string> read_lines(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw FooterError(path + ": cannot read");
  std::vector<std::string> lines;
  for (std::string line; std::getline(input, line);) lines.push_back(line);
  return lines;
}

}  // namespace

std::string short_sleep_devices(const std::string& netlist_path, const std::string& cell, const std::string& renamed) {
  const SpiceNetlist netlist = read_netlist(netlist_path);
  const SpiceSubckt& subckt = find_cell(netlist, cell);

  // first line of each sleep device, with the resistor that replaces it
  std::map<int, std::string> replaced;
  for (const auto& device : subckt.devices) {
    if ((device.kind != 'X' && device.kind != 'M') || device.nodes.size() != 4) continue;
    if (!is_sleep_device(device.model, device.nodes[1])) continue;
    replaced[device.line] = "R" + device.name + " " + device.nodes[0] + " " + device.nodes[2] + " 1m";
  }
  if (replaced.empty()) throw FooterError(netlist_path + ": " + cell + " has no sleep device (an nfet gated by SLEEP_B or a pfet gated by SLEEP)");

  const std::vector<std::string> lines = read_lines(netlist_path);
  std::ostringstream out;
  bool inside = false;
  bool skipping = false;
  for (std::size_t i = 0; i < lines.size(); ++i) {
    const int number = static_cast<int>(i) + 1;
    const std::string& line = lines[i];
    if (number == subckt.line) {
      inside = true;
      std::istringstream words(line);
      std::string card, name, rest;
      words >> card >> name;
      std::getline(words, rest);
      out << card << " " << renamed << rest << "\n";
      continue;
    }
    if (!inside) continue;

    const bool continuation = !line.empty() && line[0] == '+';
    if (continuation && skipping) continue;
    skipping = false;
    if (auto found = replaced.find(number); found != replaced.end()) {
      out << found->second << "\n";
      skipping = true;
      continue;
    }
    if (lowercase(line).rfind(".ends", 0) == 0) {
      out << ".ends " << renamed << "\n";
      break;
    }
    out << line << "\n";
  }
  return out.str();
}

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

std::string footer_point_deck(const std::string& netlist_path, const std::string& cell, const Corner& corner,
                              const FooterPoint& point) {
  const SpiceNetlist netlist = read_netlist(netlist_path);
  const SpiceSubckt& subckt = find_cell(netlist, cell);
  const std::string reference = cell + "_shorted";

  // port connections, the same for both instances but the output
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
      nodes.push_back("in");
    }
  }
  if (output.empty()) throw FooterError(cell + ": no output Y or X");
  if (inputs.size() != 1) throw FooterError(cell + ": the one-point bench takes a cell with one data input");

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
    kit = ".include " + std::filesystem::absolute(point.kit_netlist).string() + "\nXkit";
    for (std::size_t i = 0; i < subckt.ports.size(); ++i) {
      if (is_sleep_port(subckt.ports[i])) continue;
      kit += " " + connect(nodes[i], "kit");
    }
    kit += " " + point.kit_cell + "\nVkit vdd_kit 0 {vdd}\nCkit out_kit 0 " + std::to_string(point.load_ff) + "f\n";
    versions.push_back("kit");
  }

  // 20% to 80% in slew_ps is a full ramp of slew_ps / 0.6. Each edge gets a
  // window that grows with the load, and the output must have reached a rail
  // by the end of it, or the next delay would start from mid-swing.
  const double ramp = point.slew_ps / 0.6;
  const double window = settle_window_ps(point);
  const double second_edge = 1000 + window;
  const double stop = second_edge + window;
  std::ostringstream deck;
  deck << "* footer penalty of " << cell << " at " << corner.name << ", " << point.load_ff << " fF, "
       << point.slew_ps << " ps\n"
       << corner_header(corner) << ".include " << std::filesystem::absolute(netlist_path).string() << "\n"
       << short_sleep_devices(netlist_path, cell, reference) << "Vdd vdd 0 {vdd}\n"
       << "Vin in 0 pwl(0 0 1n 0 " << 1000 + ramp << "p {vdd} " << second_edge << "p {vdd} " << second_edge + ramp
       << "p 0)\n"
       << instance("footed", cell) << instance("shorted", reference)
       << "Cfooted out_footed 0 " << point.load_ff << "f\n"
       << "Cshorted out_shorted 0 " << point.load_ff << "f\n"
       << kit << ".control\ntran 0.2p " << stop << "p\n";
  const double half = corner.vdd / 2;
  for (const std::string& version : versions) {
    deck << "meas tran " << version << "_rise trig v(in) val=" << half << " rise=1 targ v(out_" << version
         << ") val=" << half << " cross=1\n"
         << "meas tran " << version << "_fall trig v(in) val=" << half << " fall=1 targ v(out_" << version
         << ") val=" << half << " cross=2\n"
         << "meas tran " << version << "_rise_settled find v(out_" << version << ") at=" << second_edge - 1 << "p\n"
         << "meas tran " << version << "_fall_settled find v(out_" << version << ") at=" << stop - 1 << "p\n"
         << "meas tran " << version << "_rise_charge integ i(v" << version << ") from=1000p to=" << second_edge
         << "p\n"
         << "meas tran " << version << "_rise_idle find i(v" << version << ") at=" << second_edge - 1 << "p\n"
         << "meas tran " << version << "_fall_charge integ i(v" << version << ") from=" << second_edge
         << "p to=" << stop << "p\n"
         << "meas tran " << version << "_fall_idle find i(v" << version << ") at=" << stop - 1 << "p\n";
  }
  deck << ".endc\n.end\n";
  return deck.str();
}

double settle_window_ps(const FooterPoint& point) { return 2000 + point.slew_ps / 0.6 + 50 * point.load_ff; }

FooterPenalty read_footer_penalty(const NgspiceOutput& output, double vdd, double load_ff, double window_ps) {
  FooterPenalty penalty;
  for (const std::string edge : {"rise", "fall"}) {
    for (const std::string version : {"footed", "shorted", "kit"}) {
      const std::string settled = version + "_" + edge + "_settled";
      if (version == "kit" && !output.has(settled)) continue;
      const double level = output.single(settled);
      if (std::min(std::fabs(level), std::fabs(vdd - level)) > 0.1 * vdd) {
        throw FooterError(output.source + ": " + version + " output at " + std::to_string(level) + " V at the end of the " +
                          edge + " window, not within 10% of a rail");
      }
    }
    penalty.edges.push_back({edge, output.single("footed_" + edge), output.single("shorted_" + edge)});
    if (output.has("kit_" + edge)) penalty.kit.emplace_back(edge, output.single("kit_" + edge));
  }
  // supply energy of each edge, less leakage, and less the load's C V^2 where the input falls
  for (const std::string edge : {"rise", "fall"}) {
    for (const std::string version : {"footed", "shorted", "kit"}) {
      if (version == "kit" && !output.has("kit_" + edge + "_charge")) continue;
      const double charge = output.single(version + "_" + edge + "_charge");
      const double idle = output.single(version + "_" + edge + "_idle");
      double energy = -vdd * (charge - idle * window_ps * 1e-12);
      if (edge == "fall") energy -= load_ff * 1e-15 * vdd * vdd;
      penalty.energy_fj[version + " " + edge] = energy * 1e15;
    }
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
                               const FooterPoint& point, const std::filesystem::path& folder) {
  return read_footer_penalty(run_ngspice(folder, footer_point_deck(netlist_path, cell, corner, point)), corner.vdd,
                             point.load_ff, settle_window_ps(point));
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
        penalty.points.push_back({edge.toggle, i, j, edge.delay_ns[i][j], reference, edge.energy_pj[i][j]});
      }
    }
  }
  penalty.slowest();
  return penalty;
}

GridPenalty run_footer_delay(const CellLogic& logic, const SimSetup& setup, const std::filesystem::path& folder) {
  namespace fs = std::filesystem;
  fs::create_directories(folder);

  // the extracted netlist with the shorted copy after it
  const std::string shorted_name = logic.name + "_shorted";
  const fs::path netlist = folder / "netlist.spice";
  {
    std::ifstream original(setup.netlist);
    if (!original) throw FooterError(setup.netlist + ": cannot read");
    std::ofstream copy(netlist);
    copy << original.rdbuf() << "\n" << short_sleep_devices(setup.netlist, logic.name, shorted_name);
    if (!copy) throw FooterError(netlist.string() + ": cannot write");
  }

  SimSetup awake = setup;
  awake.netlist = netlist.string();
  awake.data_arcs_only = true;
  CellLogic reference = logic;
  reference.name = shorted_name;

  const std::vector<ToggleTables> footed =
      read_toggle_tables(logic, awake, run_ngspice(folder / "footed", characterise_deck(logic, awake)));
  const std::vector<ToggleTables> shorted =
      read_toggle_tables(reference, awake, run_ngspice(folder / "shorted", characterise_deck(reference, awake)));
  return compare_grid(footed, shorted);
}

}  // namespace rungclamp
