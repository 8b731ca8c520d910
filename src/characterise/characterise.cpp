#include "characterise/characterise.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <map>
#include <optional>
#include <set>
#include <sstream>

#include "spice/spice.h"

namespace rungclamp {

namespace {

// before an enable: the disable, the pull to the other rail, and the edge
constexpr double disable_ps = 500;
constexpr double pull_start_ps = 1000;
constexpr double pull_end_ps = 2990;
constexpr double enable_edge_ps = 3000;
// slew and load of the capacitance runs
constexpr double capacitance_slew_ps = 100;
constexpr double tiny_load_ff = 1e-3;

double ramp_ps(double slew_ps) { return slew_ps / 0.6; }

// The leakage at a window's end is the mean current over its last 100 ps,
// or three largest steps, because ngspice's mean needs points inside.
double idle_ps(const EdgeTiming& point) { return std::max(100.0, 3 * point.step_ps); }

std::string node_name(const std::string& prefix, const std::string& pin) { return prefix + "_" + lowercase(pin); }

bool is_power(const std::string& port) {
  const std::string name = lowercase(port);
  return name == "vpwr" || name == "vpb";
}

bool is_ground(const std::string& port) {
  const std::string name = lowercase(port);
  return name == "vgnd" || name == "vnb";
}


std::string partner_text(const std::string& partner) {
  return partner.empty() ? "" : " (" + partner + " the other way)";
}

std::string side_text(const State& side) {
  std::string text;
  for (const auto& [pin, value] : side) text += (text.empty() ? "" : " ") + pin + "=" + (value ? "1" : "0");
  return text.empty() ? "no side input" : text;
}

// A load run: one input toggled twice with the other inputs held. The edge
// that enables a floating output goes first, and the output starts at the
// rail it leaves from.
struct LoadRun {
  std::string pin;
  std::string partner;  // moves the other way with pin, else empty
  State side;
  bool rise_first = true;
  std::vector<const Toggle*> edges;  // in time order, one per edge that moves an output
  // The first edge enables a floating output. The run starts with the pin at
  // its level after that edge, so the output is driven there, then disables
  // it, pulls it to the other rail for 1.5 ns and lets it go before the edge.
  bool enable_first = false;
};

// The return edge of a run, when it drives its output, is timed again from
// the operating point of the state before it, and the slower of the two gives
// the tables.
bool op_edge(const LoadRun& run, const Toggle& edge) {
  return edge.pin_rises != run.rise_first && edge.to != Level::floating;
}

bool has_op_run(const LoadRun& run) {
  return std::any_of(run.edges.begin(), run.edges.end(), [&](const Toggle* edge) { return op_edge(run, *edge); });
}

// A held run: the output is held 10% of vdd off the rail it is driven to, and
// the disable time is when the current into the holding source, taken in the
// sense it had before the edge, last falls under 10% of that value, and its
// transition the time from 90% to there. Asleep, the logic nfet of a footed
// cell draws charge from the output into the floating virtual ground as A
// rises, which reverses the current for a while, so its size alone would
// count that charge as drive.
struct HeldRun {
  const Toggle* toggle = nullptr;
};

// An input's edges with the others held, and its partner moving the other way
struct InputRun {
  std::string pin;
  std::string partner;
  State side;
};

struct Plan {
  std::vector<LoadRun> load_runs;
  std::vector<HeldRun> held_runs;
  std::vector<InputRun> capacitance_runs;
  std::vector<std::pair<std::string, State>> output_runs;       // output pin, a state it floats in
  std::vector<State> leakage_states;
};

bool same_state(const State& a, const State& b) { return a == b; }

bool same_edge(const Toggle& a, const Toggle& b) {
  return a.pin == b.pin && a.output == b.output && a.pin_rises == b.pin_rises && a.side == b.side;
}

Plan make_plan(const CellLogic& logic, const std::vector<Toggle>& toggles, bool data_arcs_only) {
  Plan plan;
  for (const Toggle& toggle : toggles) {
    const bool sleep_pin = toggle.pin == logic.switch_pin || toggle.pin == logic.header_pin || !toggle.partner.empty();
    if (data_arcs_only && (toggle.type() != ArcType::combinational || sleep_pin)) continue;
    auto run = std::find_if(plan.load_runs.begin(), plan.load_runs.end(), [&](const LoadRun& r) {
      return r.pin == toggle.pin && same_state(r.side, toggle.side);
    });
    if (run == plan.load_runs.end()) {
      plan.load_runs.push_back({toggle.pin, toggle.partner, toggle.side, true, {}, false});
      run = plan.load_runs.end() - 1;
    }
    run->edges.push_back(&toggle);
    if (toggle.type() == ArcType::three_state_disable) plan.held_runs.push_back({&toggle});
  }
  if (plan.load_runs.empty()) throw CharacteriseError(logic.name + ": no data input moves an output while awake");
  for (LoadRun& run : plan.load_runs) {
    for (const Toggle* edge : run.edges) {
      if (edge->type() == ArcType::three_state_enable) run.rise_first = edge->pin_rises;
    }
    std::stable_sort(run.edges.begin(), run.edges.end(), [&](const Toggle* a, const Toggle* b) {
      return (a->pin_rises == run.rise_first) > (b->pin_rises == run.rise_first);
    });
    run.enable_first = run.edges.front()->type() == ArcType::three_state_enable;
  }

  if (data_arcs_only) return plan;
  const std::vector<State> states = logic.states();
  // A pin of a pair is measured on its own source while the pair switches
  for (const std::string& pin : logic.inputs) {
    const std::string partner = logic.partner(pin);
    std::set<State> sides;
    for (const State& state : states) {
      State side = state;
      side.erase(pin);
      side.erase(partner);
      State low = side, high = side;
      low[pin] = false;
      high[pin] = true;
      if (!partner.empty()) {
        low[partner] = true;
        high[partner] = false;
      }
      if (std::find(states.begin(), states.end(), low) == states.end()) continue;
      if (std::find(states.begin(), states.end(), high) == states.end()) continue;
      sides.insert(side);
    }
    if (sides.empty()) throw CharacteriseError(logic.name + ": input " + pin + " cannot toggle in any legal state");
    for (const State& side : sides) plan.capacitance_runs.push_back({pin, partner, side});
  }
  for (const OutputLogic& output : logic.outputs) {
    if (output.three_state.empty()) continue;
    const std::size_t before = plan.output_runs.size();
    for (const State& state : states) {
      if (logic.level(output, state) == Level::floating) plan.output_runs.emplace_back(output.pin, state);
    }
    if (plan.output_runs.size() == before) {
      throw CharacteriseError(logic.name + ": " + output.pin + " has a three_state but floats in no legal state");
    }
  }
  plan.leakage_states = states;
  return plan;
}

// "name = value" names for every figure; ngspice prints them in lowercase
std::string load_name(std::size_t run, std::size_t i, std::size_t j, std::size_t edge, const std::string& what) {
  return "l" + std::to_string(run) + "_" + std::to_string(i) + "_" + std::to_string(j) + "_e" + std::to_string(edge) +
         "_" + what;
}

std::string held_name(std::size_t run, std::size_t i, const std::string& what) {
  return "h" + std::to_string(run) + "_" + std::to_string(i) + "_" + what;
}

const SpiceSubckt& cell_subckt(const SpiceNetlist& netlist, const std::string& cell) {
  const SpiceSubckt* subckt = netlist.find_subckt(cell);
  if (subckt == nullptr) throw CharacteriseError(netlist.file + ": no subcircuit " + cell);
  return *subckt;
}


struct DeckWriter {
  const CellLogic& logic;
  const SimSetup& setup;
  std::ostringstream text;

  double vdd() const { return setup.vdd; }

  // Every input at its level, every hold switch open, every load as given
  void hold_inputs(const State& state) {
    for (const auto& [pin, value] : state) {
      text << "alter @" << node_name("v", pin) << "[pwl] = " << alter_pwl({{0, value ? vdd() : 0}}) << "\n";
    }
  }

  void open_switches(double load_ff) {
    for (const OutputLogic& output : logic.outputs) {
      text << "alter @" << node_name("v_ctl", output.pin) << "[pwl] = " << alter_pwl({{0, 0}}) << "\n"
           << "alter @" << node_name("v_hold", output.pin) << "[pwl] = " << alter_pwl({{0, 0}}) << "\n"
           << "alter " << node_name("c", output.pin) << " " << deck_number(load_ff) << "f\n";
    }
  }

  EdgeTiming timing(double slew_ps, double load_ff) const { return edge_timing(slew_ps, load_ff, setup.steps); }

  // The pin's waveform, and its partner's the other way up with the same ramps
  void drive(const std::string& pin, const std::string& partner, const std::vector<std::pair<double, double>>& points) {
    text << "alter @" << node_name("v", pin) << "[pwl] = " << alter_pwl(points) << "\n";
    if (partner.empty()) return;
    std::vector<std::pair<double, double>> mirrored;
    for (const auto& [time_ps, volts] : points) mirrored.emplace_back(time_ps, vdd() - volts);
    text << "alter @" << node_name("v", partner) << "[pwl] = " << alter_pwl(mirrored) << "\n";
  }

  // The first release gave ngspice no largest step, which then defaults to the print step
  void transient(double stop_ps, const EdgeTiming& point) {
    if (setup.steps == StepRule::fine) {
      text << "tran " << deck_number(point.step_ps) << "p " << deck_number(stop_ps) << "p\n";
    } else {
      text << "tran 1p " << deck_number(stop_ps) << "p 0 " << deck_number(point.step_ps) << "p\n";
    }
  }

  void load_run(std::size_t index, const LoadRun& run) {
    for (std::size_t i = 0; i < setup.grid.slew_ps.size(); ++i) {
      for (std::size_t j = 0; j < setup.grid.load_ff.size(); ++j) {
        const double slew = setup.grid.slew_ps[i];
        const double load_ff = setup.grid.load_ff[j];
        const double ramp = ramp_ps(slew);
        const EdgeTiming point = timing(slew, load_ff);
        const double window = point.window_ps;
        const double first_edge = run.enable_first ? enable_edge_ps : point.first_edge_ps;
        const double second = first_edge + window;
        const double stop = second + window;
        const double start_level = run.rise_first ? 0 : vdd();

        text << "* " << run.pin << partner_text(run.partner) << " with " << side_text(run.side) << ", slew " << slew
             << " ps, load " << load_ff << " fF\n";
        open_switches(load_ff);
        std::vector<std::pair<double, double>> edges{{first_edge, start_level},
                                                     {first_edge + ramp, vdd() - start_level},
                                                     {second, vdd() - start_level},
                                                     {second + ramp, start_level}};
        hold_inputs(run.side);
        if (run.enable_first) {
          // driven to the rail the edge drives it to, disabled, pulled to the other rail, let go
          const Toggle& enable = *run.edges.front();
          edges.insert(edges.begin(), {{0, vdd() - start_level},
                                       {disable_ps, vdd() - start_level},
                                       {disable_ps + 10, start_level}});
          text << "alter @" << node_name("v_ctl", enable.output) << "[pwl] = "
               << alter_pwl({{0, 0}, {pull_start_ps, 0}, {pull_start_ps + 10, 1}, {pull_end_ps, 1}, {pull_end_ps + 10, 0}})
               << "\n"
               << "alter @" << node_name("v_hold", enable.output) << "[pwl] = "
               << alter_pwl({{0, enable.to == Level::high ? 0 : vdd()}}) << "\n";
        } else {
          edges.insert(edges.begin(), {0, start_level});
        }
        drive(run.pin, run.partner, edges);
        transient(stop, point);

        for (std::size_t e = 0; e < run.edges.size(); ++e) {
          const Toggle& edge = *run.edges[e];
          const bool first = edge.pin_rises == run.rise_first;
          const double begin = first ? first_edge : second;
          const double end = begin + window;
          // a released output may drift before the edge
          const double look_from = first && run.enable_first ? pull_end_ps + 10 : begin;
          edge_measures(load_name(index, i, j, e, ""), run.pin, edge, begin, end, look_from, point);
        }
        text << "destroy all\n";
        if (has_op_run(run)) op_run(index, run, i, j);
      }
    }
  }

  // The return edge again, from the operating point of the state the first
  // edge set. A node that floats in that state drifts for microseconds (the
  // AOI21 stack node of rc_xor2f_1 with A = B = 1), so the return edge 2 ns
  // after the first one sees only the start of it.
  void op_run(std::size_t index, const LoadRun& run, std::size_t i, std::size_t j) {
    const double slew = setup.grid.slew_ps[i];
    const double load_ff = setup.grid.load_ff[j];
    const double ramp = ramp_ps(slew);
    const EdgeTiming point = timing(slew, load_ff);
    const double begin = point.first_edge_ps;
    const double end = begin + point.window_ps;
    const double held_level = run.rise_first ? vdd() : 0;

    text << "* " << run.pin << partner_text(run.partner) << " back from the operating point, slew " << slew
         << " ps, load " << load_ff << " fF\n";
    open_switches(load_ff);
    hold_inputs(run.side);
    drive(run.pin, run.partner, {{0, held_level}, {begin, held_level}, {begin + ramp, vdd() - held_level}});
    transient(end, point);

    for (std::size_t e = 0; e < run.edges.size(); ++e) {
      if (op_edge(run, *run.edges[e])) {
        edge_measures(load_name(index, i, j, e, "op_"), run.pin, *run.edges[e], begin, end, begin, point);
      }
    }
    text << "destroy all\n";
  }

  // Supply charge and leakage over one edge's window, and for a driven
  // output its delay, 20% and 80% crossings and final level. Each name is
  // prefix followed by what it measures.
  void edge_measures(const std::string& prefix, const std::string& pin, const Toggle& edge, double begin, double end,
                     double look_from, const EdgeTiming& point) {
    text << "meas tran " << prefix << "q integ i(vvpwr) from=" << deck_number(begin) << "p to=" << deck_number(end)
         << "p\n"
         << "meas tran " << prefix << "idle avg i(vvpwr) from=" << deck_number(end - 1 - idle_ps(point))
         << "p to=" << deck_number(end - 1) << "p\n";
    if (edge.to == Level::floating) return;
    const std::string in = node_name("in", pin);
    const std::string out = node_name("out", edge.output);
    const std::string in_edge = edge.pin_rises ? "rise=1" : "fall=1";
    const std::string out_edge = edge.to == Level::high ? "rise=1" : "fall=1";
    const double half = vdd() / 2;
    text << "meas tran " << prefix << "delay trig v(" << in << ") val=" << deck_number(half) << " td="
         << deck_number(begin) << "p " << in_edge << " targ v(" << out << ") val=" << deck_number(half)
         << " td=" << deck_number(look_from) << "p " << out_edge << "\n"
         << "meas tran " << prefix << "t20 when v(" << out << ")=" << deck_number(0.2 * vdd())
         << " td=" << deck_number(look_from) << "p " << out_edge << "\n"
         << "meas tran " << prefix << "t80 when v(" << out << ")=" << deck_number(0.8 * vdd())
         << " td=" << deck_number(look_from) << "p " << out_edge << "\n"
         << "meas tran " << prefix << "settled find v(" << out << ") at=" << deck_number(end - 1) << "p\n";
  }

  void held_run(std::size_t index, const HeldRun& held) {
    const Toggle& toggle = *held.toggle;
    const double hold = toggle.from == Level::high ? 0.9 * vdd() : 0.1 * vdd();
    const double start_level = toggle.pin_rises ? 0 : vdd();
    const std::string source = node_name("v_hold", toggle.output);
    for (std::size_t i = 0; i < setup.grid.slew_ps.size(); ++i) {
      const double slew = setup.grid.slew_ps[i];
      const double ramp = ramp_ps(slew);
      const EdgeTiming point = timing(slew, 0);
      const double first_edge_ps = point.first_edge_ps;
      const double stop = first_edge_ps + point.window_ps;
      auto name = [&](const std::string& what) { return held_name(index, i, what); };

      text << "* " << toggle.pin << partner_text(toggle.partner) << " disabling " << toggle.output << " with "
           << side_text(toggle.side) << ", slew " << slew << " ps, output held at " << hold << " V\n";
      hold_inputs(toggle.side);
      open_switches(tiny_load_ff);
      drive(toggle.pin, toggle.partner,
            {{0, start_level}, {first_edge_ps, start_level}, {first_edge_ps + ramp, vdd() - start_level}});
      text << "alter @" << node_name("v_ctl", toggle.output) << "[pwl] = " << alter_pwl({{0, 1}}) << "\n"
           << "alter @" << source << "[pwl] = " << alter_pwl({{0, hold}}) << "\n";
      transient(stop, point);
      text << "meas tran " << name("on") << " find i(" << source << ") at=" << deck_number(first_edge_ps) << "p\n"
           << "let " << name("limit") << " = 0.1 * abs(" << name("on") << ")\n"
           << "let " << name("drive") << " = i(" << source << ") * " << name("on") << " / abs(" << name("on") << ")\n"
           << "meas tran " << name("off") << " when " << name("drive") << "=$&" << name("limit") << " fall=last\n"
           << "let " << name("limit90") << " = 0.9 * abs(" << name("on") << ")\n"
           << "meas tran " << name("start") << " when " << name("drive") << "=$&" << name("limit90") << " fall=last\n"
           << "meas tran " << name("end") << " find i(" << source << ") at=" << deck_number(stop - 1) << "p\n"
           << "destroy all\n";
    }
  }

  // Charge into an input over each edge of a slow ramp
  void capacitance_run(std::size_t index, const InputRun& run) {
    const std::string& pin = run.pin;
    const double ramp = ramp_ps(capacitance_slew_ps);
    const EdgeTiming point = timing(capacitance_slew_ps, 0);
    const double first_edge_ps = point.first_edge_ps;
    const double window = point.window_ps;
    const double second = first_edge_ps + window;
    const std::string prefix = "c" + std::to_string(index) + "_";
    text << "* capacitance of " << pin << partner_text(run.partner) << " with " << side_text(run.side) << "\n";
    hold_inputs(run.side);
    open_switches(tiny_load_ff);
    drive(pin, run.partner,
          {{0, 0}, {first_edge_ps, 0}, {first_edge_ps + ramp, vdd()}, {second, vdd()}, {second + ramp, 0}});
    transient(second + window, point);
    text << "meas tran " << prefix << "rise integ i(" << node_name("v", pin) << ") from=" << deck_number(first_edge_ps)
         << "p to=" << deck_number(second) << "p\n"
         << "meas tran " << prefix << "fall integ i(" << node_name("v", pin) << ") from=" << deck_number(second)
         << "p to=" << deck_number(second + window) << "p\n"
         << "destroy all\n";
  }

  // Charge into a floating output driven from outside
  void output_run(std::size_t index, const std::string& pin, const State& state) {
    const double ramp = ramp_ps(capacitance_slew_ps);
    const EdgeTiming point = timing(capacitance_slew_ps, 0);
    const double first_edge_ps = point.first_edge_ps;
    const double window = point.window_ps;
    const double second = first_edge_ps + window;
    const std::string prefix = "o" + std::to_string(index) + "_";
    const std::string source = node_name("v_hold", pin);
    text << "* capacitance of " << pin << " with the driver off, " << side_text(state) << "\n";
    hold_inputs(state);
    open_switches(tiny_load_ff);
    text << "alter @" << node_name("v_ctl", pin) << "[pwl] = " << alter_pwl({{0, 1}}) << "\n"
         << "alter @" << source << "[pwl] = "
         << alter_pwl({{0, 0}, {first_edge_ps, 0}, {first_edge_ps + ramp, vdd()}, {second, vdd()}, {second + ramp, 0}})
         << "\n";
    transient(second + window, point);
    text << "meas tran " << prefix << "rise integ i(" << source << ") from=" << deck_number(first_edge_ps) << "p to="
         << deck_number(second) << "p\n"
         << "meas tran " << prefix << "fall integ i(" << source << ") from=" << deck_number(second) << "p to="
         << deck_number(second + window) << "p\n"
         << "destroy all\n";
  }

  void leakage_run(std::size_t index, const State& state) {
    text << "* leakage with " << side_text(state) << "\n";
    hold_inputs(state);
    open_switches(tiny_load_ff);
    text << "op\nlet s" << index << "_current = i(vvpwr)\nprint s" << index << "_current\ndestroy all\n";
  }
};

std::vector<Toggle> checked_toggles(const CellLogic& logic) {
  try {
    check_sleep_rails(logic);
  } catch (const LogicError& error) {
    throw CharacteriseError(error.what());
  }
  std::vector<Toggle> toggles = find_toggles(logic);
  if (toggles.empty()) throw CharacteriseError(logic.name + ": no input edge moves an output");
  return toggles;
}

void check_grid(const Grid& grid) {
  if (grid.slew_ps.empty() || grid.load_ff.empty()) throw CharacteriseError("empty grid");
  for (const auto* axis : {&grid.slew_ps, &grid.load_ff}) {
    for (std::size_t i = 0; i < axis->size(); ++i) {
      if (!((*axis)[i] > 0) || (i > 0 && !((*axis)[i] > (*axis)[i - 1]))) {
        throw CharacteriseError("grid axes must be positive and rising");
      }
    }
  }
}

}  // namespace

std::string alter_pwl(const std::vector<std::pair<double, double>>& points) {
  std::string text = "[";
  for (const auto& [time_ps, volts] : points) text += " " + deck_number(time_ps) + "p " + deck_number(volts);
  return text + " ]";
}

std::string dut_instance(const CellLogic& logic, const SpiceSubckt& subckt, const std::string& file) {
  std::set<std::string> pins;
  for (const std::string& input : logic.inputs) pins.insert(lowercase(input));
  for (const OutputLogic& output : logic.outputs) pins.insert(lowercase(output.pin));

  std::string line = "Xdut";
  std::set<std::string> seen;
  for (const std::string& port : subckt.ports) {
    const std::string name = lowercase(port);
    seen.insert(name);
    if (is_power(port)) {
      line += " vpwr";
    } else if (is_ground(port)) {
      line += " 0";
    } else if (std::find_if(logic.inputs.begin(), logic.inputs.end(),
                            [&](const std::string& pin) { return same_name(pin, port); }) != logic.inputs.end()) {
      line += " " + node_name("in", port);
    } else if (pins.count(name)) {
      line += " " + node_name("out", port);
    } else {
      throw CharacteriseError(file + ": port " + port + " of " + logic.name + " is neither a supply nor a pin");
    }
  }
  for (const std::string& pin : pins) {
    if (!seen.count(pin)) throw CharacteriseError(file + ": " + logic.name + " has no port " + pin);
  }
  return line + " " + subckt.name + "\n";
}

EdgeTiming edge_timing(double slew_ps, double load_ff, StepRule rule) {
  // Each edge gets the ramp, 2 ns and 150 ps per fF for the output to settle.
  // rc_xor2f_1's series pull-up takes 7.9 ns from A's edge to 80% of X at
  // 100 fF at tt, and still stands at 89% of vdd after 12 ns at ss.
  const double ramp = ramp_ps(slew_ps);
  const double window = 2000 + ramp + 150 * load_ff;
  if (rule == StepRule::fine) return {1000, window, std::max(1.0, ramp / 50)};

  // A third of the fastest output edge a drive-1 cell makes at this load, but
  // at least 10 ps and at most two thirds of it, since half a picosecond is
  // allowed on short edges and 1% on long ones. A slow input sets the output
  // edge instead, hence the 150th of its ramp. ngspice's error control,
  // tightened in the deck, takes smaller steps where the cell's nodes move.
  const double fastest_edge_ps = 5 + 4 * load_ff;
  const double step = std::min(fastest_edge_ps / 1.5, std::max(fastest_edge_ps / 3, 10.0));
  return {200, window, std::min(100.0, std::max(step, ramp / 150))};
}

Grid drive1_grid() {
  return {{10, 23, 53, 122, 282, 650, 1500}, {0.5, 1.2, 2.9, 7.1, 17, 41, 100}};
}

std::vector<std::vector<std::size_t>> slowest_index(const std::vector<std::vector<std::vector<double>>>& tables) {
  if (tables.empty()) throw CharacteriseError("no tables to take the slowest of");
  const auto& first = tables.front();
  for (const auto& table : tables) {
    if (table.size() != first.size()) throw CharacteriseError("tables of different shapes");
  }
  std::vector<std::vector<std::size_t>> index(first.size(), std::vector<std::size_t>());
  for (std::size_t i = 0; i < first.size(); ++i) {
    index[i].assign(first[i].size(), 0);
    for (std::size_t t = 0; t < tables.size(); ++t) {
      if (tables[t][i].size() != first[i].size()) throw CharacteriseError("tables of different shapes");
      for (std::size_t j = 0; j < first[i].size(); ++j) {
        if (tables[t][i][j] > tables[index[i][j]][i][j]) index[i][j] = t;
      }
    }
  }
  return index;
}

std::vector<std::vector<double>> slowest(const std::vector<std::vector<std::vector<double>>>& tables) {
  const auto index = slowest_index(tables);
  std::vector<std::vector<double>> result(index.size());
  for (std::size_t i = 0; i < index.size(); ++i) {
    for (std::size_t j = 0; j < index[i].size(); ++j) result[i].push_back(tables[index[i][j]][i][j]);
  }
  return result;
}

std::string characterise_deck(const CellLogic& logic, const SimSetup& setup) {
  check_grid(setup.grid);
  const SpiceNetlist netlist = read_spice(setup.netlist);
  const SpiceSubckt& subckt = cell_subckt(netlist, logic.name);
  const std::vector<Toggle> toggles = checked_toggles(logic);
  const Plan plan = make_plan(logic, toggles, setup.data_arcs_only);

  DeckWriter writer{logic, setup, {}};
  std::ostringstream& deck = writer.text;
  deck << "* characterisation of " << logic.name << "\n" << setup.header;
  // The default charge tolerance of 1e-14 C is five times a full swing on
  // 1 fF, so the error control would pass any step on a cell's own nodes.
  if (setup.steps == StepRule::following) deck << ".option chgtol=1e-18 trtol=1\n";
  deck << ".include " << cell_netlist_name << "\n"
       << "Vvpwr vpwr 0 " << deck_number(setup.vdd) << "\n";
  for (const std::string& pin : logic.inputs) {
    deck << node_name("V", pin) << " " << node_name("in", pin) << " 0 pwl(0 0)\n";
  }
  // A switch with 1e18 ohm off holds each output for the disable and
  // capacitance runs, and leaks 1e-18 A otherwise.
  for (const OutputLogic& output : logic.outputs) {
    deck << node_name("C", output.pin) << " " << node_name("out", output.pin) << " 0 1f\n"
         << node_name("S", output.pin) << " " << node_name("out", output.pin) << " "
         << node_name("hold", output.pin) << " " << node_name("ctl", output.pin) << " 0 hold_switch\n"
         << node_name("V_hold", output.pin) << " " << node_name("hold", output.pin) << " 0 pwl(0 0)\n"
         << node_name("V_ctl", output.pin) << " " << node_name("ctl", output.pin) << " 0 pwl(0 0)\n";
  }
  deck << ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e18\n"
       << dut_instance(logic, subckt, setup.netlist) << control_block();

  for (std::size_t k = 0; k < plan.leakage_states.size(); ++k) writer.leakage_run(k, plan.leakage_states[k]);
  for (std::size_t k = 0; k < plan.capacitance_runs.size(); ++k) writer.capacitance_run(k, plan.capacitance_runs[k]);
  for (std::size_t k = 0; k < plan.output_runs.size(); ++k) {
    writer.output_run(k, plan.output_runs[k].first, plan.output_runs[k].second);
  }
  for (std::size_t k = 0; k < plan.load_runs.size(); ++k) writer.load_run(k, plan.load_runs[k]);
  for (std::size_t k = 0; k < plan.held_runs.size(); ++k) writer.held_run(k, plan.held_runs[k]);
  deck << ".endc\n.end\n";
  return deck.str();
}

namespace {

std::string when_of(const CellLogic& logic, const State& state) {
  std::string text;
  for (const std::string& pin : logic.inputs) {
    auto found = state.find(pin);
    if (found == state.end()) continue;
    text += (text.empty() ? "" : "&") + std::string(found->second ? "" : "!") + pin;
  }
  return text;
}

Table make_table(const Grid& grid, std::vector<std::vector<double>> values, bool one_load) {
  Table table;
  for (double slew : grid.slew_ps) table.index_1.push_back(slew / 1000);
  if (one_load) {
    table.index_2.push_back(grid.load_ff.front() / 1000);
  } else {
    for (double load : grid.load_ff) table.index_2.push_back(load / 1000);
  }
  table.values = std::move(values);
  table.check("characterised table");
  return table;
}

}  // namespace

std::vector<ToggleTables> read_toggle_tables(const CellLogic& logic, const SimSetup& setup, const NgspiceOutput& output) {
  const std::vector<Toggle> toggles = checked_toggles(logic);
  const Plan plan = make_plan(logic, toggles, setup.data_arcs_only);
  const double vdd = setup.vdd;
  const Grid& grid = setup.grid;
  auto figure = [&](const std::string& name) { return output.single(lowercase(name)); };

  // each edge of each load run, then the delay of each held run
  std::vector<ToggleTables> measured;
  for (std::size_t k = 0; k < plan.load_runs.size(); ++k) {
    const LoadRun& run = plan.load_runs[k];
    for (std::size_t e = 0; e < run.edges.size(); ++e) {
      const Toggle& edge = *run.edges[e];
      ToggleTables tables;
      tables.toggle = edge;
      for (std::size_t i = 0; i < grid.slew_ps.size(); ++i) {
        std::vector<double> delay_row, slew_row, energy_row;
        for (std::size_t j = 0; j < grid.load_ff.size(); ++j) {
          const double window = edge_timing(grid.slew_ps[i], grid.load_ff[j], setup.steps).window_ps * 1e-12;
          const double load = grid.load_ff[j] * 1e-15;
          struct Point {
            double energy = 0;
            double delay = 0;
            double slew = 0;
          };
          auto read_point = [&](const std::string& prefix) {
            auto name = [&](const std::string& what) { return load_name(k, i, j, e, prefix + what); };
            Point point;
            // supply energy less leakage, and less the load's C V^2 where the supply charges it
            point.energy = -vdd * (figure(name("q")) - figure(name("idle")) * window);
            if (edge.to == Level::high) point.energy -= load * vdd * vdd;
            if (edge.to == Level::floating) return point;

            const double settled = figure(name("settled"));
            const double target = edge.to == Level::high ? vdd : 0;
            if (std::fabs(settled - target) > 0.1 * vdd) {
              throw CharacteriseError(output.source + ": " + logic.name + " " + edge.pin + " with " +
                                      side_text(edge.side) + ": " + edge.output + " at " + deck_number(settled) +
                                      " V at the end of its window (slew " + deck_number(grid.slew_ps[i]) +
                                      " ps, load " + deck_number(grid.load_ff[j]) + " fF" +
                                      (prefix.empty() ? "" : ", from the operating point") + ")");
            }
            point.delay = figure(name("delay"));
            point.slew = std::fabs(figure(name("t80")) - figure(name("t20")));
            return point;
          };

          Point point = read_point("");
          if (op_edge(run, edge)) {
            const Point from_op = read_point("op_");
            if (from_op.delay > point.delay) point = from_op;
          }
          energy_row.push_back(point.energy * 1e12);
          if (edge.to == Level::floating) continue;
          delay_row.push_back(point.delay * 1e9);
          slew_row.push_back(point.slew * 1e9);
        }
        tables.energy_pj.push_back(energy_row);
        if (!delay_row.empty()) {
          tables.delay_ns.push_back(delay_row);
          tables.slew_ns.push_back(slew_row);
        }
      }
      measured.push_back(tables);
    }
  }
  for (std::size_t k = 0; k < plan.held_runs.size(); ++k) {
    auto tables = std::find_if(measured.begin(), measured.end(),
                               [&](const ToggleTables& t) { return same_edge(t.toggle, *plan.held_runs[k].toggle); });
    for (std::size_t i = 0; i < grid.slew_ps.size(); ++i) {
      const double first_edge_ps = edge_timing(grid.slew_ps[i], 0, setup.steps).first_edge_ps;
      const double input_half = (first_edge_ps + ramp_ps(grid.slew_ps[i]) / 2) * 1e-12;
      const double on = figure(held_name(k, i, "on"));
      const double end = figure(held_name(k, i, "end"));
      if (on == 0 || end / on >= 0.1) {
        throw CharacteriseError(output.source + ": " + logic.name + " " + plan.held_runs[k].toggle->pin +
                                " does not disable " + plan.held_runs[k].toggle->output +
                                " by the end of its window (slew " + deck_number(grid.slew_ps[i]) + " ps)");
      }
      const double off = figure(held_name(k, i, "off"));
      tables->delay_ns.push_back({(off - input_half) * 1e9});
      tables->slew_ns.push_back({(off - figure(held_name(k, i, "start"))) * 1e9});
    }
  }
  return measured;
}

CellModel read_cell_model(const CellLogic& logic, double area_um2, const SimSetup& setup, const NgspiceOutput& output) {
  if (setup.data_arcs_only) throw CharacteriseError(logic.name + ": a run of the data arcs alone is no cell model");
  const std::vector<Toggle> toggles = checked_toggles(logic);
  const Plan plan = make_plan(logic, toggles, setup.data_arcs_only);
  const double vdd = setup.vdd;
  const Grid& grid = setup.grid;
  auto figure = [&](const std::string& name) { return output.single(lowercase(name)); };

  CellModel cell;
  cell.name = logic.name;
  cell.area_um2 = area_um2;
  cell.switch_pin = logic.switch_pin;
  cell.virtual_ground = logic.virtual_ground;
  cell.header_pin = logic.header_pin;
  cell.virtual_power = logic.virtual_power;

  // leakage: power drawn from VPWR, in nW
  for (std::size_t k = 0; k < plan.leakage_states.size(); ++k) {
    const double current = figure("s" + std::to_string(k) + "_current");
    cell.leakage.push_back({when_of(logic, plan.leakage_states[k]), -current * vdd * 1e9});
  }

  // input capacitance: the largest over side states of each edge, in pF
  for (const std::string& pin : logic.inputs) {
    PinModel model;
    model.name = pin;
    model.switch_pin = pin == logic.switch_pin || pin == logic.header_pin;
    bool any = false;
    for (std::size_t k = 0; k < plan.capacitance_runs.size(); ++k) {
      if (plan.capacitance_runs[k].pin != pin) continue;
      const std::string prefix = "c" + std::to_string(k) + "_";
      const double rise = std::fabs(figure(prefix + "rise")) / vdd * 1e12;
      const double fall = std::fabs(figure(prefix + "fall")) / vdd * 1e12;
      model.rise_capacitance = any ? std::max(model.rise_capacitance, rise) : rise;
      model.fall_capacitance = any ? std::max(model.fall_capacitance, fall) : fall;
      any = true;
    }
    model.capacitance = (model.rise_capacitance + model.fall_capacitance) / 2;
    cell.pins.push_back(model);
  }

  const std::vector<ToggleTables> measured = read_toggle_tables(logic, setup, output);

  // the output pins, with one timing and one power group per arc group
  for (const OutputLogic& out : logic.outputs) {
    PinModel model;
    model.name = out.pin;
    model.output = true;
    model.function = out.function.text();
    model.three_state = out.three_state.text();
    // the largest over every state it floats in
    for (std::size_t k = 0; k < plan.output_runs.size(); ++k) {
      if (plan.output_runs[k].first != out.pin) continue;
      const std::string prefix = "o" + std::to_string(k) + "_";
      const double rise = std::fabs(figure(prefix + "rise")) / vdd * 1e12 - tiny_load_ff * 1e-3;
      const double fall = std::fabs(figure(prefix + "fall")) / vdd * 1e12 - tiny_load_ff * 1e-3;
      model.rise_capacitance = std::max(model.rise_capacitance, rise);
      model.fall_capacitance = std::max(model.fall_capacitance, fall);
      model.capacitance = (model.rise_capacitance + model.fall_capacitance) / 2;
    }

    for (const ArcGroup& group : group_arcs(logic, toggles)) {
      if (group.output != out.pin) continue;
      TimingArc arc;
      arc.related_pin = group.pin;
      arc.type = group.type;
      arc.positive = group.positive;
      arc.when = group.when;
      InternalPower power;
      power.related_pin = group.pin;
      power.when = group.when;

      for (const bool output_rises : {true, false}) {
        // Liberty's rise of a disable arc is 0 to Z, its fall 1 to Z
        std::vector<const Toggle*> members;
        for (const Toggle& toggle : group.toggles) {
          const bool rises =
              group.type == ArcType::three_state_disable ? toggle.from == Level::low : toggle.to == Level::high;
          if (rises == output_rises) members.push_back(&toggle);
        }
        if (members.empty()) continue;

        // the slowest side state at each grid point gives delay, slew and energy there
        auto find_measured = [&](const Toggle* member) -> const ToggleTables& {
          for (const ToggleTables& tables : measured) {
            if (same_edge(tables.toggle, *member)) return tables;
          }
          throw CharacteriseError(logic.name + ": no run for " + member->pin + " with " + side_text(member->side));
        };
        std::vector<std::vector<std::vector<double>>> delays;
        for (const Toggle* member : members) delays.push_back(find_measured(member).delay_ns);
        const auto pick = slowest_index(delays);
        const bool one_load = group.type == ArcType::three_state_disable;
        std::vector<std::vector<double>> delay(pick.size()), slew(pick.size()), energy(pick.size());
        for (std::size_t i = 0; i < pick.size(); ++i) {
          for (std::size_t j = 0; j < pick[i].size(); ++j) {
            const ToggleTables& tables = find_measured(members[pick[i][j]]);
            delay[i].push_back(tables.delay_ns[i][j]);
            slew[i].push_back(tables.slew_ns[i][j]);
          }
          // A disable's delay has one load, so the slowest state at a slew gives the energy at every load
          for (std::size_t j = 0; j < grid.load_ff.size(); ++j) {
            energy[i].push_back(find_measured(members[pick[i][one_load ? 0 : j]]).energy_pj[i][j]);
          }
        }

        Table delay_table = make_table(grid, delay, one_load);
        Table energy_table = make_table(grid, energy, false);
        if (output_rises) {
          arc.cell_rise = delay_table;
          arc.rise_transition = make_table(grid, slew, one_load);
          power.rise_power = energy_table;
        } else {
          arc.cell_fall = delay_table;
          arc.fall_transition = make_table(grid, slew, one_load);
          power.fall_power = energy_table;
        }
      }
      model.timing.push_back(arc);

      // one power group per related pin and condition
      auto same = std::find_if(model.power.begin(), model.power.end(), [&](const InternalPower& p) {
        return p.related_pin == power.related_pin && p.when == power.when;
      });
      if (same == model.power.end()) {
        model.power.push_back(power);
      } else {
        if (power.rise_power) same->rise_power = power.rise_power;
        if (power.fall_power) same->fall_power = power.fall_power;
      }
    }
    cell.pins.push_back(model);
  }
  return cell;
}

NgspiceOutput run_cell_deck(const CellLogic& logic, const SimSetup& setup, const std::filesystem::path& folder) {
  const std::string deck = characterise_deck(logic, setup);
  std::filesystem::create_directories(folder);
  forget_run(folder);
  std::filesystem::copy_file(setup.netlist, folder / cell_netlist_name,
                             std::filesystem::copy_options::overwrite_existing);
  return run_ngspice(folder, deck);
}

NgspiceOutput read_cell_deck(const CellLogic& logic, const SimSetup& setup, const std::filesystem::path& folder) {
  NgspiceOutput output = read_finished_run(folder, characterise_deck(logic, setup));
  try {
    require_same_subckt((folder / cell_netlist_name).string(), setup.netlist, logic.name);
  } catch (const SpiceError& error) {
    throw CharacteriseError(error.what());
  }
  return output;
}

CellModel characterise_cell(const CellLogic& logic, double area_um2, const SimSetup& setup,
                            const std::filesystem::path& folder) {
  return read_cell_model(logic, area_um2, setup, run_cell_deck(logic, setup, folder));
}

}  // namespace rungclamp
