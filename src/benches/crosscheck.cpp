#include "benches/crosscheck.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <limits>
#include <map>
#include <regex>
#include <sstream>

namespace rungclamp {

double analysis_temperature(const std::string& text, const std::string& source) {
  static const std::regex line(R"(Doing analysis at TEMP\s*=\s*(\S+))");
  std::vector<double> found;
  for (auto match = std::sregex_iterator(text.begin(), text.end(), line); match != std::sregex_iterator(); ++match) {
    const std::string value = (*match)[1];
    char* end = nullptr;
    const double temp = std::strtod(value.c_str(), &end);
    if (end == value.c_str() || *end != '\0') throw CrosscheckError(source + ": temperature is not a number: " + value);
    found.push_back(temp);
  }
  if (found.size() != 1) {
    throw CrosscheckError(source + ": " + std::to_string(found.size()) + " analysis temperatures, expected one");
  }
  return found.front();
}

namespace {

bool starts_with(const std::string& text, const std::string& prefix) {
  return text.size() >= prefix.size() && text.compare(0, prefix.size(), prefix) == 0;
}

bool ends_with(const std::string& text, const std::string& suffix) {
  return text.size() >= suffix.size() && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

std::string number(double value) {
  std::ostringstream text;
  text << std::setprecision(12) << value;
  return text.str();
}

std::string figure(double value, int digits) {
  std::ostringstream text;
  text << std::setprecision(digits) << value;
  return text.str();
}

std::string where(const SpiceSubckt& cell, const SpiceDevice& device) {
  return cell.name + ": " + device.name + " (line " + std::to_string(device.line) + ")";
}

double required(const SpiceSubckt& cell, const SpiceDevice& device, const std::string& key) {
  auto found = device.params.find(key);
  if (found == device.params.end()) throw CrosscheckError(where(cell, device) + " has no " + key);
  return found->second;
}

double width_um(const SpiceSubckt& cell, const SpiceDevice& device) {
  if (!device.width_nm) throw CrosscheckError(where(cell, device) + " has no w");
  return *device.width_nm / 1000.0;
}

double length_um(const SpiceSubckt& cell, const SpiceDevice& device) {
  if (!device.length_nm) throw CrosscheckError(where(cell, device) + " has no l");
  return *device.length_nm / 1000.0;
}

// The second deck stands for the cell only if it has nothing but single MOS
// devices and capacitors, which carry no current at an operating point.
void check_devices(const SpiceSubckt& cell) {
  for (const SpiceDevice& device : cell.devices) {
    if (device.kind == 'C') continue;
    if (!is_mos(device)) throw CrosscheckError(where(cell, device) + " is neither a MOS device nor a capacitor");
    if (device.nodes.size() != 4) throw CrosscheckError(where(cell, device) + " has not four nodes (d g s b)");
    for (const char* key : {"m", "mult", "nf"}) {
      auto found = device.params.find(key);
      if (found != device.params.end() && found->second != 1) {
        throw CrosscheckError(where(cell, device) + ": " + key + " other than 1");
      }
    }
    width_um(cell, device);
    length_um(cell, device);
  }
}

// Magic writes um and um2 under the kit's scale of 1u; metres are taken too
double area_um2(double value) { return value < 1e-6 ? value * 1e12 : value; }
double perimeter_um(double value) { return spice_length_nm(value) / 1000.0; }

std::string model_name(const std::string& model) {
  const std::string prefix = "sky130_fd_pr__";
  return starts_with(model, prefix) ? model.substr(prefix.size()) : model;
}

std::string control(const std::vector<SecondElement>& elements, const std::vector<std::string>& sources) {
  std::string text = control_block() + "op\nset numdgt=15\n";
  for (std::size_t i = 0; i < elements.size(); ++i) {
    text += "let " + elements[i].figure + " = " + sources[i] + "\n";
  }
  for (const SecondElement& element : elements) text += "print " + element.figure + "\n";
  return text + ".endc\n.end\n";
}


// States printed as <prefix><state>_pw, other than worst and mean, by state
std::map<std::string, double> printed_states(const NgspiceOutput& output, const std::string& prefix) {
  const std::string suffix = "_pw";
  std::map<std::string, double> states;
  for (const auto& [name, values] : output.values) {
    if (!starts_with(name, prefix) || !ends_with(name, suffix) || name.size() <= prefix.size() + suffix.size()) continue;
    const std::string state = name.substr(prefix.size(), name.size() - prefix.size() - suffix.size());
    if (state == "worst" || state == "mean") continue;
    states[state] = output.single(name);
  }
  return states;
}

std::string state_names(const std::map<std::string, double>& states) {
  std::string names;
  for (const auto& [state, value] : states) names += (names.empty() ? "" : ", ") + state;
  return names.empty() ? "none" : names;
}

double worst(const std::map<std::string, double>& states) {
  double result = -std::numeric_limits<double>::infinity();
  for (const auto& [state, value] : states) result = std::max(result, value);
  return result;
}

double mean(const std::map<std::string, double>& states) {
  double sum = 0;
  for (const auto& [state, value] : states) sum += value;
  return sum / static_cast<double>(states.size());
}

// A printed summary line against the figure recomputed from the states
void agree(const NgspiceOutput& output, const std::string& name, double expected, const std::string& given) {
  const double printed = output.single(name);
  const bool finite = std::isfinite(printed) && std::isfinite(expected);
  if (!finite || std::fabs(printed - expected) > 1e-9 * std::max(std::fabs(printed), std::fabs(expected))) {
    throw CrosscheckError(output.source + ": " + name + " = " + figure(printed, 10) + ", but " + given + " " +
                          figure(expected, 10));
  }
}

// A ratio line that the bench prints once for each cell. With one cell it is
// held like any other summary line. With several, as many lines as cells must
// be printed and one of them must agree with this cell's states.
void agree_with_one(const NgspiceOutput& output, const std::string& name, double expected, const std::string& given,
                    std::size_t cells) {
  auto found = output.values.find(name);
  if (found == output.values.end()) throw NgspiceError(output.source + ": no figure " + name);
  const std::vector<double>& printed = found->second;
  if (printed.size() != cells) {
    throw CrosscheckError(output.source + ": " + name + " has " + std::to_string(printed.size()) + " values for " +
                          std::to_string(cells) + " cells");
  }
  if (cells == 1) {
    agree(output, name, expected, given);
    return;
  }
  std::string values;
  for (double value : printed) {
    if (std::isfinite(value) && std::isfinite(expected) &&
        std::fabs(value - expected) <= 1e-9 * std::max(std::fabs(value), std::fabs(expected))) {
      return;
    }
    values += (values.empty() ? "" : ", ") + figure(value, 10);
  }
  throw CrosscheckError(output.source + ": " + name + " = " + values + ", but " + given + " " + figure(expected, 10));
}

// Cells whose sleep states the bench printed, from their worst lines
std::vector<std::string> printed_cells(const NgspiceOutput& output) {
  const std::string suffix = "_sleep_worst_pw";
  std::vector<std::string> cells;
  for (const auto& [name, values] : output.values) {
    if (ends_with(name, suffix) && name.size() > suffix.size()) cells.push_back(name.substr(0, name.size() - suffix.size()));
  }
  return cells;
}

bool between(const SpiceDevice& device, const std::string& one, const std::string& other) {
  return (same_name(device.nodes[0], one) && same_name(device.nodes[2], other)) ||
         (same_name(device.nodes[0], other) && same_name(device.nodes[2], one));
}

// Lines of a second deck as they are built
struct DeckParts {
  std::string body;
  std::vector<std::string> sources;
  std::vector<SecondElement> elements;
};

const std::string bare_diffusion = " ad=" + number(bare_drain_area_um2) + " as=" + number(bare_drain_area_um2);

// An nfet with w and l only, drain at bias and the rest at 0, as element
// x<id> on source v<id>
void add_off_nfet(DeckParts& parts, const std::string& id, const std::string& role, const std::string& figure_name,
                  const SpiceSubckt& cell, const SpiceDevice& device, double bias) {
  const std::string node = "n" + id;
  parts.body += "x" + id + " " + node + " 0 0 0 " + device.model + " w=" + number(width_um(cell, device)) +
                " l=" + number(length_um(cell, device)) + bare_diffusion + "\n";
  parts.body += "v" + id + " " + node + " 0 " + number(bias) + "\n";
  parts.sources.push_back("-i(v" + id + ")");
  parts.elements.push_back({device.name + " " + role + " " + model_name(device.model) + " w " +
                                figure(width_um(cell, device), 6) + " l " + figure(length_um(cell, device), 6) +
                                ", drain at " + figure(bias, 6) + " V",
                            figure_name});
}

// One diffusion's junction at bias: its device with every terminal but the
// body at bias, less a twin with no diffusion
void add_junction(DeckParts& parts, std::size_t index, const Junction& junction, double bias) {
  const std::string id = std::to_string(index);
  const std::string node = "nj" + id;
  const std::string twin = "nk" + id;
  const std::string size = " " + junction.model + " w=" + number(junction.width_um) + " l=" + number(junction.length_um);
  const std::string width = number(junction.width_um);
  parts.body += "xj" + id + " " + node + " " + node + " " + node + " 0" + size + " ad=" + number(junction.area_um2) +
                " pd=" + number(junction.perimeter_um + junction.width_um) + " as=" + number(bare_drain_area_um2) +
                " ps=" + width + "\n";
  parts.body += "xk" + id + " " + twin + " " + twin + " " + twin + " 0" + size + bare_diffusion + " pd=" + width +
                " ps=" + width + "\n";
  parts.body += "vj" + id + " " + node + " 0 " + number(bias) + "\n";
  parts.body += "vk" + id + " " + twin + " 0 " + number(bias) + "\n";
  parts.sources.push_back("i(vk" + id + ") - i(vj" + id + ")");
  parts.elements.push_back({junction.device + " " + junction.terminal + " junction on " + junction.node + ", " +
                                figure(junction.area_um2, 6) + " um2, " + figure(junction.perimeter_um, 6) +
                                " um, at " + figure(bias, 6) + " V",
                            "junction_" + id + "_a"});
}

}  // namespace

std::string bench_name(const std::string& kit_cell) {
  const std::string name = lowercase(kit_cell);
  const std::size_t library = name.rfind("__");
  return library == std::string::npos ? name : name.substr(library + 2);
}

BenchState read_bench_state(const std::string& log_path, const std::string& cell, const std::string& kit_cell,
                            const std::string& state) {
  std::ifstream input(log_path);
  if (!input) throw CrosscheckError(log_path + ": cannot read the bench log");
  std::stringstream text;
  text << input.rdbuf();
  return bench_state_from_text(text.str(), log_path, cell, kit_cell, state);
}

BenchState bench_state_from_text(const std::string& text, const std::string& source, const std::string& cell,
                                 const std::string& kit_cell, const std::string& state) {
  BenchState result;
  result.cell = lowercase(cell);
  result.kit = bench_name(kit_cell);
  result.state = lowercase(state);
  std::string instance;
  if (starts_with(result.state, "sleep_")) {
    result.mode = BenchMode::sleep;
    instance = result.cell + "_" + result.state;
  } else if (starts_with(result.state, "awake_")) {
    result.mode = BenchMode::awake;
    instance = result.cell + "_" + result.state;
  } else if (starts_with(result.state, "kit_")) {
    result.mode = BenchMode::kit;
    instance = result.kit + result.state.substr(3);
  } else {
    throw CrosscheckError("state " + state + " is none of sleep_..., awake_... and kit_...");
  }

  const NgspiceOutput output = parse_ngspice_output(text, source);
  result.temp = analysis_temperature(text, source);
  result.vdd = output.single("v(vdd)");
  result.leakage_pw = output.single(instance + "_pw");
  if (result.mode == BenchMode::sleep) {
    result.output_v = output.single("v(y_" + instance + ")");
    result.virtual_ground_v = output.single("v(x" + instance + ".vgndv)");
  }
  check_bench_summary(output, result.cell, "sleep");
  check_bench_summary(output, result.cell, "awake");
  check_kit_summary(output, result.cell, result.kit);

  // the other cells of the deck
  for (const std::string& other : printed_cells(output)) {
    check_bench_summary(output, other, "sleep");
    check_bench_summary(output, other, "awake");
  }
  return result;
}

void check_bench_summary(const NgspiceOutput& output, const std::string& cell, const std::string& mode) {
  const std::string prefix = lowercase(cell) + "_" + mode + "_";
  const auto states = printed_states(output, prefix);
  if (states.empty()) throw CrosscheckError(output.source + ": no " + mode + " states of " + cell);

  const std::string given = "the " + std::to_string(states.size()) + " states printed give";
  agree(output, prefix + "worst_pw", worst(states), given);
  agree(output, prefix + "mean_pw", mean(states), given);
}

void check_kit_summary(const NgspiceOutput& output, const std::string& cell, const std::string& kit_cell) {
  const std::string name = lowercase(cell);
  const std::string kit = bench_name(kit_cell);
  const auto sleep = printed_states(output, name + "_sleep_");
  const auto awake = printed_states(output, name + "_awake_");
  const auto kit_states = printed_states(output, kit + "_");

  // a kit state left out of the log could hide one left out of the kit's worst
  auto same_inputs = [&](const std::map<std::string, double>& states, const std::string& label) {
    if (state_names(states) != state_names(kit_states)) {
      throw CrosscheckError(output.source + ": " + kit + " has states " + state_names(kit_states) + ", but the " +
                            label + " states of " + name + " are " + state_names(states));
    }
  };
  same_inputs(sleep, "sleep");
  same_inputs(awake, "awake");
  if (kit_states.empty()) throw CrosscheckError(output.source + ": no states of " + kit);

  agree(output, kit + "_worst_pw", worst(kit_states),
        "the " + std::to_string(kit_states.size()) + " states printed give");
  const std::string by_states = "the states printed give";
  const std::size_t cells = std::max<std::size_t>(printed_cells(output).size(), 1);
  agree_with_one(output, "sleep_kit_ratio", worst(sleep) / worst(kit_states), by_states, cells);
  agree_with_one(output, "awake_kit_ratio", worst(awake) / worst(kit_states), by_states, cells);
  agree_with_one(output, "active_sleep_ratio", mean(awake) / mean(sleep), by_states, cells);
}

std::vector<const SpiceDevice*> footer_devices(const SpiceSubckt& cell) {
  check_devices(cell);
  std::vector<const SpiceDevice*> footers;
  for (const SpiceDevice& device : cell.devices) {
    if (!is_mos(device) || !same_name(device.nodes[1], "SLEEP_B")) continue;
    const bool forward = same_name(device.nodes[0], "vgndv") && same_name(device.nodes[2], "VGND");
    const bool reverse = same_name(device.nodes[0], "VGND") && same_name(device.nodes[2], "vgndv");
    if (!is_nfet(device) || !(forward || reverse)) {
      throw CrosscheckError(where(cell, device) + " has its gate on SLEEP_B but is not an nfet between VGND and vgndv");
    }
    footers.push_back(&device);
  }
  if (footers.empty()) throw CrosscheckError(cell.name + ": no device has its gate on SLEEP_B");
  return footers;
}

std::vector<Junction> n_junctions(const SpiceSubckt& cell, const std::vector<std::string>& nodes) {
  check_devices(cell);
  auto floating = [&](const std::string& node) {
    return std::any_of(nodes.begin(), nodes.end(), [&](const std::string& name) { return same_name(name, node); });
  };

  std::vector<Junction> junctions;
  for (const SpiceDevice& device : cell.devices) {
    if (!is_nfet(device)) continue;
    const double width = width_um(cell, device);
    const std::pair<int, const char*> terminals[] = {{0, "drain"}, {2, "source"}};
    for (const auto& [index, terminal] : terminals) {
      if (!floating(device.nodes[index])) continue;
      const std::string side = index == 0 ? "d" : "s";
      Junction junction;
      junction.device = device.name;
      junction.terminal = terminal;
      junction.node = device.nodes[index];
      junction.area_um2 = area_um2(required(cell, device, "a" + side));

      // The MOS model clamps a perimeter shorter than its gate edge to 0, so we do too
      junction.perimeter_um = std::max(0.0, perimeter_um(required(cell, device, "p" + side)) - width);
      junction.model = device.model;
      junction.width_um = width;
      junction.length_um = length_um(cell, device);
      junctions.push_back(junction);
    }
  }
  if (junctions.empty()) throw CrosscheckError(cell.name + ": no n diffusion on the floating nodes");
  return junctions;
}

std::vector<const SpiceDevice*> pullup_devices(const SpiceSubckt& cell) {
  check_devices(cell);
  std::vector<const SpiceDevice*> pullups;
  for (const SpiceDevice& device : cell.devices) {
    if (!is_pfet(device)) continue;
    if (!same_name(device.nodes[0], "VPWR") && !same_name(device.nodes[2], "VPWR")) {
      throw CrosscheckError(where(cell, device) + " is a pfet with no terminal on VPWR");
    }
    pullups.push_back(&device);
  }
  if (pullups.empty()) throw CrosscheckError(cell.name + ": no pfet");
  return pullups;
}

std::vector<const SpiceDevice*> pulldown_devices(const SpiceSubckt& cell) {
  check_devices(cell);
  std::vector<const SpiceDevice*> pulldowns;
  for (const SpiceDevice& device : cell.devices) {
    if (!is_nfet(device)) continue;
    if (!between(device, "Y", "VGND")) throw CrosscheckError(where(cell, device) + " is an nfet but not between Y and VGND");
    pulldowns.push_back(&device);
  }
  if (pulldowns.empty()) throw CrosscheckError(cell.name + ": no nfet");
  return pulldowns;
}

SecondDeck sleep_deck(const SpiceSubckt& cell, const Corner& corner, const BenchState& state) {
  if (state.mode != BenchMode::sleep) throw CrosscheckError("the sleep deck needs a sleep state, not " + state.state);
  auto voltage = [&](const std::string& node) {
    if (same_name(node, "Y")) return state.output_v;
    if (same_name(node, "vgndv")) return state.virtual_ground_v;
    throw CrosscheckError(cell.name + ": no bench voltage for node " + node);
  };

  // footer fingers, channel and drain gate edge
  DeckParts parts;
  const auto footers = footer_devices(cell);
  for (std::size_t i = 0; i < footers.size(); ++i) {
    const std::string index = std::to_string(i);
    add_off_nfet(parts, "f" + index, "footer", "footer_" + index + "_a", cell, *footers[i], voltage("vgndv"));
  }

  // n diffusions to the p-well on the floating nodes. Y's p diffusion in the
  // n-well is left out: its current flows from VPB into Y, so the bench
  // already counts it on the supply side of the same total.
  const auto junctions = n_junctions(cell, {"Y", "vgndv"});
  for (std::size_t i = 0; i < junctions.size(); ++i) add_junction(parts, i, junctions[i], voltage(junctions[i].node));

  SecondDeck deck;
  deck.elements = parts.elements;
  deck.text = "Crosscheck of " + cell.name + " " + state.state + " at " + corner.name +
              ": bare footer fingers and n junctions\n" + corner_header(corner) + parts.body +
              control(parts.elements, parts.sources);
  return deck;
}

SecondDeck awake_deck(const SpiceSubckt& cell, const Corner& corner) {
  SecondDeck deck;
  std::vector<std::string> sources;
  std::string body = "vhi hi 0 {vdd}\n";

  const auto pullups = pullup_devices(cell);
  for (std::size_t i = 0; i < pullups.size(); ++i) {
    const SpiceDevice& device = *pullups[i];
    const std::string node = "np" + std::to_string(i);
    body += "xp" + std::to_string(i) + " 0 hi " + node + " " + node + " " + device.model +
            " w=" + number(width_um(cell, device)) + " l=" + number(length_um(cell, device)) + bare_diffusion + "\n";
    body += "vp" + std::to_string(i) + " " + node + " 0 {vdd}\n";
    sources.push_back("-i(vp" + std::to_string(i) + ")");
    deck.elements.push_back({device.name + " pull-up " + model_name(device.model) + " w " +
                                 figure(width_um(cell, device), 6) + " l " + figure(length_um(cell, device), 6) +
                                 ", off with " + figure(corner.vdd, 6) + " V across",
                             "pullup_" + std::to_string(i) + "_a"});
  }

  deck.text = "Crosscheck of " + cell.name + " awake at " + corner.name + ": bare pull-up pfets\n" +
              corner_header(corner) + body + control(deck.elements, sources);
  return deck;
}

SecondDeck kit_deck(const SpiceSubckt& kit, const Corner& corner, const BenchState& state) {
  if (state.mode != BenchMode::kit) throw CrosscheckError("the kit deck needs a kit state, not " + state.state);
  static const std::regex every_input_low("kit_([a-z]+0)+");
  if (!std::regex_match(state.state, every_input_low)) {
    throw CrosscheckError("the kit deck holds the state with every input at 0, not " + state.state);
  }

  // Every input at 0 leaves Y at vdd only if each gate is an input and each pfet pulls Y up
  check_devices(kit);
  for (const SpiceDevice& device : kit.devices) {
    if (!is_mos(device)) continue;
    const std::string& gate = device.nodes[1];
    const bool port = std::any_of(kit.ports.begin(), kit.ports.end(),
                                  [&](const std::string& name) { return same_name(name, gate); });
    const bool rail = same_name(gate, "Y") || same_name(gate, "VGND") || same_name(gate, "VNB") ||
                      same_name(gate, "VPB") || same_name(gate, "VPWR");
    if (!port || rail) throw CrosscheckError(where(kit, device) + " has its gate on " + gate + ", which is no input");
    if (is_pfet(device) && !between(device, "VPWR", "Y")) {
      throw CrosscheckError(where(kit, device) + " is a pfet but not between VPWR and Y");
    }
  }

  DeckParts parts;
  const auto pulldowns = pulldown_devices(kit);
  for (std::size_t i = 0; i < pulldowns.size(); ++i) {
    const std::string index = std::to_string(i);
    add_off_nfet(parts, "n" + index, "pull-down", "pulldown_" + index + "_a", kit, *pulldowns[i], corner.vdd);
  }
  const auto junctions = n_junctions(kit, {"Y"});
  for (std::size_t i = 0; i < junctions.size(); ++i) add_junction(parts, i, junctions[i], corner.vdd);

  SecondDeck deck;
  deck.elements = parts.elements;
  deck.text = "Crosscheck of " + kit.name + " " + state.state + " at " + corner.name +
              ": bare pull-down nfets and n junctions on Y\n" + corner_header(corner) + parts.body +
              control(parts.elements, parts.sources);
  return deck;
}

std::vector<double> element_currents(const NgspiceOutput& output, const SecondDeck& deck) {
  std::vector<double> currents;
  for (const SecondElement& element : deck.elements) currents.push_back(output.single(element.figure));
  return currents;
}

double total_current(const std::vector<double>& currents) {
  if (currents.empty()) throw CrosscheckError("no currents to add");
  double total = 0;
  for (double current : currents) total += current;
  return total;
}

Comparison compare_leakage(double bench_pw, double second_pw) {
  if (!std::isfinite(bench_pw) || bench_pw <= 0) throw CrosscheckError("bench leakage is not above 0: " + figure(bench_pw, 6));
  if (!std::isfinite(second_pw) || second_pw <= 0) {
    throw CrosscheckError("second simulation's leakage is not above 0: " + figure(second_pw, 6));
  }
  Comparison comparison;
  comparison.bench_pw = bench_pw;
  comparison.second_pw = second_pw;
  comparison.ratio = bench_pw / second_pw;
  comparison.within = comparison.ratio >= 1.0 / crosscheck_factor && comparison.ratio <= crosscheck_factor;
  return comparison;
}

bool run_crosscheck(const CrosscheckOptions& options, std::ostream& out) {
  const std::vector<Corner> corners = read_corners(options.limits);
  const Corner& corner = find_corner(corners, options.corner);

  auto only_cell = [](const std::string& path) {
    SpiceNetlist netlist = read_spice(path);
    if (netlist.subckts.size() != 1) {
      throw CrosscheckError(path + ": " + std::to_string(netlist.subckts.size()) + " subcircuits, expected one");
    }
    return netlist.subckts.front();
  };
  const SpiceSubckt cell = only_cell(options.netlist);
  const SpiceSubckt kit = only_cell(options.kit_netlist);

  // The log must come from the same corner, because every corner's run lands in its own folder
  const BenchState state = read_bench_state(options.bench_log, cell.name, kit.name, options.state);
  if (std::fabs(state.temp - corner.temp) > 1e-6) {
    throw CrosscheckError(options.bench_log + ": analysis at " + figure(state.temp, 6) + " C, corner " + corner.name +
                          " is at " + figure(corner.temp, 6) + " C");
  }
  if (std::fabs(state.vdd - corner.vdd) > 1e-9) {
    throw CrosscheckError(options.bench_log + ": v(vdd) = " + figure(state.vdd, 6) + ", corner " + corner.name +
                          " has vdd " + figure(corner.vdd, 6));
  }

  // a bench run of other netlists, say one left from before the last extraction, is not this one's
  try {
    require_same_subckt(options.bench_netlist, options.netlist, cell.name);
    require_same_subckt(options.bench_netlist, options.kit_netlist, kit.name);
  } catch (const SpiceError& error) {
    throw CrosscheckError(error.what());
  }

  SecondDeck deck;
  switch (state.mode) {
    case BenchMode::sleep: deck = sleep_deck(cell, corner, state); break;
    case BenchMode::awake: deck = awake_deck(cell, corner); break;
    case BenchMode::kit: deck = kit_deck(kit, corner, state); break;
  }
  const NgspiceOutput output = run_ngspice(options.out, deck.text);
  const std::vector<double> currents = element_currents(output, deck);
  const double second_pw = total_current(currents) * corner.vdd * 1e12;
  const Comparison comparison = compare_leakage(state.leakage_pw, second_pw);

  const std::string& name = state.mode == BenchMode::kit ? kit.name : cell.name;
  out << "crosscheck " << name << " " << state.state << " at " << corner.name << " (" << corner.vdd << " V, "
      << corner.temp << " C)\n"
      << "  bench worst, mean and ratio lines of " << cell.name << " and " << kit.name << " agree with their states\n";
  if (state.mode == BenchMode::sleep) {
    out << "  bench V(Y) " << figure(state.output_v, 6) << " V, V(vgndv) " << figure(state.virtual_ground_v, 6)
        << " V\n";
  }
  for (std::size_t i = 0; i < currents.size(); ++i) {
    out << "  " << deck.elements[i].label << ": " << figure(currents[i] * 1e12, 5) << " pA\n";
  }
  out << "  second simulation " << figure(comparison.second_pw, 5) << " pW\n"
      << "  bench " << figure(comparison.bench_pw, 5) << " pW\n"
      << "  bench/second " << figure(comparison.ratio, 4) << " (must lie within " << figure(1.0 / crosscheck_factor, 4)
      << " to " << crosscheck_factor << ")\n"
      << "crosscheck " << name << " " << state.state << " " << corner.name << ": "
      << (comparison.within ? "PASS" : "FAIL") << "\n";
  return comparison.within;
}

}  // namespace rungclamp
