#include "benches/held_state.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iomanip>
#include <sstream>

#include "characterise/characterise.h"

namespace rungclamp {

namespace {

constexpr double edge_ps = 1000;
constexpr double delay_floor_s = 2e-12;
constexpr double delay_tolerance = 0.05;

double ramp_ps(const HeldPoint& point) { return point.slew_ps / 0.6; }
double window_ps(const HeldPoint& point) { return 2000 + ramp_ps(point) + 150 * point.load_ff; }
double step_ps(const HeldPoint& point) { return std::min(1.0, ramp_ps(point) / 50); }

std::string node(const std::string& prefix, const std::string& pin) { return prefix + "_" + lowercase(pin); }

bool is_input(const CellLogic& logic, const std::string& pin) {
  return std::find(logic.inputs.begin(), logic.inputs.end(), pin) != logic.inputs.end();
}

std::string measure_name(std::size_t arc, const std::string& what) { return "a" + std::to_string(arc) + "_" + what; }

std::string ps_text(double seconds) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(1) << seconds * 1e12 << " ps";
  return text.str();
}

}  // namespace

HeldEdge parse_held_edge(const CellLogic& logic, const std::string& text) {
  std::istringstream stream(text);
  std::vector<std::string> tokens;
  for (std::string token; stream >> token;) tokens.push_back(token);
  const std::string where = logic.name + " edge \"" + text + "\": ";
  if (tokens.size() < 2) throw HeldStateError(where + "needs a pin, rise or fall, and the other inputs");

  HeldEdge edge;
  edge.pin = tokens[0];
  if (!is_input(logic, edge.pin)) throw HeldStateError(where + edge.pin + " is not an input");
  if (tokens[1] != "rise" && tokens[1] != "fall") throw HeldStateError(where + "\"" + tokens[1] + "\" is not rise or fall");
  edge.rises = tokens[1] == "rise";
  const std::string partner = logic.partner(edge.pin);

  for (std::size_t i = 2; i < tokens.size(); ++i) {
    const std::string& token = tokens[i];
    const std::size_t equals = token.find('=');
    if (equals == std::string::npos || equals == 0 || (token.substr(equals + 1) != "0" && token.substr(equals + 1) != "1")) {
      throw HeldStateError(where + "\"" + token + "\" is not INPUT=0 or INPUT=1");
    }
    const std::string pin = token.substr(0, equals);
    if (!is_input(logic, pin)) throw HeldStateError(where + pin + " is not an input");
    if (pin == edge.pin) throw HeldStateError(where + pin + " is the moving pin");
    if (pin == partner) throw HeldStateError(where + pin + " moves with " + edge.pin);
    if (!edge.side.emplace(pin, token.back() == '1').second) throw HeldStateError(where + pin + " given twice");
  }
  for (const std::string& pin : logic.inputs) {
    if (pin != edge.pin && pin != partner && !edge.side.count(pin)) throw HeldStateError(where + "no value for " + pin);
  }
  return edge;
}

std::string edge_label(const CellLogic& logic, const HeldEdge& edge) {
  std::string text = edge.pin + (edge.rises ? " rise" : " fall");
  for (const std::string& pin : logic.inputs) {
    auto found = edge.side.find(pin);
    if (found != edge.side.end()) text += " " + pin + "=" + (found->second ? "1" : "0");
  }
  return text;
}

std::vector<HeldArc> held_arcs(const CellLogic& logic, const std::string& edge_text) {
  const HeldEdge edge = parse_held_edge(logic, edge_text);
  const std::string label = edge_label(logic, edge);
  const std::vector<Toggle> toggles = find_toggles(logic);
  const std::vector<ArcGroup> groups = group_arcs(logic, toggles);

  std::vector<HeldArc> arcs;
  for (const Toggle& toggle : toggles) {
    if (toggle.pin != edge.pin || toggle.pin_rises != edge.rises || toggle.side != edge.side) continue;
    if (toggle.to == Level::floating) {
      throw HeldStateError(logic.name + " " + label + ": " + toggle.output + " floats after the edge");
    }
    // the timing group whose toggles hold this one
    const ArcGroup* holder = nullptr;
    for (const ArcGroup& group : groups) {
      for (const Toggle& member : group.toggles) {
        if (member.pin == toggle.pin && member.output == toggle.output && member.pin_rises == toggle.pin_rises &&
            member.side == toggle.side) {
          holder = &group;
        }
      }
    }
    if (holder == nullptr) throw HeldStateError(logic.name + " " + label + ": no timing group holds the edge");
    arcs.push_back({label, toggle, holder->when});
  }
  if (arcs.empty()) throw HeldStateError(logic.name + " " + label + ": the edge moves no output");
  return arcs;
}

std::string delay_table(const HeldArc& arc) { return arc.toggle.to == Level::high ? "cell_rise" : "cell_fall"; }

std::string transition_table(const HeldArc& arc) {
  return arc.toggle.to == Level::high ? "rise_transition" : "fall_transition";
}

std::string held_state_deck(const CellLogic& logic, const SpiceSubckt& subckt, const std::vector<HeldArc>& arcs,
                            const std::string& header, double vdd, const HeldPoint& point) {
  const double ramp = ramp_ps(point);
  const double end = edge_ps + window_ps(point);
  const double step = step_ps(point);
  const double half = vdd / 2;

  std::ostringstream deck;
  deck << "* held-state arcs of " << logic.name << "\n"
       << header << ".include " << cell_netlist_name << "\n"
       << "Vvpwr vpwr 0 " << deck_number(vdd) << "\n";
  for (const std::string& pin : logic.inputs) deck << node("V", pin) << " " << node("in", pin) << " 0 pwl(0 0)\n";
  for (const OutputLogic& output : logic.outputs) {
    deck << node("C", output.pin) << " " << node("out", output.pin) << " 0 " << deck_number(point.load_ff) << "f\n";
  }
  try {
    deck << dut_instance(logic, subckt, subckt.name) << control_block();
  } catch (const CharacteriseError& error) {
    throw HeldStateError(error.what());
  }

  for (std::size_t k = 0; k < arcs.size(); ++k) {
    const Toggle& toggle = arcs[k].toggle;
    const double start = toggle.pin_rises ? 0 : vdd;
    deck << "* " << arcs[k].label << ", " << toggle.output << (toggle.to == Level::high ? " rises" : " falls") << "\n";
    for (const auto& [pin, value] : toggle.side) {
      deck << "alter @" << node("v", pin) << "[pwl] = " << alter_pwl({{0, value ? vdd : 0}}) << "\n";
    }
    deck << "alter @" << node("v", toggle.pin) << "[pwl] = "
         << alter_pwl({{0, start}, {edge_ps, start}, {edge_ps + ramp, vdd - start}}) << "\n";
    if (!toggle.partner.empty()) {
      deck << "alter @" << node("v", toggle.partner) << "[pwl] = "
           << alter_pwl({{0, vdd - start}, {edge_ps, vdd - start}, {edge_ps + ramp, start}}) << "\n";
    }
    deck << "tran " << deck_number(step) << "p " << deck_number(end) << "p 0 " << deck_number(step) << "p\n";

    const std::string in = "v(" + node("in", toggle.pin) + ")";
    const std::string out = "v(" + node("out", toggle.output) + ")";
    const std::string in_edge = toggle.pin_rises ? "rise=1" : "fall=1";
    const std::string out_edge = toggle.to == Level::high ? "rise=1" : "fall=1";
    const std::string after = " td=" + deck_number(edge_ps) + "p ";
    deck << "meas tran " << measure_name(k, "delay") << " trig " << in << " val=" << deck_number(half) << after
         << in_edge << " targ " << out << " val=" << deck_number(half) << after << out_edge << "\n"
         << "meas tran " << measure_name(k, "t20") << " when " << out << "=" << deck_number(0.2 * vdd) << after
         << out_edge << "\n"
         << "meas tran " << measure_name(k, "t80") << " when " << out << "=" << deck_number(0.8 * vdd) << after
         << out_edge << "\n"
         << "meas tran " << measure_name(k, "settled") << " find " << out << " at=" << deck_number(end - 1) << "p\n"
         << "destroy all\n";
  }
  deck << ".endc\n.end\n";
  return deck.str();
}

std::vector<HeldMeasure> read_held_state(const std::vector<HeldArc>& arcs, const NgspiceOutput& output, double vdd) {
  std::vector<HeldMeasure> measures;
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    const HeldArc& arc = arcs[k];
    const std::string what = arc.label + ", " + arc.toggle.output;
    try {
      const double settled = output.single(measure_name(k, "settled"));
      const double rail = arc.toggle.to == Level::high ? vdd : 0;
      if (!(std::fabs(settled - rail) <= 0.1 * vdd)) {
        throw HeldStateError(output.source + ": " + what + " at " + deck_number(settled) +
                             " V at the end of its window, not within 10% of " + deck_number(rail) + " V");
      }
      HeldMeasure measure;
      measure.delay = output.single(measure_name(k, "delay"));
      measure.transition = std::fabs(output.single(measure_name(k, "t80")) - output.single(measure_name(k, "t20")));
      measures.push_back(measure);
    } catch (const NgspiceError& error) {
      throw HeldStateError(what + ": " + error.what());
    }
  }
  return measures;
}

bool held_agree(double library, double simulated) {
  if (!std::isfinite(library) || !std::isfinite(simulated)) return false;
  return std::fabs(library - simulated) <= std::max(delay_tolerance * std::fabs(simulated), delay_floor_s);
}

bool report_held_figure(const std::string& prefix, const std::string& name, double library, double simulated,
                        std::ostream& out) {
  const bool agree = held_agree(library, simulated);
  // rounded first, so a change under 0.05% reads +0.0% and never -0.0%
  double percent = std::round((simulated / library - 1) * 1000) / 10;
  if (percent == 0) percent = 0;
  std::ostringstream line;
  line << prefix << ": " << name << ": library " << ps_text(library) << ", held state " << ps_text(simulated) << " ("
       << std::showpos << std::fixed << std::setprecision(1) << percent << "%)";
  if (!agree) line << ", outside 5% or 2 ps";
  out << line.str() << "\n";
  return agree;
}

void check_library_corner(const LibertyGroup& library, const Corner& corner) {
  auto number = [&](const std::string& attribute) {
    const std::string text = library.simple(attribute);
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value)) {
      throw HeldStateError(library.where() + attribute + " \"" + text + "\" is not a number");
    }
    return value;
  };
  const double voltage = number("nom_voltage");
  const double temperature = number("nom_temperature");
  if (std::fabs(voltage - corner.vdd) > 1e-6 * corner.vdd || std::fabs(temperature - corner.temp) > 1e-6) {
    throw HeldStateError(library.where() + "a library at " + deck_number(voltage) + " V and " +
                         deck_number(temperature) + " C, not at corner " + corner.name + " (" +
                         deck_number(corner.vdd) + " V, " + deck_number(corner.temp) + " C)");
  }
}

bool run_held_state(const HeldStateRun& run, std::ostream& out) {
  namespace fs = std::filesystem;
  const CellLogic& logic = run.logic;
  if (!(run.point.slew_ps > 0) || !(run.point.load_ff > 0)) throw HeldStateError("slew and load must be positive");
  if (run.edges.empty()) throw HeldStateError(logic.name + ": no edge to run");

  std::vector<HeldArc> arcs;
  for (const std::string& text : run.edges) {
    for (HeldArc& arc : held_arcs(logic, text)) arcs.push_back(std::move(arc));
  }

  // the library's entries, before anything is simulated
  const LibertyGroup library = read_liberty(run.liberty);
  check_library_corner(library, run.corner);
  std::vector<std::pair<double, double>> entries;
  for (const HeldArc& arc : arcs) {
    LibertyQuery query{logic.name, arc.toggle.output, arc.toggle.pin, arc.when, delay_table(arc),
                       run.point.slew_ps / 1000, run.point.load_ff / 1000};
    const double delay = liberty_entry(library, query);
    query.table = transition_table(arc);
    entries.emplace_back(delay * 1e-9, liberty_entry(library, query) * 1e-9);
  }

  if (!fs::is_regular_file(run.netlist)) throw HeldStateError(run.netlist + ": no netlist");
  const SpiceNetlist netlist = read_spice(run.netlist);
  const SpiceSubckt* subckt = netlist.find_subckt(logic.name);
  if (subckt == nullptr) throw HeldStateError(run.netlist + ": no subcircuit " + logic.name);
  const std::string deck = held_state_deck(logic, *subckt, arcs, corner_header(run.corner), run.corner.vdd, run.point);

  fs::create_directories(run.folder);
  forget_run(run.folder);
  fs::copy_file(run.netlist, run.folder / cell_netlist_name, fs::copy_options::overwrite_existing);
  const std::vector<HeldMeasure> measures =
      read_held_state(arcs, run_ngspice(run.folder, deck), run.corner.vdd);

  bool agree = true;
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    const HeldArc& arc = arcs[k];
    const std::string prefix = logic.name + " " + run.corner.name + " " + arc.label + ", " +
                               deck_number(run.point.slew_ps) + " ps, " + deck_number(run.point.load_ff) + " fF";
    const std::string output = arc.toggle.output + (arc.toggle.to == Level::high ? " rise" : " fall");
    agree = report_held_figure(prefix, output + " delay", entries[k].first, measures[k].delay, out) && agree;
    agree = report_held_figure(prefix, output + " transition", entries[k].second, measures[k].transition, out) && agree;
  }
  return agree;
}

}  // namespace rungclamp
