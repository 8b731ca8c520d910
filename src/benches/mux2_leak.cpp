#include "benches/mux2_leak.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>

namespace rungclamp {

namespace {

std::string uppercase(const std::string& text) {
  std::string result = text;
  for (char& c : result) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return result;
}

std::string figure(double value, int digits = 5) {
  std::ostringstream text;
  text << std::setprecision(digits) << value;
  return text.str();
}

SpiceNetlist read_netlist(const std::string& path) {
  try {
    return read_spice(path);
  } catch (const SpiceError& error) {
    throw Mux2Error(error.what());
  }
}

const SpiceSubckt& find_cell(const SpiceNetlist& netlist, const std::string& name) {
  const SpiceSubckt* found = netlist.find_subckt(name);
  if (found == nullptr) throw Mux2Error(netlist.file + ": no subcircuit " + name);
  return *found;
}

std::string file_text(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw Mux2Error(path + ": cannot read");
  std::stringstream text;
  text << input.rdbuf();
  return text.str();
}

void write_text(const std::filesystem::path& path, const std::string& text) {
  std::ofstream output(path);
  output << text;
  if (!output) throw Mux2Error(path.string() + ": cannot write");
}

// Instance line with each port on the node given for it by name
std::string instance(const std::string& name, const SpiceSubckt& cell, const std::string& model,
                     const std::map<std::string, std::string>& pins) {
  std::set<std::string> used;
  std::string line = name;
  for (const std::string& port : cell.ports) {
    auto found = pins.find(uppercase(port));
    if (found == pins.end()) throw Mux2Error(cell.name + ": port " + port + " is not one the bench drives");
    line += " " + found->second;
    used.insert(found->first);
  }
  for (const auto& [pin, node] : pins) {
    if (!used.count(pin)) throw Mux2Error(cell.name + " has no port " + pin);
  }
  return line + " " + model + "\n";
}

std::string level(bool high) { return high ? "hi" : "0"; }

// Nodes inside the cell, in the order first met
std::vector<std::string> inner_nodes(const SpiceSubckt& cell) {
  std::set<std::string> seen;
  for (const std::string& port : cell.ports) seen.insert(lowercase(port));
  std::vector<std::string> nodes;
  for (const SpiceDevice& device : cell.devices) {
    for (const std::string& node : device.nodes) {
      if (node == "0" || !seen.insert(lowercase(node)).second) continue;
      nodes.push_back(lowercase(node));
    }
  }
  return nodes;
}

constexpr double probe_tolerance = 0.01;

const char* const probe_channel = "probe_header_channel";
const char* const probe_body = "probe_header_body";

}  // namespace

std::string Mux2State::name() const {
  return std::string("a0") + (a0 ? "1" : "0") + "a1" + (a1 ? "1" : "0") + "s" + (s ? "1" : "0");
}

std::string Mux2State::label() const {
  return std::string("A0 ") + (a0 ? "1" : "0") + ", A1 " + (a1 ? "1" : "0") + ", S " + (s ? "1" : "0");
}

std::vector<Mux2State> mux2_states() {
  std::vector<Mux2State> states;
  for (unsigned code = 0; code < 8; ++code) states.push_back({(code & 4u) != 0, (code & 2u) != 0, (code & 1u) != 0});
  return states;
}

std::vector<Mux2State> rule_one_states() {
  std::vector<Mux2State> states;
  for (const Mux2State& state : mux2_states()) {
    if (state.rule_one()) states.push_back(state);
  }
  return states;
}

Mux2State mux2_state(const std::string& name) {
  for (const Mux2State& state : mux2_states()) {
    if (state.name() == lowercase(name)) return state;
  }
  throw Mux2Error("no state " + name + " (states are named as a01a10s1)");
}

Headers find_headers(const SpiceSubckt& cell) {
  Headers headers;
  for (const SpiceDevice& device : cell.devices) {
    if (!is_pfet(device) || !is_sleep_device(device)) continue;
    const bool drain_on_supply = same_name(device.nodes[0], "VPWR");
    const bool source_on_supply = same_name(device.nodes[2], "VPWR");
    if (drain_on_supply == source_on_supply || !same_name(device.nodes[3], "VPB")) {
      throw Mux2Error(cell.name + ": " + device.name + " is gated by SLEEP but does not lie from VPWR to a virtual "
                      "supply with its body on VPB");
    }
    const std::string rail = lowercase(drain_on_supply ? device.nodes[2] : device.nodes[0]);
    if (!headers.rail.empty() && rail != headers.rail) {
      throw Mux2Error(cell.name + ": headers reach two virtual supplies, " + headers.rail + " and " + rail);
    }
    headers.rail = rail;
    headers.devices.push_back(&device);
  }
  if (headers.devices.empty()) throw Mux2Error(cell.name + " has no header (a pfet gated by SLEEP) to short");
  return headers;
}

std::string short_header(const std::string& netlist_path, const std::string& cell, const std::string& renamed) {
  const SpiceNetlist netlist = read_netlist(netlist_path);
  const SpiceSubckt& subckt = find_cell(netlist, cell);
  const Headers headers = find_headers(subckt);

  // A 1 mOhm resistor in place of each finger, as footer_delay shorts them,
  // would carry a femtoamp as a femtovolt, under the rounding of a node at
  // 1.8 V, and moved the shorted Rule 1 current by a third. One 0 V source
  // makes the short exact, and parallel sources would make a loop.
  std::map<int, std::string> replaced;
  for (const SpiceDevice* device : headers.devices) {
    replaced[device->line] = "* " + device->name + " shorted by vheader_short";
  }
  const SpiceDevice& first = *headers.devices.front();
  const std::string& supply = same_name(first.nodes[0], "VPWR") ? first.nodes[0] : first.nodes[2];
  replaced[first.line] = "vheader_short " + supply + " " + headers.rail + " 0";
  try {
    return rewrite_subckt(netlist_path, subckt, renamed, replaced);
  } catch (const SpiceError& error) {
    throw Mux2Error(error.what());
  }
}

std::string probe_headers(const std::string& netlist_path, const std::string& cell, const std::string& renamed) {
  const SpiceNetlist netlist = read_netlist(netlist_path);
  const SpiceSubckt& subckt = find_cell(netlist, cell);
  const Headers headers = find_headers(subckt);
  for (const std::string& node : inner_nodes(subckt)) {
    if (node == probe_channel || node == probe_body) throw Mux2Error(cell + " already has a node " + node);
  }

  std::vector<std::string> lines;
  {
    std::istringstream text(file_text(netlist_path));
    for (std::string line; std::getline(text, line);) lines.push_back(line);
  }

  // Each header card with its VPWR terminal and body moved; the nodes must
  // sit on its first line, as every netlist we read writes them.
  std::map<int, std::string> replaced;
  std::string supply, well;
  for (const SpiceDevice* device : headers.devices) {
    std::istringstream words(lines.at(static_cast<std::size_t>(device->line - 1)));
    std::vector<std::string> tokens;
    for (std::string word; words >> word;) tokens.push_back(word);
    if (tokens.size() < 6 || !same_name(tokens[0], device->name)) {
      throw Mux2Error(netlist_path + ":" + std::to_string(device->line) + ": the nodes of " + device->name +
                      " are not on its first line");
    }
    for (std::size_t i = 0; i < 4; ++i) {
      if (!same_name(tokens[i + 1], device->nodes[i])) {
        throw Mux2Error(netlist_path + ":" + std::to_string(device->line) + ": the nodes of " + device->name +
                        " are not on its first line");
      }
    }
    const std::size_t terminal = same_name(tokens[1], "VPWR") ? 1 : 3;
    supply = tokens[terminal];
    well = tokens[4];
    tokens[terminal] = probe_channel;
    tokens[4] = probe_body;

    std::string card;
    for (const std::string& token : tokens) card += (card.empty() ? "" : " ") + token;
    for (std::size_t next = static_cast<std::size_t>(device->line);
         next < lines.size() && !lines[next].empty() && lines[next][0] == '+'; ++next) {
      card += "\n" + lines[next];
    }
    replaced[device->line] = card;
  }

  const std::string added = "vheader_channel " + supply + " " + probe_channel + " 0\n" + "vheader_body " + well + " " +
                            probe_body + " 0\n";
  try {
    return rewrite_subckt(netlist_path, subckt, renamed, replaced, added);
  } catch (const SpiceError& error) {
    throw Mux2Error(error.what());
  }
}

std::string mux2_leak_deck(const std::string& header, const std::string& title, const SpiceSubckt& cell,
                           const SpiceSubckt& kit, const Headers& headers) {
  const std::string shorted = cell.name + "_shorted";
  const std::string probed = cell.name + "_probed";
  std::ostringstream deck;
  std::ostringstream sources;
  // The shorted copy with S high draws microamps through its floating select
  // node, and the operating point took over 500 iterations to settle at tt.
  deck << "* " << title << "\n"
       << header << ".option itl1=2000\n.include " << mux2_cell_file << "\n.include " << mux2_kit_file << "\n.include "
       << mux2_shorted_file << "\n.include " << mux2_probed_file << "\n"
       << "vhi hi 0 {vdd}\nvsupply vdd 0 {vdd}\n";

  // the cell asleep and its copies, and the kit cell, each on its own supplies
  auto place = [&](const std::string& name, const SpiceSubckt& ports, const std::string& model, const Mux2State& state,
                   bool sleep_pins) {
    std::map<std::string, std::string> pins{{"A0", level(state.a0)},
                                            {"A1", level(state.a1)},
                                            {"S", level(state.s)},
                                            {"VGND", "0"},
                                            {"VNB", "0"},
                                            {"VPB", "vpb_" + name},
                                            {"VPWR", "vpwr_" + name},
                                            {"X", "x_" + name}};
    if (sleep_pins) {
      pins["SLEEP"] = "hi";
      pins["SLEEP_B"] = "0";
    }
    deck << instance("x" + name, ports, model, pins);
    sources << "vpwr_" << name << " vpwr_" << name << " 0 {vdd}\nvpb_" << name << " vpb_" << name << " 0 {vdd}\n";
  };
  for (const Mux2State& state : mux2_states()) place("sleep_" + state.name(), cell, cell.name, state, true);
  for (const Mux2State& state : mux2_states()) place("kit_" + state.name(), kit, kit.name, state, false);
  for (const Mux2State& state : rule_one_states()) {
    place("shorted_" + state.name(), cell, shorted, state, true);
    place("probed_" + state.name(), cell, probed, state, true);
  }
  deck << sources.str() << control_block() << "op\nset numdgt=15\nprint v(vdd)\n";

  // sleep supply current: out of VPWR and VPB together
  auto supply = [](const std::string& name) {
    return "-1e12*(i(vpwr_" + name + ") + i(vpb_" + name + "))";
  };
  std::string figures;
  for (const std::string version : {"sleep", "kit"}) {
    for (const Mux2State& state : mux2_states()) {
      const std::string name = version + "_" + state.name();
      deck << "let " << name << "_pa = " << supply(name) << "\n";
      figures += " " + name + "_pa";
    }
  }
  for (const Mux2State& state : rule_one_states()) {
    const std::string id = state.name();
    deck << "let shorted_" << id << "_pa = " << supply("shorted_" + id) << "\n"
         << "let probed_" << id << "_pa = " << supply("probed_" + id) << "\n"
         << "let header_channel_" << id << "_pa = 1e12*i(v.xprobed_" << id << ".vheader_channel)\n"
         << "let header_body_" << id << "_pa = 1e12*i(v.xprobed_" << id << ".vheader_body)\n"
         << "let rail_" << id << "_v = v(xprobed_" << id << "." << headers.rail << ")\n";
    figures += " shorted_" + id + "_pa probed_" + id + "_pa header_channel_" + id + "_pa header_body_" + id +
               "_pa rail_" + id + "_v";
  }
  deck << "print" << figures << "\n";

  // node voltages for the second simulation
  auto voltages = [&](const std::string& name, const SpiceSubckt& ports) {
    deck << "print v(x_" << name << ")";
    for (const std::string& node : inner_nodes(ports)) deck << " v(x" << name << "." << node << ")";
    deck << "\n";
  };
  for (const Mux2State& state : mux2_states()) voltages("sleep_" + state.name(), cell);
  for (const Mux2State& state : mux2_states()) voltages("kit_" + state.name(), kit);
  for (const Mux2State& state : rule_one_states()) voltages("shorted_" + state.name(), cell);
  deck << ".endc\n.end\n";
  return deck.str();
}

const StateCurrent& Mux2Leakage::worst_sleep() const {
  if (sleep.empty()) throw Mux2Error("no sleep states");
  return *std::max_element(sleep.begin(), sleep.end(),
                           [](const StateCurrent& a, const StateCurrent& b) { return a.pa < b.pa; });
}

const StateCurrent& Mux2Leakage::worst_kit() const {
  if (kit.empty()) throw Mux2Error("no kit states");
  return *std::max_element(kit.begin(), kit.end(),
                           [](const StateCurrent& a, const StateCurrent& b) { return a.pa < b.pa; });
}

const RuleOneCurrents& Mux2Leakage::worst_cut() const {
  if (rule_one.empty()) throw Mux2Error("no Rule 1 states");
  return *std::max_element(rule_one.begin(), rule_one.end(), [](const RuleOneCurrents& a, const RuleOneCurrents& b) {
    return a.cut_ratio() < b.cut_ratio();
  });
}

Mux2Leakage read_mux2_leakage(const NgspiceOutput& output, double vdd) {
  const double printed_vdd = output.single("v(vdd)");
  if (std::fabs(printed_vdd - vdd) > 1e-9) {
    throw Mux2Error(output.source + ": v(vdd) = " + figure(printed_vdd, 8) + ", the corner's vdd is " + figure(vdd, 8));
  }
  auto current = [&](const std::string& name) {
    const double value = output.single(name);
    if (!(value > 0)) throw Mux2Error(output.source + ": " + name + " = " + figure(value) + ", not above 0");
    return value;
  };

  Mux2Leakage leakage;
  for (const Mux2State& state : mux2_states()) {
    leakage.sleep.push_back({state, current("sleep_" + state.name() + "_pa")});
    leakage.kit.push_back({state, current("kit_" + state.name() + "_pa")});
  }
  for (const Mux2State& state : rule_one_states()) {
    const std::string id = state.name();
    RuleOneCurrents currents;
    currents.state = state;
    currents.sleep_pa = current("sleep_" + id + "_pa");
    currents.shorted_pa = current("shorted_" + id + "_pa");
    currents.header_channel_pa = output.single("header_channel_" + id + "_pa");
    currents.header_body_pa = output.single("header_body_" + id + "_pa");
    currents.rail_v = output.single("rail_" + id + "_v");

    // The probes are 0 V sources, so the probed copy draws what the cell draws
    // to within the operating point's tolerance (0.05% seen at tt).
    const double probed = output.single("probed_" + id + "_pa");
    if (std::fabs(probed - currents.sleep_pa) > probe_tolerance * currents.sleep_pa) {
      throw Mux2Error(output.source + ": the probed copy draws " + figure(probed, 8) + " pA in " + state.label() +
                      ", the cell " + figure(currents.sleep_pa, 8) + " pA");
    }
    leakage.rule_one.push_back(currents);
  }
  return leakage;
}

std::vector<std::string> mux2_findings(const Mux2Leakage& leakage, const SpecRow& kit_row, const SpecRow& cut_row,
                                       const std::string& corner) {
  std::vector<std::string> findings;
  if (kit_row.max && kit_row.applies_at(corner) && leakage.leakage_kit_ratio() > *kit_row.max) {
    findings.push_back("worst sleep state " + figure(leakage.leakage_kit_ratio()) + " times " + mux2_kit +
                       ", over " + figure(*kit_row.max));
  }
  if (cut_row.max && cut_row.applies_at(corner) && leakage.header_cut_ratio() > *cut_row.max) {
    findings.push_back("header cut " + figure(leakage.header_cut_ratio()) + " in " +
                       leakage.worst_cut().state.label() + ", over " + figure(*cut_row.max));
  }
  return findings;
}

void report_mux2_leakage(std::ostream& out, const std::string& corner, const Mux2Leakage& leakage) {
  const std::string cell = std::string(mux2_cell) + " " + corner;
  out << "mux2_leak " << corner << ": sleep supply current is the current drawn from VPWR and VPB together, "
      << "with SLEEP high, SLEEP_B low, A0, A1 and S each held at a rail, and VGND and VNB at 0 V\n";
  for (const StateCurrent& state : leakage.sleep) {
    out << cell << " asleep, " << state.state.label() << ": " << figure(state.pa) << " pA\n";
  }
  for (const StateCurrent& state : leakage.kit) {
    out << mux2_kit << " " << corner << ", " << state.state.label() << ": " << figure(state.pa) << " pA\n";
  }
  const StateCurrent& worst = leakage.worst_sleep();
  const StateCurrent& kit = leakage.worst_kit();
  out << cell << " worst asleep is " << worst.state.label() << ", " << figure(worst.pa) << " pA, against "
      << figure(kit.pa) << " pA for " << mux2_kit << " at " << kit.state.label() << "\n";
  for (const RuleOneCurrents& state : leakage.rule_one) {
    const std::string prefix = cell + " Rule 1, " + state.state.label() + ": ";
    out << prefix << figure(state.sleep_pa) << " pA, " << figure(state.shorted_pa) << " pA with the header shorted, "
        << figure(state.cut_ratio()) << " of it\n"
        << prefix << "header channel " << figure(state.header_channel_pa) << " pA from VPWR and body "
        << figure(state.header_body_pa) << " pA from VPB, " << figure(state.rest_pa())
        << " pA through the rest of the cell, virtual supply at " << figure(state.rail_v) << " V\n";
  }
  out << "sleep_worst_pa = " << figure(worst.pa, 6) << "\n"
      << "kit_worst_pa = " << figure(kit.pa, 6) << "\n"
      << "leakage_kit_ratio = " << figure(leakage.leakage_kit_ratio(), 6) << "\n"
      << "header_cut_ratio = " << figure(leakage.header_cut_ratio(), 6) << "\n";
}

Mux2Leakage run_mux2_leak(const Mux2Run& run, double* cpu_s) {
  namespace fs = std::filesystem;
  if (!fs::is_regular_file(run.netlist)) throw Mux2Error(run.netlist + ": no netlist");
  if (!fs::is_regular_file(run.kit_netlist)) throw Mux2Error(run.kit_netlist + ": no netlist");
  const SpiceNetlist cells = read_netlist(run.netlist);
  const SpiceNetlist kits = read_netlist(run.kit_netlist);
  const SpiceSubckt& cell = find_cell(cells, mux2_cell);
  const SpiceSubckt& kit = find_cell(kits, mux2_kit);
  const Headers headers = find_headers(cell);

  fs::create_directories(run.folder);
  forget_run(run.folder);
  // the two subcircuits alone, because a netlist may hold other cells
  try {
    write_text(run.folder / mux2_cell_file, subckt_text(run.netlist, mux2_cell));
    write_text(run.folder / mux2_kit_file, subckt_text(run.kit_netlist, mux2_kit));
  } catch (const SpiceError& error) {
    throw Mux2Error(error.what());
  }
  write_text(run.folder / mux2_shorted_file, short_header(run.netlist, mux2_cell, std::string(mux2_cell) + "_shorted"));
  write_text(run.folder / mux2_probed_file, probe_headers(run.netlist, mux2_cell, std::string(mux2_cell) + "_probed"));

  const std::string title = "mux2_leak at " + run.corner + ": " + mux2_cell + " asleep against " + mux2_kit +
                            " and against its header shorted";
  const NgspiceOutput output = run_ngspice(run.folder, mux2_leak_deck(run.header, title, cell, kit, headers));
  if (cpu_s != nullptr) *cpu_s = output.cpu_s;
  return read_mux2_leakage(output, run.vdd);
}

}  // namespace rungclamp
