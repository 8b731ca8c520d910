#include "benches/second_check.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iterator>
#include <sstream>

#include "characterise/characterise.h"
#include "spice/spice.h"

namespace rungclamp {

namespace {

// the grid point, entry (2,3) of drive1_grid()
constexpr double slew_ps = 53;
constexpr double load_ff = 7.1;
// our own timing: the first edge, and the averaging time of the leakage at a window's end
constexpr double edge_s = 200e-12;
constexpr double idle_s = 50e-12;
// AC bias steps of the off output, across the rail. At 1 MHz the virtual
// ground follows Y through the logic nfet further up than in the
// characteriser's ramp, so this reads 6% (tt) to 9% (ss) above it, and at
// 100 MHz within 1%.
constexpr int bias_steps = 20;
constexpr double ac_hz = 1e6;

const char* const sleep_fall_delay = "SLEEP_B fall, Y 0 to Z, delay";
const char* const sleep_fall_transition = "SLEEP_B fall, Y 0 to Z, transition";
const char* const a_rise_delay = "A rise, Y 1 to Z, delay";
const char* const a_rise_transition = "A rise, Y 1 to Z, transition";
const char* const sleep_rise_energy = "SLEEP_B rise, Y Z to 0, energy";
const char* const sleep_fall_energy = "SLEEP_B fall, Y 0 to Z, energy";
const char* const a_fall_energy = "A fall, Y Z to 1, energy";
const char* const a_rise_energy = "A rise, Y 1 to Z, energy";
const char* const off_capacitance = "Y capacitance with the driver off";

struct Tolerance {
  double relative;
  double absolute;
  double scale;  // to the printed unit
  const char* unit;
};

Tolerance tolerance(FigureKind kind) {
  switch (kind) {
    case FigureKind::delay: return {0.05, 2e-12, 1e12, "ps"};
    case FigureKind::transition: return {0.10, 3e-12, 1e12, "ps"};
    case FigureKind::energy: return {0.15, 0.1e-15, 1e15, "fJ"};
    case FigureKind::capacitance: return {0.10, 0, 1e15, "fF"};
  }
  return {0, 0, 1, ""};
}


std::optional<double> single_value(const std::optional<Table>& table) {
  if (!table || table->values.size() != 1 || table->values.front().size() != 1) return std::nullopt;
  return table->values.front().front();
}

std::string pwl(const std::vector<std::pair<double, double>>& points) {
  std::string text = "pwl(";
  for (const auto& [time, volts] : points) text += (text.size() > 4 ? " " : "") + deck_number(time) + " " + deck_number(volts);
  return text + ")";
}

void check_logic(const CellLogic& logic) {
  const bool pins = logic.inputs == std::vector<std::string>{"A", "SLEEP_B"} && logic.outputs.size() == 1 &&
                    logic.outputs.front().pin == "Y";
  auto level = [&](bool a, bool sleep_b) { return logic.level(logic.outputs.front(), {{"A", a}, {"SLEEP_B", sleep_b}}); };
  if (!pins || level(true, false) != Level::floating || level(true, true) != Level::low ||
      level(false, true) != Level::high || level(false, false) != Level::high) {
    throw SecondCheckError(logic.name + ": second-check knows only the footed inverter (Y = !A, floating for A & !SLEEP_B)");
  }
}

// One instance, its pins on nodes named after the instance and VPB on its own source
std::string instance(const SpiceSubckt& subckt, const std::string& id, const std::string& netlist) {
  std::string line = "X" + id;
  for (const std::string& port : subckt.ports) {
    const std::string name = lowercase(port);
    if (name == "a") line += " a" + id;
    else if (name == "sleep_b") line += " s" + id;
    else if (name == "y") line += " y" + id;
    else if (name == "vpwr") line += " p" + id;
    else if (name == "vpb") line += " b" + id;
    else if (name == "vgnd" || name == "vnb") line += " 0";
    else throw SecondCheckError(netlist + ": port " + port + " of " + subckt.name + " is not one the second deck drives");
  }
  return line + " " + subckt.name + "\n";
}

std::string supplies(const std::string& id, double vdd) {
  return "Vp" + id + " p" + id + " 0 " + deck_number(vdd) + "\nVb" + id + " b" + id + " 0 " + deck_number(vdd) + "\n";
}

double window_s() { return (2000 + slew_ps / 0.6 + 50 * load_ff) * 1e-12; }


// The second deck's figures, and the VPB part of each energy in `well`
std::map<std::string, double> read_second(const Waveform& wave, const NgspiceOutput& ac, double vdd,
                                          std::map<std::string, double>& well) {
  const std::vector<double>& time = wave.column("time");
  std::map<std::string, double> figures;

  auto held = [&](const std::string& input, const std::string& source, const char* delay, const char* transition) {
    const HeldRelease release = held_release(time, wave.column(source), edge_s);
    figures[delay] = release.off - first_crossing(time, wave.column(input), vdd / 2, edge_s);
    figures[transition] = release.off - release.start;
  };
  held("v(s1)", "i(vy1)", sleep_fall_delay, sleep_fall_transition);
  held("v(a2)", "i(vy2)", a_rise_delay, a_rise_transition);

  // Energy from VPWR and VPB less the leakage at the window's end. The
  // characteriser ties VPB to VPWR as the taps do, and most of a SLEEP_B
  // edge's energy flows in VPB, so the figure is the sum.
  const double window = window_s();
  auto energy = [&](const std::string& source, double from) {
    const std::vector<double>& current = wave.column(source);
    const double idle = integral(time, current, from + window - idle_s, from + window) / idle_s;
    return -vdd * (integral(time, current, from, from + window) - idle * window);
  };
  auto edge = [&](const char* name, const std::string& id, double from, double load_energy) {
    well[name] = energy("i(vb" + id + ")", from);
    figures[name] = energy("i(vp" + id + ")", from) + well[name] - load_energy;
  };
  edge(sleep_rise_energy, "3", edge_s, 0);
  edge(sleep_fall_energy, "3", edge_s + window, 0);
  edge(a_fall_energy, "4", edge_s, load_ff * 1e-15 * vdd * vdd);
  edge(a_rise_energy, "4", edge_s + window, 0);

  // charge over the swing, as the mean of the AC capacitance over it
  double sum = 0;
  for (int k = 0; k <= bias_steps; ++k) {
    sum += ac.single("cap" + std::to_string(k)) * (k == 0 || k == bias_steps ? 0.5 : 1);
  }
  figures[off_capacitance] = sum / bias_steps;
  return figures;
}

std::string read_file(const std::filesystem::path& path) {
  std::ifstream input(path);
  std::stringstream text;
  text << input.rdbuf();
  if (!input) throw SecondCheckError(path.string() + ": cannot read");
  return text.str();
}

}  // namespace

std::string second_check_deck(const SpiceSubckt& subckt, const std::string& header, const std::string& netlist, double vdd) {
  const double ramp = slew_ps / 0.6 * 1e-12;
  const double window = window_s();
  const double second_edge = edge_s + window;
  std::ostringstream deck;
  deck << "* second check of " << subckt.name << "\n"
       << header << ".include " << std::filesystem::absolute(netlist).string() << "\n";

  deck << "* SLEEP_B falls with A high, Y held at 10% of vdd\n"
       << supplies("1", vdd) << "Va1 a1 0 " << deck_number(vdd) << "\n"
       << "Vs1 s1 0 " << pwl({{0, vdd}, {edge_s, vdd}, {edge_s + ramp, 0}}) << "\n"
       << "Vy1 y1 0 " << deck_number(0.1 * vdd) << "\n"
       << instance(subckt, "1", netlist);

  deck << "* A rises with SLEEP_B low, Y held at 90% of vdd\n"
       << supplies("2", vdd) << "Va2 a2 0 " << pwl({{0, 0}, {edge_s, 0}, {edge_s + ramp, vdd}}) << "\n"
       << "Vs2 s2 0 0\nVy2 y2 0 " << deck_number(0.9 * vdd) << "\n"
       << instance(subckt, "2", netlist);

  // Y starts off at the rail the enable leaves, from an initial condition
  deck << "* SLEEP_B rises and falls with A high, Y starting at vdd\n"
       << supplies("3", vdd) << "Va3 a3 0 " << deck_number(vdd) << "\n"
       << "Vs3 s3 0 "
       << pwl({{0, 0}, {edge_s, 0}, {edge_s + ramp, vdd}, {second_edge, vdd}, {second_edge + ramp, 0}}) << "\n"
       << "C3 y3 0 " << deck_number(load_ff) << "f\n.ic v(y3)=" << deck_number(vdd) << "\n"
       << instance(subckt, "3", netlist);

  deck << "* A falls and rises with SLEEP_B low, Y starting at 0\n"
       << supplies("4", vdd)
       << "Va4 a4 0 " << pwl({{0, vdd}, {edge_s, vdd}, {edge_s + ramp, 0}, {second_edge, 0}, {second_edge + ramp, vdd}})
       << "\nVs4 s4 0 0\nC4 y4 0 " << deck_number(load_ff) << "f\n.ic v(y4)=0\n"
       << instance(subckt, "4", netlist);

  deck << "* Y off and biased across the rail, with 1 V AC\n";
  for (int k = 0; k <= bias_steps; ++k) {
    const std::string id = "c" + std::to_string(k);
    deck << supplies(id, vdd) << "Va" << id << " a" << id << " 0 " << deck_number(vdd) << "\nVs" << id << " s" << id
         << " 0 0\nVy" << id << " y" << id << " 0 dc " << deck_number(vdd * k / bias_steps) << " ac 1\n"
         << instance(subckt, id, netlist);
  }

  deck << control_block() << "set wr_singlescale\nset wr_vecnames\n"
       << "tran 0.5p " << deck_number(second_edge + window + 20e-12) << " 0 1p\n"
       << "wrdata wave.txt v(s1) i(vy1) v(a2) i(vy2) i(vp3) i(vb3) i(vp4) i(vb4)\n"
       << "ac lin 1 " << deck_number(ac_hz) << " " << deck_number(ac_hz) << "\n";
  for (int k = 0; k <= bias_steps; ++k) {
    deck << "let cap" << k << " = -imag(i(vyc" << k << "))/(2*pi*" << deck_number(ac_hz) << ")\nprint cap" << k << "\n";
  }
  deck << ".endc\n.end\n";
  return deck.str();
}

bool figures_agree(const FigurePair& pair) {
  if (!pair.characterised || !pair.second) return false;
  const double a = *pair.characterised, b = *pair.second;
  if (!std::isfinite(a) || !std::isfinite(b)) return false;
  const Tolerance limit = tolerance(pair.kind);
  return std::fabs(a - b) <= std::max(limit.relative * std::fabs(b), limit.absolute);
}

const std::vector<std::pair<std::string, FigureKind>>& second_check_figures() {
  static const std::vector<std::pair<std::string, FigureKind>> figures{
      {sleep_fall_delay, FigureKind::delay},       {sleep_fall_transition, FigureKind::transition},
      {a_rise_delay, FigureKind::delay},           {a_rise_transition, FigureKind::transition},
      {sleep_rise_energy, FigureKind::energy},     {sleep_fall_energy, FigureKind::energy},
      {a_fall_energy, FigureKind::energy},         {a_rise_energy, FigureKind::energy},
      {off_capacitance, FigureKind::capacitance}};
  return figures;
}

std::vector<FigurePair> pair_figures(const std::map<std::string, double>& characterised,
                                     const std::map<std::string, double>& second) {
  return pair_figures(second_check_figures(), characterised, second);
}

std::vector<FigurePair> pair_figures(const std::vector<std::pair<std::string, FigureKind>>& listed,
                                     const std::map<std::string, double>& characterised,
                                     const std::map<std::string, double>& second) {
  auto find = [](const std::map<std::string, double>& figures, const std::string& name) -> std::optional<double> {
    auto found = figures.find(name);
    if (found == figures.end()) return std::nullopt;
    return found->second;
  };
  std::vector<FigurePair> pairs;
  for (const auto& [name, kind] : listed) {
    pairs.push_back({name, kind, find(characterised, name), find(second, name)});
  }
  return pairs;
}

std::size_t compare_figures(const std::string& prefix, const std::vector<FigurePair>& figures, std::ostream& out) {
  std::size_t missed = 0;
  for (const FigurePair& pair : figures) {
    const Tolerance limit = tolerance(pair.kind);
    auto text = [&](const std::optional<double>& value) {
      if (!value) return std::string("missing");
      std::ostringstream shown;
      shown << std::fixed << std::setprecision(pair.kind == FigureKind::energy ? 3 : 2) << *value * limit.scale << " "
            << limit.unit;
      return shown.str();
    };
    const bool agree = figures_agree(pair);
    out << prefix << pair.name << ": characterised " << text(pair.characterised) << ", second deck "
        << text(pair.second);
    if (!agree) {
      out << ", outside " << limit.relative * 100 << "%";
      if (limit.absolute > 0) out << " or " << limit.absolute * limit.scale << " " << limit.unit;
      ++missed;
    }
    out << "\n";
  }
  return missed;
}

std::map<std::string, double> characterised_figures(const CellModel& model) {
  std::map<std::string, double> figures;
  auto put = [&](const char* name, const std::optional<Table>& table, double scale) {
    if (const auto value = single_value(table)) figures[name] = *value * scale;
  };
  for (const PinModel& pin : model.pins) {
    if (pin.name != "Y") continue;
    figures[off_capacitance] = pin.capacitance * 1e-12;
    for (const TimingArc& arc : pin.timing) {
      if (arc.type != ArcType::three_state_disable) continue;
      // Liberty's rise of a disable is 0 to Z, its fall 1 to Z
      if (arc.related_pin == "SLEEP_B") {
        put(sleep_fall_delay, arc.cell_rise, 1e-9);
        put(sleep_fall_transition, arc.rise_transition, 1e-9);
      } else if (arc.related_pin == "A") {
        put(a_rise_delay, arc.cell_fall, 1e-9);
        put(a_rise_transition, arc.fall_transition, 1e-9);
      }
    }
    for (const InternalPower& power : pin.power) {
      if (power.related_pin == "SLEEP_B" && power.when == "A") {
        put(sleep_rise_energy, power.fall_power, 1e-12);
        put(sleep_fall_energy, power.rise_power, 1e-12);
      } else if (power.related_pin == "A" && power.when == "!SLEEP_B") {
        put(a_fall_energy, power.rise_power, 1e-12);
        put(a_rise_energy, power.fall_power, 1e-12);
      }
    }
  }
  return figures;
}

const std::vector<double>& Waveform::column(const std::string& name) const {
  for (std::size_t i = 0; i < names.size(); ++i) {
    if (names[i] == name) return columns[i];
  }
  throw SecondCheckError("waveform has no column " + name);
}

Waveform parse_waveform(const std::string& text, const std::string& source) {
  Waveform wave;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    std::istringstream tokens(line);
    std::vector<std::string> row{std::istream_iterator<std::string>(tokens), std::istream_iterator<std::string>()};
    if (row.empty()) continue;
    const std::string where = source + ":" + std::to_string(number) + ": ";
    if (wave.names.empty()) {
      if (row.front() != "time") throw SecondCheckError(where + "no header starting with time");
      wave.names = row;
      wave.columns.resize(row.size());
      continue;
    }
    if (row.size() != wave.names.size()) {
      throw SecondCheckError(where + std::to_string(row.size()) + " values for " + std::to_string(wave.names.size()) +
                             " columns");
    }
    for (std::size_t i = 0; i < row.size(); ++i) {
      char* end = nullptr;
      const double value = std::strtod(row[i].c_str(), &end);
      if (end == row[i].c_str() || *end != '\0' || !std::isfinite(value)) {
        throw SecondCheckError(where + "not a number: " + row[i]);
      }
      if (i == 0 && !wave.columns[0].empty() && value < wave.columns[0].back()) {
        throw SecondCheckError(where + "time goes back");
      }
      wave.columns[i].push_back(value);
    }
  }
  if (wave.names.empty() || wave.columns[0].size() < 2) throw SecondCheckError(source + ": fewer than two samples");
  return wave;
}

double value_at(const std::vector<double>& time, const std::vector<double>& values, double at) {
  if (time.empty() || at < time.front() || at > time.back()) {
    throw SecondCheckError("time " + deck_number(at) + " s lies outside the waveform");
  }
  const std::size_t i = std::upper_bound(time.begin(), time.end(), at) - time.begin();
  if (i == time.size()) return values.back();
  if (i == 0 || time[i] == time[i - 1]) return values[i];
  return values[i - 1] + (values[i] - values[i - 1]) * (at - time[i - 1]) / (time[i] - time[i - 1]);
}

double integral(const std::vector<double>& time, const std::vector<double>& values, double from, double to) {
  // trapezoids between the samples, with the ends interpolated
  double sum = 0;
  double last_time = from, last_value = value_at(time, values, from);
  for (std::size_t i = 0; i < time.size(); ++i) {
    if (time[i] <= from) continue;
    if (time[i] >= to) break;
    sum += (time[i] - last_time) * (values[i] + last_value) / 2;
    last_time = time[i];
    last_value = values[i];
  }
  return sum + (to - last_time) * (value_at(time, values, to) + last_value) / 2;
}

double first_crossing(const std::vector<double>& time, const std::vector<double>& values, double level, double from) {
  for (std::size_t i = 1; i < time.size(); ++i) {
    const double a = values[i - 1] - level, b = values[i] - level;
    if ((a < 0) == (b < 0)) continue;
    const double crossing = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b);
    if (crossing >= from) return crossing;
  }
  throw SecondCheckError("the waveform never crosses " + deck_number(level) + " after " + deck_number(from) + " s");
}

HeldRelease held_release(const std::vector<double>& time, const std::vector<double>& current, double edge) {
  // the current in the sense it had at the edge; charge drawn back the other way is no drive
  const double at_edge = value_at(time, current, edge);
  const double on = std::fabs(at_edge);
  if (!(on > 0)) throw SecondCheckError("no current in the holding source at the edge");
  const double sense = at_edge > 0 ? 1 : -1;
  if (sense * current.back() >= 0.1 * on) throw SecondCheckError("the holding source still drives at the end");
  auto last_fall = [&](double level) {
    std::optional<double> found;
    for (std::size_t i = 1; i < time.size(); ++i) {
      if (time[i] <= edge) continue;
      const double a = sense * current[i - 1], b = sense * current[i];
      if (a >= level && b < level) found = time[i - 1] + (time[i] - time[i - 1]) * (a - level) / (a - b);
    }
    if (!found) throw SecondCheckError("the holding current never falls under " + deck_number(level) + " A");
    return *found;
  };
  return {last_fall(0.9 * on), last_fall(0.1 * on)};
}

const SpiceSubckt& OnePoint::subckt() const { return *spice.find_subckt(model.name); }

OnePoint characterise_one_point(const CellLogic& logic, const Corner& corner, const std::string& netlist,
                                const std::filesystem::path& folder) {
  if (!std::filesystem::is_regular_file(netlist)) throw SecondCheckError(netlist + ": no netlist");
  OnePoint point;
  point.spice = read_spice(netlist);
  if (point.spice.find_subckt(logic.name) == nullptr) throw SecondCheckError(netlist + ": no subcircuit " + logic.name);

  // the characteriser on a one-point grid, which runs the same tables at that point
  point.setup.header = corner_header(corner);
  point.setup.netlist = netlist;
  point.setup.vdd = corner.vdd;
  point.setup.grid = {{slew_ps}, {load_ff}};
  point.model = characterise_cell(logic, 0, point.setup, folder / "characterise");
  return point;
}

bool run_second_check(const CellLogic& logic, const Corner& corner, const std::string& netlist,
                      const std::filesystem::path& folder, std::ostream& out) {
  namespace fs = std::filesystem;
  if (is_mux2_with_pair(logic)) return run_mux2_second_check(logic, corner, netlist, folder, out);
  check_logic(logic);
  const OnePoint point = characterise_one_point(logic, corner, netlist, folder);
  const SimSetup& setup = point.setup;
  const CellModel& model = point.model;
  const SpiceSubckt* subckt = &point.subckt();

  const fs::path second = folder / "second";
  fs::remove(second / "wave.txt");
  const NgspiceOutput ac = run_ngspice(second, second_check_deck(*subckt, setup.header, netlist, corner.vdd));
  const Waveform wave = parse_waveform(read_file(second / "wave.txt"), (second / "wave.txt").string());

  const std::string prefix = logic.name + " " + corner.name + " ";
  out << prefix << "at " << slew_ps << " ps and " << load_ff << " fF\n";
  std::map<std::string, double> well;
  const auto pairs = pair_figures(characterised_figures(model), read_second(wave, ac, corner.vdd, well));
  const bool agree = compare_figures(prefix, pairs, out) == 0;
  for (const auto& [name, kind] : second_check_figures()) {
    if (!well.count(name)) continue;
    out << prefix << name << ": " << std::fixed << std::setprecision(3) << well.at(name) * 1e15
        << " fJ of the second deck's flows in VPB\n";
  }
  return agree;
}

}  // namespace rungclamp
