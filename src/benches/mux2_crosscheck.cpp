#include "benches/mux2_crosscheck.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>

#include "benches/crosscheck.h"

namespace rungclamp {

namespace {

const char* const terminals[] = {"d", "g", "s", "b"};

std::string number(double value) {
  std::ostringstream text;
  text << std::setprecision(15) << value;
  return text.str();
}

std::string figure(double value, int digits = 5) {
  std::ostringstream text;
  text << std::setprecision(digits) << value;
  return text.str();
}

bool is_header(const SpiceDevice& device) { return is_pfet(device) && is_sleep_device(device); }

std::string file_text(const std::filesystem::path& path) {
  std::ifstream input(path);
  if (!input) throw CrosscheckError(path.string() + ": cannot read");
  std::stringstream text;
  text << input.rdbuf();
  return text.str();
}

// Nodes joined by shorts, by lowercase name
class Groups {
 public:
  std::string find(const std::string& node) {
    const std::string name = lowercase(node);
    auto found = parent_.find(name);
    if (found == parent_.end() || found->second == name) return name;
    const std::string root = find(found->second);
    parent_[name] = root;
    return root;
  }
  void join(const std::string& one, const std::string& other) {
    const std::string a = find(one);
    const std::string b = find(other);
    if (a != b) parent_[a] = b;
  }

 private:
  std::map<std::string, std::string> parent_;
};

double voltage(const NodeVoltages& volts, const SpiceSubckt& cell, const std::string& node) {
  auto found = volts.find(lowercase(node));
  if (found == volts.end()) throw CrosscheckError(cell.name + ": no bench voltage for node " + node);
  return found->second;
}

// How far the gate turns the channel on, in V
double overdrive(const SpiceDevice& device, double drain, double gate, double source) {
  return is_pfet(device) ? std::max(drain, source) - gate : gate - std::min(drain, source);
}

}  // namespace

NodeVoltages instance_voltages(const NgspiceOutput& output, const SpiceSubckt& cell, const std::string& version,
                               const Mux2State& state, double vdd) {
  const std::string name = version + "_" + state.name();
  auto level = [&](bool high) { return high ? vdd : 0.0; };
  const std::map<std::string, double> driven{{"a0", level(state.a0)},   {"a1", level(state.a1)}, {"s", level(state.s)},
                                             {"sleep", vdd},            {"sleep_b", 0.0},        {"vgnd", 0.0},
                                             {"vnb", 0.0},              {"vpb", vdd},            {"vpwr", vdd}};
  NodeVoltages volts;
  for (const std::string& port : cell.ports) {
    const std::string key = lowercase(port);
    if (key == "x") {
      volts[key] = output.single("v(x_" + name + ")");
      continue;
    }
    auto found = driven.find(key);
    if (found == driven.end()) throw CrosscheckError(cell.name + ": port " + port + " is not one the bench drives");
    volts[key] = found->second;
  }
  std::set<std::string> ports;
  for (const auto& [port, value] : volts) ports.insert(port);
  for (const SpiceDevice& device : cell.devices) {
    for (const std::string& node : device.nodes) {
      const std::string key = lowercase(node);
      if (key == "0" || ports.count(key) || volts.count(key)) continue;
      volts[key] = output.single("v(x" + name + "." + key + ")");
    }
  }
  return volts;
}

std::vector<CutDevice> supply_cut(const SpiceSubckt& cell, const NodeVoltages& volts, double vdd, bool headers_shorted) {
  Groups groups;
  for (const SpiceDevice& device : cell.devices) {
    if (device.kind == 'C') continue;
    if (device.kind == 'R') {
      groups.join(device.nodes.at(0), device.nodes.at(1));
      continue;
    }
    if (!is_mos(device)) throw CrosscheckError(cell.name + ": " + device.name + " is neither a MOS device, a resistor nor a capacitor");
    if (headers_shorted && is_header(device)) groups.join(device.nodes[0], device.nodes[2]);
  }

  // grow the supply side through on channels
  std::set<std::string> supply{groups.find("VPWR"), groups.find("VPB")};
  auto inside = [&](const std::string& node) { return supply.count(groups.find(node)) != 0; };
  for (bool grew = true; grew;) {
    grew = false;
    for (const SpiceDevice& device : cell.devices) {
      if (!is_mos(device) || (headers_shorted && is_header(device))) continue;
      const bool drain = inside(device.nodes[0]);
      const bool source = inside(device.nodes[2]);
      if (drain == source) continue;
      const double drive = overdrive(device, voltage(volts, cell, device.nodes[0]), voltage(volts, cell, device.nodes[1]),
                                     voltage(volts, cell, device.nodes[2]));
      if (drive <= vdd / 2) continue;
      supply.insert(groups.find(device.nodes[drain ? 2 : 0]));
      grew = true;
    }
  }
  for (const char* port : {"A0", "A1", "S", "SLEEP", "SLEEP_B", "VGND", "VNB"}) {
    const bool present = std::any_of(cell.ports.begin(), cell.ports.end(),
                                     [&](const std::string& name) { return same_name(name, port); });
    if (present && inside(port)) {
      throw CrosscheckError(cell.name + ": " + port + " is on the supply side, so VPWR and VPB are not all it draws");
    }
  }

  std::vector<CutDevice> cut;
  for (const SpiceDevice& device : cell.devices) {
    if (!is_mos(device) || (headers_shorted && is_header(device))) continue;
    CutDevice element;
    element.device = &device;
    element.header = is_header(device);
    int count = 0;
    for (std::size_t t = 0; t < 4; ++t) {
      element.volts[t] = voltage(volts, cell, device.nodes[t]);
      element.supply_side[t] = inside(device.nodes[t]);
      count += element.supply_side[t] ? 1 : 0;
    }
    if (count == 0 || count == 4) continue;
    if (element.supply_side[0] != element.supply_side[2]) {
      const double drive = overdrive(device, element.volts[0], element.volts[1], element.volts[2]);
      if (drive >= vdd / 4) {
        throw CrosscheckError(cell.name + ": " + device.name + " crosses the supply cut with " + figure(drive, 4) +
                              " V of overdrive, so it is not clearly off");
      }
    }
    cut.push_back(element);
  }
  if (cut.empty()) throw CrosscheckError(cell.name + ": no device crosses the supply cut");
  return cut;
}

std::string cut_elements(const std::vector<CutDevice>& cut, const std::string& prefix) {
  std::ostringstream text;
  for (std::size_t k = 0; k < cut.size(); ++k) {
    const SpiceDevice& device = *cut[k].device;
    const std::string id = prefix + "_" + std::to_string(k);
    text << (device.kind == 'M' ? "m" : "x") << id;
    for (const char* terminal : terminals) text << " n" << id << "_" << terminal;
    text << " " << device.model;
    for (const auto& [key, value] : device.params) text << " " << key << "=" << number(value);
    text << "\n";
    for (std::size_t t = 0; t < 4; ++t) {
      text << "v" << id << "_" << terminals[t] << " n" << id << "_" << terminals[t] << " 0 " << number(cut[k].volts[t])
           << "\n";
    }
  }
  return text.str();
}

std::string cut_print(const std::vector<CutDevice>& cut, const std::string& prefix) {
  std::ostringstream text;
  for (std::size_t k = 0; k < cut.size(); ++k) {
    for (std::size_t t = 0; t < 4; ++t) {
      if (!cut[k].supply_side[t]) continue;
      const std::string id = prefix + "_" + std::to_string(k) + "_" + terminals[t];
      text << "let " << id << " = -1e12*i(v" << id << ")\nprint " << id << "\n";
    }
  }
  return text.str();
}

CutCurrents cut_currents(const NgspiceOutput& output, const std::vector<CutDevice>& cut, const std::string& prefix) {
  CutCurrents currents;
  for (std::size_t k = 0; k < cut.size(); ++k) {
    for (std::size_t t = 0; t < 4; ++t) {
      if (!cut[k].supply_side[t]) continue;
      const double value = output.single(prefix + "_" + std::to_string(k) + "_" + terminals[t]);
      currents.supply_pa += value;
      if (!cut[k].header) continue;
      if (t == 3) currents.header_body_pa += value;
      if (t == 0 || t == 2) currents.header_channel_pa += value;
    }
  }
  return currents;
}

bool mux2_figures_agree(double bench, double second) {
  return std::isfinite(bench) && std::isfinite(second) && second > 0 && bench > 0 &&
         std::fabs(bench - second) <= mux2_crosscheck_tolerance * second;
}

namespace {

struct Compared {
  std::string name;
  double bench = 0;
  double second = 0;

  bool within() const { return mux2_figures_agree(bench, second); }
};

// A figure that the bench printed against the one its states give
void agree(const NgspiceOutput& log, const std::string& name, double expected) {
  const double printed = log.single(name);
  if (!(std::fabs(printed - expected) <= 1e-5 * std::fabs(expected))) {
    throw CrosscheckError(log.source + ": " + name + " = " + figure(printed, 8) + ", but the run's states give " +
                          figure(expected, 8));
  }
}

std::string side_text(const std::vector<CutDevice>& cut) {
  std::set<std::string> nodes;
  for (const CutDevice& element : cut) {
    for (std::size_t t = 0; t < 4; ++t) {
      if (element.supply_side[t]) nodes.insert(element.device->nodes[t]);
    }
  }
  std::string text;
  for (const std::string& node : nodes) text += (text.empty() ? "" : ", ") + node;
  return text;
}

}  // namespace

bool run_mux2_crosscheck(const Mux2CrosscheckOptions& options, std::ostream& out) {
  namespace fs = std::filesystem;
  const Corner corner = find_corner(read_corners(options.limits), options.corner);
  const Mux2State state = mux2_state(options.state);
  if (!state.rule_one()) throw CrosscheckError("state " + options.state + " is not a Rule 1 state (A0 1, A1 0)");

  // the run must be a finished one of these netlists at this corner
  const fs::path run = fs::path(options.run) / mux2_cell;
  const NgspiceOutput output = read_finished_run(run, file_text(run / "deck.sp"));
  try {
    require_same_subckt((run / mux2_cell_file).string(), options.netlist, mux2_cell);
    require_same_subckt((run / mux2_kit_file).string(), options.kit_netlist, mux2_kit);
  } catch (const SpiceError& error) {
    throw CrosscheckError(error.what());
  }
  if (file_text(run / mux2_shorted_file) != short_header(options.netlist, mux2_cell, std::string(mux2_cell) + "_shorted")) {
    throw CrosscheckError((run / mux2_shorted_file).string() + ": not the netlist with its header shorted");
  }
  if (file_text(run / mux2_probed_file) != probe_headers(options.netlist, mux2_cell, std::string(mux2_cell) + "_probed")) {
    throw CrosscheckError((run / mux2_probed_file).string() + ": not the netlist with its header probed");
  }
  const double temp = analysis_temperature(file_text(run / "ngspice.log"), (run / "ngspice.log").string());
  if (std::fabs(temp - corner.temp) > 1e-6) {
    throw CrosscheckError((run / "ngspice.log").string() + ": analysis at " + figure(temp) + " C, corner " +
                          corner.name + " is at " + figure(corner.temp) + " C");
  }
  const Mux2Leakage leakage = read_mux2_leakage(output, corner.vdd);

  // what the bench printed for signoff, against the run's states
  const std::string log_path = options.bench_log.empty() ? (fs::path(options.run) / "command.log").string()
                                                         : options.bench_log;
  const NgspiceOutput log = parse_ngspice_output(file_text(log_path), log_path);
  agree(log, "sleep_worst_pa", leakage.worst_sleep().pa);
  agree(log, "kit_worst_pa", leakage.worst_kit().pa);
  agree(log, "leakage_kit_ratio", leakage.leakage_kit_ratio());
  agree(log, "header_cut_ratio", leakage.header_cut_ratio());

  // the cuts of the cell with its header, the shorted copy and the kit cell
  const SpiceNetlist cells = read_spice(options.netlist);
  const SpiceNetlist kits = read_spice(options.kit_netlist);
  const SpiceSubckt* cell = cells.find_subckt(mux2_cell);
  const SpiceSubckt* kit = kits.find_subckt(mux2_kit);
  if (cell == nullptr || kit == nullptr) throw CrosscheckError("the netlists lack " + std::string(mux2_cell) + " or " + mux2_kit);
  const Headers headers = find_headers(*cell);
  const NodeVoltages shorted_volts = instance_voltages(output, *cell, "shorted", state, corner.vdd);
  const double rail = shorted_volts.at(headers.rail);
  if (std::fabs(rail - corner.vdd) > 1e-6) {
    throw CrosscheckError(output.source + ": " + headers.rail + " of the shorted copy sits at " + figure(rail, 8) +
                          " V, not at VPWR");
  }
  const StateCurrent& kit_worst = leakage.worst_kit();
  const auto sleep_cut = supply_cut(*cell, instance_voltages(output, *cell, "sleep", state, corner.vdd), corner.vdd, false);
  const auto shorted_cut = supply_cut(*cell, shorted_volts, corner.vdd, true);
  const auto kit_cut = supply_cut(*kit, instance_voltages(output, *kit, "kit", kit_worst.state, corner.vdd), corner.vdd,
                                  false);

  const std::string deck = "* second simulation of mux2_leak at " + corner.name + ", " + state.label() +
                           ": every device across the supply cut on its own sources\n" + corner_header(corner) +
                           cut_elements(sleep_cut, "sleep") + cut_elements(shorted_cut, "shorted") +
                           cut_elements(kit_cut, "kit") + control_block() + "op\nset numdgt=15\n" +
                           cut_print(sleep_cut, "sleep") + cut_print(shorted_cut, "shorted") +
                           cut_print(kit_cut, "kit") + ".endc\n.end\n";
  const NgspiceOutput second = run_ngspice(options.out, deck);
  const CutCurrents sleep = cut_currents(second, sleep_cut, "sleep");
  const CutCurrents shorted = cut_currents(second, shorted_cut, "shorted");
  const CutCurrents kit_currents = cut_currents(second, kit_cut, "kit");

  const RuleOneCurrents* bench = nullptr;
  for (const RuleOneCurrents& currents : leakage.rule_one) {
    if (currents.state.name() == state.name()) bench = &currents;
  }
  if (bench == nullptr) throw CrosscheckError(output.source + ": no Rule 1 figures for " + state.label());
  const std::vector<Compared> compared{
      {"sleep supply current", bench->sleep_pa, sleep.supply_pa},
      {"header channel current", bench->header_channel_pa, sleep.header_channel_pa},
      {"header body current", bench->header_body_pa, sleep.header_body_pa},
      {"sleep supply current, header shorted", bench->shorted_pa, shorted.supply_pa},
      {std::string(mux2_kit) + " at " + kit_worst.state.label(), kit_worst.pa, kit_currents.supply_pa}};

  out << "mux2 crosscheck at " << corner.name << " (" << corner.vdd << " V, " << corner.temp << " C), "
      << state.label() << "\n"
      << "  bench figures agree with the run's states: leakage_kit_ratio " << figure(leakage.leakage_kit_ratio())
      << ", header_cut_ratio " << figure(leakage.header_cut_ratio()) << "\n"
      << "  with the header, supply side " << side_text(sleep_cut) << ", " << sleep_cut.size() << " devices across\n"
      << "  header shorted, supply side " << side_text(shorted_cut) << ", " << shorted_cut.size() << " devices across\n"
      << "  " << mux2_kit << ", supply side " << side_text(kit_cut) << ", " << kit_cut.size() << " devices across\n";
  bool within = true;
  for (const Compared& figures : compared) {
    out << "  " << figures.name << ": bench " << figure(figures.bench) << " pA, second " << figure(figures.second)
        << " pA" << (figures.within() ? "" : ", more than 5% apart") << "\n";
    within = within && figures.within();
  }
  out << "mux2 crosscheck " << corner.name << " " << state.name() << ": " << (within ? "PASS" : "FAIL") << "\n";
  return within;
}

}  // namespace rungclamp
