#include "benches/bins.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <tuple>

#include <sys/wait.h>

#include "characterise/jobs.h"

namespace rungclamp {

namespace {

constexpr std::string_view kit_prefix = "sky130_fd_pr__";

bool is_pfet(const std::string& type) { return type.rfind("pfet", 0) == 0; }

int whole_nm(double nm, const std::string& where, const std::string& what) {
  const double rounded = std::round(nm);
  if (std::fabs(nm - rounded) > 1e-6) {
    char text[64];
    std::snprintf(text, sizeof text, "%g nm", nm);
    throw BinsError(where + ": " + what + " of " + text + " is not a whole nm");
  }
  return static_cast<int>(rounded);
}

// Three significant figures, without an exponent from 0.001 up
std::string three_figures(double value) {
  if (value == 0) return "0";
  int exponent = static_cast<int>(std::floor(std::log10(std::fabs(value))));
  const double unit = std::pow(10.0, exponent - 2);
  const double rounded = std::round(value / unit) * unit;
  exponent = static_cast<int>(std::floor(std::log10(std::fabs(rounded))));
  char text[48];
  if (exponent < -3) {
    std::snprintf(text, sizeof text, "%.2e", rounded);
  } else {
    std::snprintf(text, sizeof text, "%.*f", std::max(0, 2 - exponent), rounded);
  }
  return text;
}

std::string picoamps(double amps) { return three_figures(amps * 1e12); }
std::string microamps(double amps) { return three_figures(amps * 1e6); }

std::string junction_text(const JunctionFigure& figure) {
  return (figure.resolved ? "" : "< ") + picoamps(figure.value);
}

std::string message_figure(double amps) {
  char text[48];
  std::snprintf(text, sizeof text, "%.4g pA/um", amps * 1e12);
  return text;
}

std::string deck_um(int nm) {
  char text[32];
  std::snprintf(text, sizeof text, "%g", nm / 1000.0);
  return text;
}

// Junction devices of a type: its smallest and largest swept point
std::vector<BinPoint> junction_points(const std::vector<BinPoint>& points, const std::string& type) {
  std::vector<BinPoint> of_type;
  for (const auto& point : points) {
    if (point.type == type) of_type.push_back(point);
  }
  if (of_type.empty()) return {};
  std::vector<BinPoint> chosen = {of_type.front()};
  if (!(of_type.back() == of_type.front())) chosen.push_back(of_type.back());
  return chosen;
}

std::vector<std::string> swept_types(const std::vector<BinPoint>& points) {
  std::vector<std::string> types;
  for (const auto& type : bin_types) {
    if (!junction_points(points, type).empty()) types.push_back(type);
  }
  return types;
}

}  // namespace

bool BinPoint::operator<(const BinPoint& other) const {
  return std::tie(type, width_nm, length_nm) < std::tie(other.type, other.width_nm, other.length_nm);
}

bool BinPoint::operator==(const BinPoint& other) const {
  return type == other.type && width_nm == other.width_nm && length_nm == other.length_nm;
}

std::string length_text(int nm) {
  char text[32];
  if (nm % 10 == 0) {
    std::snprintf(text, sizeof text, "%.2f", nm / 1000.0);
  } else {
    std::snprintf(text, sizeof text, "%.3f", nm / 1000.0);
  }
  return text;
}

std::string point_text(const BinPoint& point) {
  return point.type + " " + length_text(point.width_nm) + "/" + length_text(point.length_nm);
}

// Schematics

std::vector<DrawnDevice> drawn_devices(const SpiceNetlist& netlist, const std::string& cell) {
  std::vector<DrawnDevice> drawn;
  auto add = [&](const SpiceDevice& device, const std::string& owner) {
    if (device.kind != 'X' && device.kind != 'M') return;
    if (device.kind == 'X' && netlist.find_subckt(device.model)) return;

    const std::string where = netlist.file + ":" + std::to_string(device.line) + ": " + device.name;
    std::string type;
    if (device.model.rfind(kit_prefix, 0) == 0) type = device.model.substr(kit_prefix.size());
    if (std::find(bin_types.begin(), bin_types.end(), type) == bin_types.end()) {
      throw BinsError(where + ": model " + device.model + " is not one of the swept types");
    }
    if (device.nodes.size() != 4) throw BinsError(where + ": a MOS device has 4 nodes");
    if (!device.width_nm || !device.length_nm) throw BinsError(where + ": no w or no l");

    DrawnDevice entry;
    entry.cell = owner;
    entry.file = netlist.file;
    entry.line = device.line;
    entry.name = device.name;
    entry.point = {type, whole_nm(*device.width_nm, where, "W"), whole_nm(*device.length_nm, where, "L")};
    entry.sleep = is_sleep_device(device.model, device.nodes[1]);
    drawn.push_back(entry);
  };
  for (const auto& device : netlist.devices) add(device, cell);
  for (const auto& subckt : netlist.subckts) {
    for (const auto& device : subckt.devices) add(device, subckt.name);
  }
  return drawn;
}

std::vector<DrawnDevice> read_drawn_devices(const std::string& folder, std::vector<std::string>& files) {
  namespace fs = std::filesystem;
  std::error_code error;
  if (!fs::is_directory(folder, error)) throw BinsError(folder + ": no such folder");

  files.clear();
  for (const auto& cell : fs::directory_iterator(folder)) {
    if (!cell.is_directory()) continue;
    for (const auto& file : fs::directory_iterator(cell.path())) {
      if (file.is_regular_file() && file.path().extension() == ".spice") files.push_back(file.path().string());
    }
  }
  std::sort(files.begin(), files.end());
  if (files.empty()) throw BinsError(folder + ": no schematic (*/*.spice)");

  std::vector<DrawnDevice> drawn;
  for (const auto& file : files) {
    SpiceNetlist netlist;
    try {
      netlist = read_spice(file);
    } catch (const SpiceError& spice) {
      throw BinsError(spice.what());
    }
    const auto devices = drawn_devices(netlist, fs::path(file).stem().string());
    if (devices.empty()) throw BinsError(file + ": no MOS device");
    drawn.insert(drawn.end(), devices.begin(), devices.end());
  }
  return drawn;
}

// Sweep

std::vector<int> sweep_lengths_nm() {
  std::set<int> lengths;
  for (int length : main_lengths_nm) {
    for (int step : {-length_step_nm, 0, length_step_nm}) {
      if (length + step >= min_length_nm) lengths.insert(length + step);
    }
  }
  return {lengths.begin(), lengths.end()};
}

std::vector<BinPoint> judged_points(const BinPoint& point) {
  std::vector<BinPoint> judged = {point};
  if (point.length_nm - length_step_nm >= min_length_nm) {
    judged.push_back({point.type, point.width_nm, point.length_nm - length_step_nm});
  }
  judged.push_back({point.type, point.width_nm, point.length_nm + length_step_nm});

  const auto larger = std::upper_bound(sweep_widths_nm.begin(), sweep_widths_nm.end(), point.width_nm);
  const auto smaller = std::lower_bound(sweep_widths_nm.begin(), sweep_widths_nm.end(), point.width_nm);
  if (smaller != sweep_widths_nm.begin()) judged.push_back({point.type, *(smaller - 1), point.length_nm});
  if (larger != sweep_widths_nm.end()) judged.push_back({point.type, *larger, point.length_nm});
  return judged;
}

std::vector<BinPoint> sweep_points(const std::vector<DrawnDevice>& drawn) {
  std::set<BinPoint> points;
  for (const auto& type : bin_types) {
    for (int width : sweep_widths_nm) {
      for (int length : sweep_lengths_nm()) points.insert({type, width, length});
    }
  }
  for (const auto& device : drawn) {
    for (const auto& point : judged_points(device.point)) points.insert(point);
  }
  return {points.begin(), points.end()};
}

std::string sweep_deck(const std::vector<BinPoint>& points, const Corner& corner) {
  std::ostringstream deck;
  deck << "* device bin sweep at corner " << corner.name << "\n" << corner_header(corner);
  deck << "vgn gn 0 {vdd}\nvgp gp 0 {-vdd}\n";

  // Source and body sit at 0 V, so a pfet sees every voltage with its sign reversed
  std::vector<std::string> sources;
  auto device = [&](const std::string& name, const std::string& gate, const std::string& type, int width, int length,
                    const std::string& drain, const std::string& extra) {
    deck << "x" << name << " d" << name << " " << gate << " 0 0 " << kit_prefix << type << " w=" << deck_um(width)
         << " l=" << deck_um(length) << extra << "\n";
    deck << "v" << name << " d" << name << " 0 " << drain << "\n";
    sources.push_back("v" + name);
  };

  char bare[48];
  std::snprintf(bare, sizeof bare, " ad=%g", bare_drain_area_um2);
  for (std::size_t i = 0; i < points.size(); ++i) {
    const BinPoint& point = points[i];
    const bool pfet = is_pfet(point.type);
    const std::string index = std::to_string(i);
    const std::string on_gate = pfet ? "gp" : "gn";
    device("o" + index, "0", point.type, point.width_nm, point.length_nm, pfet ? "{-vdd}" : "{vdd}", bare);
    device("l" + index, on_gate, point.type, point.width_nm, point.length_nm, pfet ? "-0.1" : "0.1", bare);
    device("s" + index, on_gate, point.type, point.width_nm, point.length_nm, pfet ? "{-vdd}" : "{vdd}", bare);
  }

  // junction devices, off, with the bare drain and with drain area or edge
  for (const auto& type : swept_types(points)) {
    const auto chosen = junction_points(points, type);
    for (std::size_t i = 0; i < chosen.size(); ++i) {
      const BinPoint& point = chosen[i];
      const std::string drain = is_pfet(type) ? "{-vdd}" : "{vdd}";
      const std::string suffix = "_" + type + "_" + std::to_string(i);
      char area[96];
      std::snprintf(area, sizeof area, " ad=%g pd=%g", junction_area_um2, point.width_nm / 1000.0);
      char edge[96];
      std::snprintf(edge, sizeof edge, " ad=%g pd=%g", bare_drain_area_um2, point.width_nm / 1000.0 + junction_edge_um);
      device("jc" + suffix, "0", type, point.width_nm, point.length_nm, drain, bare);
      device("ja" + suffix, "0", type, point.width_nm, point.length_nm, drain, area);
      device("je" + suffix, "0", type, point.width_nm, point.length_nm, drain, edge);
    }
  }

  deck << control_block() << "set numdgt=" << printed_digits << "\nop\n";
  for (std::size_t i = 0; i < sources.size(); i += 10) {
    deck << "print";
    for (std::size_t j = i; j < std::min(sources.size(), i + 10); ++j) deck << " i(" << sources[j] << ")";
    deck << "\n";
  }
  deck << ".endc\n.end\n";
  return deck.str();
}

double current_step(const std::vector<double>& currents) {
  if (currents.empty()) throw BinsError("no current to take the step of");
  double least = currents.front();
  double printed = 0;
  for (double current : currents) {
    if (!(current > 0) || !std::isfinite(current)) {
      char text[48];
      std::snprintf(text, sizeof text, "%g A", current);
      throw BinsError(std::string("cannot take the step of a current of ") + text);
    }
    least = std::min(least, current);
    printed = std::max(printed, std::pow(10.0, std::floor(std::log10(current)) - (printed_digits - 1)));
  }

  // From the largest power of two that fits in the least current down. A grid
  // not far over the printed digit holds any figure, so it tells nothing.
  for (int exponent = std::ilogb(least);; --exponent) {
    const double step = std::ldexp(1.0, exponent);
    if (step <= 8 * printed) return printed;
    bool on_grid = true;
    for (double current : currents) {
      on_grid = on_grid && std::fabs(current - std::round(current / step) * step) <= printed;
    }
    if (on_grid) return step;
  }
}

double junction_floor(double bare, double step) {
  return std::max(bare * junction_resolution, step * junction_steps);
}

JunctionFigure reported_junction(const JunctionFigure& first, const JunctionFigure& second) {
  if (first.resolved != second.resolved) return first.resolved ? first : second;
  if (first.resolved) return first.value >= second.value ? first : second;
  return first.value <= second.value ? first : second;
}

CornerFigures read_sweep(const NgspiceOutput& output, const std::vector<BinPoint>& points, const std::string& corner) {
  // drain current into the device, which must be positive
  auto current = [&](const std::string& source, const std::string& type, const std::string& what) {
    const std::string name = "i(" + source + ")";
    if (!output.has(name)) throw BinsError(output.source + ": no figure " + name + " (" + what + ")");
    const double value = output.single(name) * (is_pfet(type) ? 1.0 : -1.0);
    if (!(value > 0)) {
      char text[48];
      std::snprintf(text, sizeof text, "%g A", value);
      throw BinsError(output.source + ": " + what + " is " + text + ", not a current into the device");
    }
    return value;
  };

  CornerFigures figures;
  figures.corner = corner;
  for (std::size_t i = 0; i < points.size(); ++i) {
    const BinPoint& point = points[i];
    const std::string index = std::to_string(i);
    const std::string what = point_text(point) + " at " + corner;
    const double width = point.width_nm / 1000.0;
    PointFigures& entry = figures.points[point];
    entry.off = current("vo" + index, point.type, "off current of " + what) / width;
    entry.on_linear = current("vl" + index, point.type, "on current at 0.1 V of " + what) / width;
    entry.on_saturated = current("vs" + index, point.type, "on current at vdd of " + what) / width;
  }

  for (const auto& type : swept_types(points)) {
    const auto chosen = junction_points(points, type);
    JunctionFigures& junction = figures.junctions[type];
    for (std::size_t i = 0; i < chosen.size(); ++i) {
      const std::string what = "junction device of " + point_text(chosen[i]) + " at " + corner;
      const std::string suffix = "_" + type + "_" + std::to_string(i);
      const double channel = current("vjc" + suffix, type, what + " with the bare drain");
      const double with_area = current("vja" + suffix, type, what + " with drain area");
      const double with_edge = current("vje" + suffix, type, what + " with drain edge");
      const double step = current_step({channel, with_area, with_edge});
      const double floor = junction_floor(channel, step);
      // The difference of two rounded currents may dip by a step or two, no more.
      const double dip = channel * junction_resolution + 2 * step;
      auto junction_figure = [&](double with_junction, const std::string& kind, double size) {
        const double extra = with_junction - channel;
        if (extra < -dip) {
          throw BinsError(output.source + ": drain " + kind + " of the " + what + " lowers its current");
        }
        return extra > floor ? JunctionFigure{extra / size, true} : JunctionFigure{floor / size, false};
      };
      const JunctionFigure area = junction_figure(with_area, "area", junction_area_um2);
      const JunctionFigure edge = junction_figure(with_edge, "edge", junction_edge_um);
      junction.area = i == 0 ? area : reported_junction(junction.area, area);
      junction.edge = i == 0 ? edge : reported_junction(junction.edge, edge);
    }
  }
  return figures;
}

CornerFigures read_sweep_log(const std::string& text, const std::string& source, const std::vector<BinPoint>& points,
                             const std::string& corner) {
  return read_sweep(parse_ngspice_output(text, source), points, corner);
}

// Judging

double off_current(const CornerFigures& figures, const BinPoint& point) {
  const auto found = figures.points.find(point);
  if (found == figures.points.end()) {
    throw BinsError(point_text(point) + " was not swept at " + figures.corner);
  }
  return found->second.off;
}

Worst least_logic(const CornerFigures& figures, const std::vector<BinPoint>& logic) {
  if (logic.empty()) throw BinsError("no logic point to judge sleep points against");
  Worst least{off_current(figures, logic.front()), logic.front()};
  for (const auto& point : logic) {
    const double off = off_current(figures, point);
    if (off < least.off) least = {off, point};
  }
  return least;
}

Worst judged_off(const CornerFigures& figures, const BinPoint& point) {
  Worst worst{off_current(figures, point), point};
  for (const auto& neighbour : judged_points(point)) {
    const double off = off_current(figures, neighbour);
    if (off > worst.off) worst = {off, neighbour};
  }
  return worst;
}

DeviceRole device_role(const DrawnDevice& device) {
  if (device.sleep) return DeviceRole::sleep;
  const auto& low = logic_types;
  return std::find(low.begin(), low.end(), device.point.type) != low.end() ? DeviceRole::low_vt : DeviceRole::high_vt;
}

std::size_t polarity_of(const std::string& type) { return is_pfet(type) ? 1 : 0; }

namespace {

std::string device_text(const DrawnDevice& device) {
  return "cell " + device.cell + ", " + device.name + " (" + device.file + ":" + std::to_string(device.line) +
         ") at " + point_text(device.point);
}

std::string over_bar(const std::string& corner, const Worst& judged, const Worst& bar) {
  return corner + ": " + point_text(judged.point) + " leaks " + message_figure(judged.off) +
         ", not below the least logic point " + point_text(bar.point) + " at " + message_figure(bar.off);
}

}  // namespace

BinJudgement judge_bins(const std::vector<CornerFigures>& corners, const std::vector<DrawnDevice>& drawn) {
  if (corners.empty()) throw BinsError("no corner to judge");
  BinJudgement judgement;

  for (const auto& device : drawn) {
    for (const auto& figures : corners) {
      if (!figures.points.count(device.point)) {
        throw BinsError(device.file + ":" + std::to_string(device.line) + ": " + device.name + " at " +
                        point_text(device.point) + " is missing from the sweep at " + figures.corner);
      }
    }
  }

  // bars of each polarity
  for (std::size_t p = 0; p < sleep_types.size(); ++p) {
    PolarityBar polarity{sleep_types[p], logic_types[p], {}, {}};
    std::set<BinPoint> logic;
    const DrawnDevice* judged = nullptr;
    for (const auto& device : drawn) {
      if (polarity_of(device.point.type) != p) continue;
      if (device_role(device) == DeviceRole::low_vt) {
        logic.insert(device.point);
      } else if (!judged) {
        judged = &device;
      }
    }
    polarity.logic.assign(logic.begin(), logic.end());
    if (polarity.logic.empty() && judged) {
      throw BinsError("no " + polarity.logic_type + " logic point in the schematics to judge " +
                      device_text(*judged) + " against, so the device sweep cannot judge it");
    }
    if (!polarity.logic.empty()) {
      for (const auto& figures : corners) polarity.bars.push_back(least_logic(figures, polarity.logic));
    }
    judgement.polarities.push_back(polarity);
  }

  // candidates
  for (const auto& polarity : judgement.polarities) {
    if (polarity.bars.empty()) continue;
    for (int width : sweep_widths_nm) {
      for (int length : main_lengths_nm) {
        SleepPoint candidate{{polarity.sleep_type, width, length}, {}};
        bool below = true;
        for (std::size_t c = 0; c < corners.size(); ++c) {
          candidate.judged.push_back(judged_off(corners[c], candidate.point));
          below = below && candidate.judged.back().off < polarity.bars[c].off;
        }
        if (below) judgement.sleep_points.push_back(candidate);
      }
    }
  }

  // drawn sleep devices and high-Vt devices that are not sleep devices
  std::map<BinPoint, HighVtPoint> high_vt;
  for (const auto& device : drawn) {
    const DeviceRole role = device_role(device);
    if (role == DeviceRole::low_vt) continue;
    const PolarityBar& polarity = judgement.polarities[polarity_of(device.point.type)];
    const std::string where = device_text(device);
    if (role == DeviceRole::sleep && device.point.type != polarity.sleep_type) {
      judgement.findings.push_back(where + ": a sleep device must be nfet_01v8 or pfet_01v8_hvt");
      continue;
    }

    // a high-Vt point drawn more than once gets one row, with every cell that draws it
    HighVtPoint* held = nullptr;
    if (role == DeviceRole::high_vt) {
      auto [entry, added] = high_vt.try_emplace(device.point, HighVtPoint{device.point, {}, {}, true});
      if (std::find(entry->second.cells.begin(), entry->second.cells.end(), device.cell) == entry->second.cells.end()) {
        entry->second.cells.push_back(device.cell);
      }
      if (added) held = &entry->second;
    }

    for (std::size_t c = 0; c < corners.size(); ++c) {
      const Worst judged = judged_off(corners[c], device.point);
      const Worst& bar = polarity.bars[c];
      const bool below = judged.off < bar.off;
      if (held) {
        held->judged.push_back(judged);
        held->below = held->below && below;
      }
      if (below) continue;
      judgement.findings.push_back(role == DeviceRole::sleep
                                       ? where + " is not a sleep point at " + over_bar(corners[c].corner, judged, bar)
                                       : where + " is high-Vt but not a sleep device, and is not below its bar at " +
                                             over_bar(corners[c].corner, judged, bar));
    }
  }

  for (auto& [point, held] : high_vt) judgement.high_vt_points.push_back(held);
  return judgement;
}

// Simulator and kit

std::string ngspice_version_of(const std::string& text) {
  static const std::regex version(R"(\bngspice-[0-9]+(\.[0-9]+)*)");
  std::smatch match;
  if (!std::regex_search(text, match, version)) throw BinsError("ngspice --version names no version");
  return match.str();
}

std::string ngspice_version() {
  FILE* pipe = popen("ngspice --version 2>&1", "r");
  if (!pipe) throw BinsError("cannot run ngspice --version");
  std::string text;
  char buffer[256];
  while (std::fgets(buffer, sizeof buffer, pipe)) text += buffer;
  const int status = pclose(pipe);
  if (status == -1 || !WIFEXITED(status)) throw BinsError("ngspice --version did not run");
  if (WEXITSTATUS(status) == 127) throw BinsError("ngspice is not on the PATH");
  if (WEXITSTATUS(status) != 0) {
    throw BinsError("ngspice --version exited with " + std::to_string(WEXITSTATUS(status)));
  }
  return ngspice_version_of(text);
}

std::string kit_text(const std::string& pdk, const std::string& kit_folder) {
  namespace fs = std::filesystem;
  const std::string kit = pdk.empty() ? "sky130A" : pdk;
  if (kit != "sky130A") {
    throw BinsError("PDK is " + kit + ", but the sweep reads the models of $PDK_ROOT/sky130A");
  }

  auto read = [](const fs::path& file) {
    std::ifstream input(file);
    std::stringstream text;
    text << input.rdbuf();
    if (!input) throw BinsError(file.string() + ": cannot read");
    return text.str();
  };

  std::error_code error;
  const fs::path nodeinfo = fs::path(kit_folder) / ".config" / "nodeinfo.json";
  const fs::path sources = fs::path(kit_folder) / "SOURCES";
  std::smatch match;
  if (fs::exists(nodeinfo, error)) {
    const std::string text = read(nodeinfo);
    static const std::regex open_pdks(R"re("build"\s*:\s*\{[^{}]*"open_pdks"\s*:\s*"([^"]+)")re");
    static const std::regex primitives(R"re("primitive"\s*:\s*\{[^{}]*"sky130_fd_pr"\s*:\s*"([^"]+)")re");
    if (!std::regex_search(text, match, open_pdks)) {
      throw BinsError(nodeinfo.string() + ": no open_pdks version under \"build\"");
    }
    std::string version = kit + " of open_pdks " + match.str(1);
    if (std::regex_search(text, match, primitives)) version += " (sky130_fd_pr " + match.str(1).substr(0, 12) + ")";
    return version;
  }
  if (fs::exists(sources, error)) {
    const std::string text = read(sources);
    static const std::regex open_pdks(R"(^\s*open_pdks[\s:]+(\S+))", std::regex::multiline);
    if (!std::regex_search(text, match, open_pdks)) throw BinsError(sources.string() + ": no open_pdks version");
    return kit + " of open_pdks " + match.str(1);
  }
  return kit + " (no version file)";
}

// Document

void write_bins_doc(std::ostream& out, const std::vector<Corner>& corners, const std::vector<CornerFigures>& figures,
                    const BinJudgement& judgement, const BinsSource& source) {
  std::string corner_list;
  for (std::size_t c = 0; c < corners.size(); ++c) {
    corner_list += (c == 0 ? "" : c + 1 == corners.size() ? " and " : ", ") + corners[c].name;
  }
  std::string schematics;
  for (std::size_t i = 0; i < source.schematics.size(); ++i) {
    schematics += (i == 0 ? "" : ", ") + source.schematics[i];
  }
  auto header = [&](const std::vector<std::string>& firsts, const std::vector<std::string>& groups) {
    std::size_t columns = firsts.size();
    out << "|";
    for (const auto& first : firsts) out << " " << first << " |";
    for (const auto& group : groups) {
      for (const auto& corner : corners) {
        out << " " << group << (group.empty() ? "" : " ") << corner.name << " |";
        ++columns;
      }
    }
    out << "\n|";
    for (std::size_t i = 0; i < columns; ++i) out << "---|";
    out << "\n";
  };

  out << "<!-- Generated by make devices (rungclamp devices) from the kit's combined models, the corners of "
      << "the limits file and the schematics named below. Do not edit. -->\n\n";
  out << "# Device bins\n\n";
  out << "These tables come from `" << source.command << "` on the kit's combined models "
      << "($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice) at the corners " << corner_list
      << " of the limits file. The schematics read were " << schematics << ".\n\n";
  out << "They were made with " << source.simulator << " and the kit " << source.kit
      << ", and another ngspice or kit changes them.\n\n";
  out << bins_commit_line << source.commit << ".\n\n";

  out << "## How the figures are taken\n\n"
      << "Each corner is one ngspice run with every device of the sweep in one circuit and one operating point, "
      << "at gmin = 1e-15. Every device stands alone with its source and body at 0 V and its own drain source, and "
      << "a pfet sees the same voltages with their signs reversed. Off current is the drain current with the gate "
      << "at the source and the full vdd across drain and source. On current is taken with vdd on the gate, at "
      << "0.1 V (lin) and at vdd (sat) across drain and source. Every figure is divided by the drawn W. Off "
      << "current is in pA per um and on current in uA per um.\n\n"
      << "The devices carry no diffusion, apart from a drain area of 1e-6 um2. We need that speck because "
      << "ngspice's BSIM4 gives a drain with neither area nor perimeter a junction of 1e-14 A whatever the model "
      << "says, which is more than an nfet_01v8 of 0.42 um leaks at tt and would swamp every cold figure. The speck "
      << "itself leaks under 1e-20 A. So off current is channel current plus the model's gate-edge junction and "
      << "gmin, which adds vdd times 1e-15 A to each device and sets the floor of the cold nfet_01v8 figures.\n\n"
      << "Junction leakage is taken from three off devices with vdd across the drain junction. The first has the "
      << "bare drain, the second has ad = 1 um2 and pd = W, and the third has the bare drain area and "
      << "pd = W + 100 um. The models use permod = 1, so pd includes the gate edge and the model takes it off "
      << "again, which means pd = W adds no drain edge. The area figure is the second device less the first, and "
      << "the edge figure is the third less the first, divided by 100 um. The edge is drain edge other than the "
      << "gate edge. Each type is measured at its smallest and its largest swept point and the larger figure is "
      << "given.\n\n"
      << "Not every junction figure can be told from the channel current. The kit puts rsh times nrd in series "
      << "with each drain, and ngspice finds the drain current as the difference of two currents near vdd divided "
      << "by that resistance. So the current of a junction device comes out in whole rounding units of "
      << "vdd / (rsh * nrd), which are 2^-61 to 2^-58 A (0.4 to 3.5 aA) in this sweep and far coarser than the 15 "
      << "digits printed. We take the step of the three devices as the coarsest power of two of which their "
      << "currents are all whole multiples, which can overstate the step but never understates it. A figure is "
      << "given when it is more than " << junction_steps << " steps and more than " << junction_resolution
      << " of the current of the first device, so "
      << "rounding moves it by 1 % at most. Otherwise it is "
      << "marked < with the larger of the two bounds. When neither point of a type gives a figure, the smaller "
      << "bound is given, because the junction leaks less than both. At -40 C every area and edge figure is a "
      << "bound, and so is the pfet area figure at every corner but ss.\n\n"
      << "Sleep points are sought for nfet_01v8 (footers) and pfet_01v8_hvt (headers) at every swept width and "
      << "at L = 0.15, 0.18, 0.20 and 0.25 um. The 5 nm lengths are swept to judge them. A point is judged by the "
      << "largest off current per um of itself, of L 5 nm either side (never under 0.15 um) and of the next smaller "
      << "and next larger swept width at the same L. A footer point is a sleep point when the judged figure is "
      << "strictly below the off current per um of every nfet_01v8_lvt logic point at every corner, and a header "
      << "point when it is strictly below that of every pfet_01v8 logic point. A header is judged by its drain "
      << "current although most of it comes from the body, because asleep that current enters the virtual supply "
      << "the header guards.\n\n"
      << "A sleep device is one that is off while its cell sleeps, an nfet gated by SLEEP_B or a pfet gated by "
      << "SLEEP. Logic points are the (type, W, L) of the other nfet_01v8_lvt and pfet_01v8 devices in the "
      << "schematics, a pfet gated by SLEEP_B included, because it is off while awake. Only these low-Vt points set "
      << "the bars. Any other nfet_01v8 or pfet_01v8_hvt device, such as the always-on A0 inverter of rc_mux2fh_1, "
      << "sets no bar and is judged like a sleep point against the bar of its polarity, because the sneak-path "
      << "checker counts it as high-Vt. The sweep makes that count sound for footer paths at every corner and for "
      << "header paths at tt, ss and fs, and the checker's result for header paths is claimed at those three "
      << "corners only (Design review, section MUX2 header). `make devices` fails when a sleep device is not at a "
      << "sleep point, when another high-Vt device is not below its bar, and when a polarity with either kind of "
      << "device has no low-Vt logic point. Every drawn point is in the tables with the points that judge it. "
      << "Figures are rounded to three significant figures, and the judgement uses the unrounded figures.\n\n";

  // per type
  out << "## Off and on current per um\n\n";
  for (const auto& type : bin_types) {
    std::vector<BinPoint> rows;
    for (const auto& [point, entry] : figures.front().points) {
      if (point.type == type) rows.push_back(point);
    }
    if (rows.empty()) continue;
    out << "### " << type << "\n\n";
    header({"W um", "L um"}, {"off", "lin", "sat"});
    for (const auto& point : rows) {
      out << "| " << length_text(point.width_nm) << " | " << length_text(point.length_nm);
      for (const auto& corner : figures) out << " | " << picoamps(corner.points.at(point).off);
      for (const auto& corner : figures) out << " | " << microamps(corner.points.at(point).on_linear);
      for (const auto& corner : figures) out << " | " << microamps(corner.points.at(point).on_saturated);
      out << " |\n";
    }
    out << "\n";
  }

  out << "## Junction leakage\n\nArea leakage is in pA per um2 of drain and edge leakage in pA per um of drain "
      << "edge other than the gate edge.\n\n";
  header({"type"}, {"area", "edge"});
  for (const auto& [type, entry] : figures.front().junctions) {
    out << "| " << type;
    for (const auto& corner : figures) out << " | " << junction_text(corner.junctions.at(type).area);
    for (const auto& corner : figures) out << " | " << junction_text(corner.junctions.at(type).edge);
    out << " |\n";
  }
  out << "\n";

  auto figure_row = [&](const std::string& first, const std::vector<Worst>& values) {
    out << "| " << first;
    for (const auto& value : values) out << " | " << picoamps(value.off);
    out << " |\n";
  };
  auto bar_row = [&](const PolarityBar& polarity) { figure_row("bar for " + polarity.sleep_type, polarity.bars); };

  out << "## Logic points\n\nOff current in pA per um of every logic point the schematics draw. The least "
      << "nfet_01v8_lvt point at each corner is the bar for nfet_01v8 and the least pfet_01v8 point the bar for "
      << "pfet_01v8_hvt.\n\n";
  header({"point"}, {""});
  for (const auto& polarity : judgement.polarities) {
    for (const auto& point : polarity.logic) {
      out << "| " << point_text(point);
      for (const auto& corner : figures) out << " | " << picoamps(corner.points.at(point).off);
      out << " |\n";
    }
    if (!polarity.bars.empty()) bar_row(polarity);
  }
  out << "\n";
  for (const auto& polarity : judgement.polarities) {
    if (polarity.bars.empty()) {
      out << "The schematics draw no " << polarity.logic_type << ", so no " << polarity.sleep_type
          << " point is judged.\n\n";
    }
  }

  out << "## Sleep points\n\nJudged off current in pA per um of every sleep point, under the bar of its polarity "
      << "at each corner.\n\n";
  header({"point"}, {""});
  for (const auto& polarity : judgement.polarities) {
    if (polarity.bars.empty()) continue;
    bar_row(polarity);
    for (const auto& sleep : judgement.sleep_points) {
      if (sleep.point.type == polarity.sleep_type) figure_row(point_text(sleep.point), sleep.judged);
    }
  }
  if (judgement.sleep_points.empty()) out << "\nNo swept point is a sleep point.\n";
  out << "\n";

  out << "## High-Vt devices that are not sleep devices\n\nJudged off current in pA per um of each drawn point "
      << "of an nfet_01v8 or pfet_01v8_hvt device that is not a sleep device, and the bar of its polarity it must "
      << "lie under at each corner. These points set no bar.\n\n";
  if (judgement.high_vt_points.empty()) {
    out << "The schematics draw no such device.\n";
    return;
  }
  header({"point", "cells"}, {""});
  for (const auto& polarity : judgement.polarities) {
    bool first = true;
    for (const auto& held : judgement.high_vt_points) {
      if (held.point.type != polarity.sleep_type) continue;
      if (first) {
        out << "| bar for " << polarity.sleep_type << " |";
        for (const auto& bar : polarity.bars) out << " | " << picoamps(bar.off);
        out << " |\n";
        first = false;
      }
      std::string cells;
      for (const auto& cell : held.cells) cells += (cells.empty() ? "" : ", ") + cell;
      out << "| " << point_text(held.point) << " | " << cells;
      for (const auto& judged : held.judged) out << " | " << picoamps(judged.off);
      out << " |\n";
    }
  }
  bool over = false;
  for (const auto& held : judgement.high_vt_points) over = over || !held.below;
  if (over) out << "\nA point in this table is not below its bar at some corner, and `make devices` fails.\n";
}

// Command

int run_devices(const DevicesOptions& options, std::ostream& out, std::ostream& err) {
  namespace fs = std::filesystem;
  if (options.commit.empty()) throw BinsError("no commit to name the run in " + options.doc);
  const std::vector<Corner> corners = read_corners(options.limits);
  std::vector<std::string> files;
  const std::vector<DrawnDevice> drawn = read_drawn_devices(options.cells, files);
  const std::vector<BinPoint> points = sweep_points(drawn);

  BinsSource source;
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw BinsError("PDK_ROOT is not set");
  const char* pdk = std::getenv("PDK");
  source.kit = kit_text(pdk ? pdk : "", (fs::path(root) / "sky130A").string());
  source.simulator = ngspice_version();

  // one ngspice process per corner
  std::vector<CornerFigures> figures(corners.size());
  const auto failed = run_jobs(corners.size(), options.jobs, [&](std::size_t c) {
    const NgspiceOutput output = run_ngspice(fs::path(options.out) / corners[c].name, sweep_deck(points, corners[c]));
    figures[c] = read_sweep(output, points, corners[c].name);
  });
  if (!failed.empty()) {
    std::string message = "device sweep failed:";
    for (const auto& error : failed) message += "\n  " + error;
    throw BinsError(message);
  }

  const BinJudgement judgement = judge_bins(figures, drawn);

  source.commit = options.commit;
  source.command = "rungclamp devices --limits " + options.limits + " --cells " + options.cells;
  for (const auto& file : files) source.schematics.push_back(fs::path(file).lexically_normal().generic_string());
  const fs::path doc(options.doc);
  if (doc.has_parent_path()) fs::create_directories(doc.parent_path());
  std::ofstream text(doc);
  write_bins_doc(text, corners, figures, judgement, source);
  text.close();
  if (!text) throw BinsError(options.doc + ": cannot write");

  out << points.size() << " points at " << corners.size() << " corners, table in " << options.doc << "\n";
  for (const auto& type : sleep_types) {
    out << "sleep points of " << type << ":";
    for (const auto& sleep : judgement.sleep_points) {
      if (sleep.point.type == type) out << " " << length_text(sleep.point.width_nm) << "/" << length_text(sleep.point.length_nm);
    }
    out << "\n";
  }
  out << "other high-Vt points:";
  for (std::size_t i = 0; i < judgement.high_vt_points.size(); ++i) {
    const HighVtPoint& held = judgement.high_vt_points[i];
    out << (i == 0 ? " " : ", ") << point_text(held.point) << (held.below ? "" : " (over its bar)");
  }
  out << "\n";
  for (const auto& finding : judgement.findings) err << finding << "\n";
  return judgement.findings.empty() ? 0 : 1;
}

}  // namespace rungclamp
