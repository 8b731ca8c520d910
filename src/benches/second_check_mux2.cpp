#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <sstream>

#include "benches/second_check.h"
#include "characterise/characterise.h"
#include "spice/spice.h"

namespace rungclamp {

namespace {

// the grid point, entry (2,3) of drive1_grid()
constexpr double slew_ps = 53;
constexpr double load_ff = 7.1;
constexpr double edge_s = 200e-12;
constexpr double idle_s = 50e-12;
// A wake-up follows the characteriser's enable run: awake with X driven, asleep
// at 0.5 ns, X pulled to the other rail from 1 ns until the edge at 3 ns.
// X of the MUX2 shares charge with a virtual rail asleep, so its wake-up
// depends on that history and not only on where X starts.
constexpr double sleep_s = 500e-12;
constexpr double pull_start_s = 1000e-12;
constexpr double pull_end_s = 2990e-12;
constexpr double wake_edge_s = 3000e-12;
// the capacitance ramps of X, as slow as the characteriser's (100 ps from 20% to 80%)
constexpr double capacitance_ramp_s = 100e-12 / 0.6;
constexpr double capacitance_window_s = 2000e-12;

// The two data states of the pair's edges. They differ in S alone, so X wakes
// to 0 in one and to 1 in the other, and a swapped edge moves a delay by a
// factor of about 4.
struct PairState {
  const char* when;  // the arcs' Liberty condition
  bool s;
  bool x_high;  // X awake
};
constexpr PairState low_state{"!A0&A1&!S", false, false};
constexpr PairState high_state{"!A0&A1&S", true, true};

const char* const sleep_low_delay = "SLEEP_B fall with A0=0 A1=1 S=0, X 0 to Z, delay";
const char* const sleep_low_transition = "SLEEP_B fall with A0=0 A1=1 S=0, X 0 to Z, transition";
const char* const sleep_high_delay = "SLEEP_B fall with A0=0 A1=1 S=1, X 1 to Z, delay";
const char* const sleep_high_transition = "SLEEP_B fall with A0=0 A1=1 S=1, X 1 to Z, transition";
const char* const wake_low_delay = "SLEEP_B rise with A0=0 A1=1 S=0, X Z to 0, delay";
const char* const wake_low_transition = "SLEEP_B rise with A0=0 A1=1 S=0, X Z to 0, transition";
const char* const wake_high_delay = "SLEEP_B rise with A0=0 A1=1 S=1, X Z to 1, delay";
const char* const wake_high_transition = "SLEEP_B rise with A0=0 A1=1 S=1, X Z to 1, transition";
const char* const wake_low_energy = "SLEEP_B rise with A0=0 A1=1 S=0, X Z to 0, energy";
const char* const sleep_low_energy = "SLEEP_B fall with A0=0 A1=1 S=0, X 0 to Z, energy";
const char* const wake_high_energy = "SLEEP_B rise with A0=0 A1=1 S=1, X Z to 1, energy";
const char* const sleep_high_energy = "SLEEP_B fall with A0=0 A1=1 S=1, X 1 to Z, energy";
const char* const rise_capacitance = "X rise capacitance with the driver off, largest state";
const char* const fall_capacitance = "X fall capacitance with the driver off, largest state";

double window_s() { return (2000 + slew_ps / 0.6 + 50 * load_ff) * 1e-12; }

std::string pwl(const std::vector<std::pair<double, double>>& points) {
  std::string text = "pwl(";
  for (const auto& [time, volts] : points) {
    text += (text.size() > 4 ? " " : "") + deck_number(time) + " " + deck_number(volts);
  }
  return text + ")";
}

// SLEEP_B's waveform and SLEEP's, the other way up with the same ramps
std::string pair_sources(const std::string& id, const std::vector<std::pair<double, double>>& sleep_b, double vdd) {
  std::vector<std::pair<double, double>> sleep;
  for (const auto& [time, volts] : sleep_b) sleep.emplace_back(time, vdd - volts);
  return "Vsb" + id + " sb" + id + " 0 " + pwl(sleep_b) + "\nVsl" + id + " sl" + id + " 0 " + pwl(sleep) + "\n";
}

std::string data_sources(const std::string& id, bool a0, bool a1, bool s, double vdd) {
  auto level = [&](bool high) { return deck_number(high ? vdd : 0); };
  return "Va0" + id + " a0" + id + " 0 " + level(a0) + "\nVa1" + id + " a1" + id + " 0 " + level(a1) + "\nVs" + id +
         " s" + id + " 0 " + level(s) + "\n";
}

std::string supplies(const std::string& id, double vdd) {
  return "Vp" + id + " p" + id + " 0 " + deck_number(vdd) + "\nVb" + id + " b" + id + " 0 " + deck_number(vdd) + "\n";
}

std::string instance(const SpiceSubckt& subckt, const std::string& id, const std::string& netlist) {
  std::string line = "X" + id;
  for (const std::string& port : subckt.ports) {
    const std::string name = lowercase(port);
    if (name == "a0" || name == "a1" || name == "s") line += " " + name + id;
    else if (name == "sleep") line += " sl" + id;
    else if (name == "sleep_b") line += " sb" + id;
    else if (name == "x") line += " x" + id;
    else if (name == "vpwr") line += " p" + id;
    else if (name == "vpb") line += " b" + id;
    else if (name == "vgnd" || name == "vnb") line += " 0";
    else throw SecondCheckError(netlist + ": port " + port + " of " + subckt.name + " is not one the second deck drives");
  }
  return line + " " + subckt.name + "\n";
}

// The eight states asleep, in counting order of A0, A1, S
bool data_bit(int state, int bit) { return (state >> bit) & 1; }

const std::optional<Table>* table_of(const TimingArc& arc, bool rise, bool delay) {
  if (delay) return rise ? &arc.cell_rise : &arc.cell_fall;
  return rise ? &arc.rise_transition : &arc.fall_transition;
}

std::optional<double> single_value(const std::optional<Table>& table) {
  if (!table || table->values.size() != 1 || table->values.front().size() != 1) return std::nullopt;
  return table->values.front().front();
}

std::string read_file(const std::filesystem::path& path) {
  std::ifstream input(path);
  std::stringstream text;
  text << input.rdbuf();
  if (!input) throw SecondCheckError(path.string() + ": cannot read");
  return text.str();
}

}  // namespace

bool is_mux2_with_pair(const CellLogic& logic) {
  if (logic.inputs != std::vector<std::string>{"A0", "A1", "S", "SLEEP", "SLEEP_B"} || logic.outputs.size() != 1 ||
      logic.outputs.front().pin != "X" || logic.partner("SLEEP_B") != "SLEEP") {
    return false;
  }
  for (const State& state : logic.states()) {
    const Level level = logic.level(logic.outputs.front(), state);
    const bool x = state.at("S") ? state.at("A1") : state.at("A0");
    if (level != (state.at("SLEEP_B") ? (x ? Level::high : Level::low) : Level::floating)) return false;
  }
  return true;
}

const std::vector<std::pair<std::string, FigureKind>>& second_check_mux2_figures() {
  static const std::vector<std::pair<std::string, FigureKind>> figures{
      {sleep_low_delay, FigureKind::delay},        {sleep_low_transition, FigureKind::transition},
      {sleep_high_delay, FigureKind::delay},       {sleep_high_transition, FigureKind::transition},
      {wake_low_delay, FigureKind::delay},         {wake_low_transition, FigureKind::transition},
      {wake_high_delay, FigureKind::delay},        {wake_high_transition, FigureKind::transition},
      {wake_low_energy, FigureKind::energy},       {sleep_low_energy, FigureKind::energy},
      {wake_high_energy, FigureKind::energy},      {sleep_high_energy, FigureKind::energy},
      {rise_capacitance, FigureKind::capacitance}, {fall_capacitance, FigureKind::capacitance}};
  return figures;
}

std::map<std::string, double> characterised_mux2_figures(const CellModel& model) {
  std::map<std::string, double> figures;
  auto put = [&](const char* name, const std::optional<Table>& table, double scale) {
    if (const auto value = single_value(table)) figures[name] = *value * scale;
  };
  for (const PinModel& pin : model.pins) {
    if (pin.name != "X") continue;
    figures[rise_capacitance] = pin.rise_capacitance * 1e-12;
    figures[fall_capacitance] = pin.fall_capacitance * 1e-12;
    for (const TimingArc& arc : pin.timing) {
      if (arc.related_pin != "SLEEP_B") continue;
      for (const PairState* state : {&low_state, &high_state}) {
        if (arc.when != state->when) continue;
        // Liberty's rise of a disable is 0 to Z, its fall 1 to Z
        const bool rise = state->x_high == (arc.type == ArcType::three_state_enable);
        const bool enable = arc.type == ArcType::three_state_enable;
        const bool low = state == &low_state;
        put(enable ? (low ? wake_low_delay : wake_high_delay) : (low ? sleep_low_delay : sleep_high_delay),
            *table_of(arc, rise, true), 1e-9);
        put(enable ? (low ? wake_low_transition : wake_high_transition)
                   : (low ? sleep_low_transition : sleep_high_transition),
            *table_of(arc, rise, false), 1e-9);
      }
    }
    for (const InternalPower& power : pin.power) {
      if (power.related_pin != "SLEEP_B") continue;
      if (power.when == low_state.when) {
        put(wake_low_energy, power.fall_power, 1e-12);
        put(sleep_low_energy, power.rise_power, 1e-12);
      } else if (power.when == high_state.when) {
        put(wake_high_energy, power.rise_power, 1e-12);
        put(sleep_high_energy, power.fall_power, 1e-12);
      }
    }
  }
  return figures;
}

std::string second_check_mux2_deck(const SpiceSubckt& subckt, const std::string& header, const std::string& netlist,
                                   double vdd) {
  const double ramp = slew_ps / 0.6 * 1e-12;
  const double window = window_s();
  const double second_edge = edge_s + window;
  std::ostringstream deck;
  deck << "* second check of " << subckt.name << "\n"
       << header << ".include " << std::filesystem::absolute(netlist).string() << "\n";

  // X held 10% of vdd off the rail it is driven to as the pair goes to sleep
  const std::vector<std::pair<double, double>> sleeps{{0, vdd}, {edge_s, vdd}, {edge_s + ramp, 0}};
  int id = 1;
  for (const PairState* state : {&low_state, &high_state}) {
    const std::string name = std::to_string(id++);
    deck << "* the pair sleeps with " << state->when << ", X held at " << (state->x_high ? "90" : "10")
         << "% of vdd\n"
         << supplies(name, vdd) << data_sources(name, false, true, state->s, vdd) << pair_sources(name, sleeps, vdd)
         << "Vy" << name << " x" << name << " 0 " << deck_number((state->x_high ? 0.9 : 0.1) * vdd) << "\n"
         << instance(subckt, name, netlist);
  }

  // awake, asleep, X pulled to the rail the wake-up leaves and let go at the edge
  const double wake_sleep_edge = wake_edge_s + window;
  const std::vector<std::pair<double, double>> wakes{{0, vdd},
                                                     {sleep_s, vdd},
                                                     {sleep_s + 10e-12, 0},
                                                     {wake_edge_s, 0},
                                                     {wake_edge_s + ramp, vdd},
                                                     {wake_sleep_edge, vdd},
                                                     {wake_sleep_edge + ramp, 0}};
  for (const PairState* state : {&low_state, &high_state}) {
    const std::string name = std::to_string(id++);
    deck << "* the pair sleeps, wakes and sleeps with " << state->when << ", X pulled to "
         << (state->x_high ? "0" : "vdd") << " before the wake-up\n"
         << supplies(name, vdd) << data_sources(name, false, true, state->s, vdd) << pair_sources(name, wakes, vdd)
         << "C" << name << " x" << name << " 0 " << deck_number(load_ff) << "f\n"
         << "Vpull" << name << " pull" << name << " 0 " << deck_number(state->x_high ? 0 : vdd) << "\n"
         << "Spull" << name << " x" << name << " pull" << name << " on" << name << " 0 pull_switch\n"
         << "Von" << name << " on" << name << " 0 "
         << pwl({{0, 0}, {pull_start_s, 0}, {pull_start_s + 10e-12, 1}, {pull_end_s, 1}, {pull_end_s + 10e-12, 0}})
         << "\n"
         << instance(subckt, name, netlist);
  }
  deck << ".model pull_switch sw vt=0.5 vh=0.1 ron=1 roff=1e18\n";

  // X asleep in each state, driven up and down by an ideal source
  const double down = edge_s + capacitance_ramp_s + capacitance_window_s;
  for (int state = 0; state < 8; ++state) {
    const std::string name = "c" + std::to_string(state);
    deck << "* X driven with A0=" << data_bit(state, 0) << " A1=" << data_bit(state, 1) << " S=" << data_bit(state, 2)
         << " asleep\n"
         << supplies(name, vdd) << data_sources(name, data_bit(state, 0), data_bit(state, 1), data_bit(state, 2), vdd)
         << pair_sources(name, {{0, 0}}, vdd) << "Vy" << name << " x" << name << " 0 "
         << pwl({{0, 0}, {edge_s, 0}, {edge_s + capacitance_ramp_s, vdd}, {down, vdd}, {down + capacitance_ramp_s, 0}})
         << "\n"
         << instance(subckt, name, netlist);
  }

  deck << control_block() << "set wr_singlescale\nset wr_vecnames\n"
       << "tran 0.5p " << deck_number(std::max(second_edge, wake_sleep_edge) + window + 20e-12) << " 0 1p\n"
       << "wrdata wave.txt v(sb1) i(vy1) v(sb2) i(vy2) v(sb3) v(x3) i(vp3) i(vb3) v(sb4) v(x4) i(vp4) i(vb4)";
  for (int state = 0; state < 8; ++state) deck << " i(vyc" << state << ")";
  // where each woken X stands before its sleep edge
  deck << "\nmeas tran x3_settled find v(x3) at=" << deck_number(wake_sleep_edge) << "\n"
       << "meas tran x4_settled find v(x4) at=" << deck_number(wake_sleep_edge) << "\n.endc\n.end\n";
  return deck.str();
}

std::map<std::string, double> read_second_mux2(const Waveform& wave, double vdd) {
  const std::vector<double>& time = wave.column("time");
  std::map<std::string, double> figures;

  auto held = [&](const std::string& id, const char* delay, const char* transition) {
    const HeldRelease release = held_release(time, wave.column("i(vy" + id + ")"), edge_s);
    figures[delay] = release.off - first_crossing(time, wave.column("v(sb" + id + ")"), vdd / 2, edge_s);
    figures[transition] = release.off - release.start;
  };
  held("1", sleep_low_delay, sleep_low_transition);
  held("2", sleep_high_delay, sleep_high_transition);

  auto wake = [&](const std::string& id, bool rises, const char* delay, const char* transition) {
    const std::vector<double>& x = wave.column("v(x" + id + ")");
    figures[delay] = first_crossing(time, x, vdd / 2, wake_edge_s) -
                     first_crossing(time, wave.column("v(sb" + id + ")"), vdd / 2, wake_edge_s);
    const double t20 = first_crossing(time, x, 0.2 * vdd, wake_edge_s);
    const double t80 = first_crossing(time, x, 0.8 * vdd, wake_edge_s);
    figures[transition] = rises ? t80 - t20 : t20 - t80;
  };
  wake("3", false, wake_low_delay, wake_low_transition);
  wake("4", true, wake_high_delay, wake_high_transition);

  // Energy from VPWR and VPB less the leakage at the window's end, and less
  // C V^2 where the supply charges the load
  const double window = window_s();
  auto energy = [&](const std::string& id, double from) {
    double sum = 0;
    for (const std::string& supply : {"i(vp" + id + ")", "i(vb" + id + ")"}) {
      const std::vector<double>& current = wave.column(supply);
      const double idle = integral(time, current, from + window - idle_s, from + window) / idle_s;
      sum += -vdd * (integral(time, current, from, from + window) - idle * window);
    }
    return sum;
  };
  figures[wake_low_energy] = energy("3", wake_edge_s);
  figures[sleep_low_energy] = energy("3", wake_edge_s + window);
  figures[wake_high_energy] = energy("4", wake_edge_s) - load_ff * 1e-15 * vdd * vdd;
  figures[sleep_high_energy] = energy("4", wake_edge_s + window);

  // charge over each swing, the largest state of each edge
  const double down = edge_s + capacitance_ramp_s + capacitance_window_s;
  double rise = 0, fall = 0;
  for (int state = 0; state < 8; ++state) {
    const std::vector<double>& current = wave.column("i(vyc" + std::to_string(state) + ")");
    rise = std::max(rise, std::fabs(integral(time, current, edge_s, down)) / vdd);
    fall = std::max(fall, std::fabs(integral(time, current, down, down + capacitance_ramp_s + capacitance_window_s)) / vdd);
  }
  figures[rise_capacitance] = rise;
  figures[fall_capacitance] = fall;
  return figures;
}

bool run_mux2_second_check(const CellLogic& logic, const Corner& corner, const std::string& netlist,
                           const std::filesystem::path& folder, std::ostream& out) {
  namespace fs = std::filesystem;
  if (!is_mux2_with_pair(logic)) throw SecondCheckError(logic.name + ": not a MUX2 whose legal pair floats X asleep");
  const OnePoint point = characterise_one_point(logic, corner, netlist, folder);
  const SimSetup& setup = point.setup;
  const CellModel& model = point.model;
  const SpiceSubckt* subckt = &point.subckt();

  const fs::path second = folder / "second";
  fs::remove(second / "wave.txt");
  const NgspiceOutput settled = run_ngspice(second, second_check_mux2_deck(*subckt, setup.header, netlist, corner.vdd));
  for (const auto& [name, target] : {std::pair<std::string, double>{"x3_settled", 0}, {"x4_settled", corner.vdd}}) {
    const double level = settled.single(name);
    if (std::fabs(level - target) > 0.1 * corner.vdd) {
      throw SecondCheckError(settled.source + ": " + name + " is " + deck_number(level) + " V before the sleep edge");
    }
  }
  const Waveform wave = parse_waveform(read_file(second / "wave.txt"), (second / "wave.txt").string());

  const std::string prefix = logic.name + " " + corner.name + " ";
  out << prefix << "at " << slew_ps << " ps and " << load_ff << " fF\n";
  const auto pairs =
      pair_figures(second_check_mux2_figures(), characterised_mux2_figures(model), read_second_mux2(wave, corner.vdd));
  return compare_figures(prefix, pairs, out) == 0;
}

}  // namespace rungclamp
