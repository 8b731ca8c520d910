#include "cli/cli.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <sstream>
#include <filesystem>
#include <iomanip>
#include <map>
#include <numeric>
#include <optional>
#include <set>

#include "benches/bins.h"
#include "benches/chain_sta.h"
#include "characterise/characterise.h"
#include "characterise/corners.h"
#include "benches/crosscheck.h"
#include "benches/footer.h"
#include "benches/held_state.h"
#include "benches/mux2_crosscheck.h"
#include "benches/mux2_leak.h"
#include "characterise/jobs.h"
#include "characterise/liberty.h"
#include "benches/parity_chain.h"
#include "benches/second_check.h"
#include "benches/step_check.h"
#include "characterise/verilog.h"
#include "benches/widths.h"
#include "writers/gds.h"
#include "writers/views.h"

namespace rungclamp {

namespace {

// how far the grid's delays may lie from the one-point deck's at the same point
constexpr double footer_check_tolerance = 0.02;
// and the footed cell's energy, within 10% or 0.2 fJ
constexpr double energy_check_tolerance = 0.10;
constexpr double energy_check_floor_fj = 0.2;
// and its output slew, within 10% or 3 ps
constexpr double slew_check_tolerance = 0.10;
constexpr double slew_check_floor_ps = 3;

const char* usage =
    "usage: rungclamp cells\n"
    "       rungclamp layout CELL [CELL...] --out DIR [--kit sky130]\n"
    "       rungclamp layout --all --out DIR [--kit sky130]\n"
    "       rungclamp dump CELL [--kit sky130]\n"
    "       rungclamp footer-point CELL --netlist FILE --corner NAME... --out DIR\n"
    "                 [--limits FILE] [--slew-ps 50] [--load-ff 10] [--kit CELL --kit-netlist FILE] [--jobs N]\n"
    "       rungclamp characterise CELL... --corner NAME... --out DIR [--limits FILE] [--jobs N] [--cells DIR]\n"
    "                          [--steps following|fine]\n"
    "       rungclamp footer-delay CELL... [--out DIR] [--netlist FILE --corner NAME] [--limits FILE]\n"
    "                          [--characterised DIR] [--shorted-from DIR]\n"
    "                          [--check-point I,J [--kit CELL --kit-netlist FILE] [--point-from DIR]]\n"
    "       rungclamp mux2-leak [--netlist FILE --corner NAME --out DIR] [--kit-netlist FILE] [--limits FILE]\n"
    "       rungclamp mux2-crosscheck --run DIR --netlist SPICE --kit-netlist SPICE --limits TOML --corner NAME\n"
    "                                 --state a01a10s0|a01a10s1 --out DIR [--bench-log LOG]\n"
    "       rungclamp second-check CELL --netlist FILE --corner NAME... --out DIR [--limits FILE] [--jobs N]\n"
    "       rungclamp held-state CELL --netlist FILE --corner NAME --liberty FILE --slew-ps X --load-ff Y\n"
    "                            --edge TEXT... --out DIR [--limits FILE]\n"
    "       rungclamp step-check CELL... --corner NAME... --out DIR [--characterised DIR] [--extracted DIR]\n"
    "                            [--limits FILE] [--jobs N]\n"
    "       rungclamp parity-chain --netlist FILE --corner NAME... --out DIR [--limits FILE] [--slew-ps 53]\n"
    "                              [--liberty FILE --liberty-corner NAME] [--jobs N]\n"
    "       rungclamp crosscheck --bench-log LOG --bench-netlist SPICE --netlist SPICE --kit-netlist SPICE --limits TOML\n"
    "                            --corner NAME --state sleep_a1|awake_a1|kit_a0 --out DIR\n"

    "       rungclamp devices --limits FILE --cells DIR --out DIR --doc FILE --commit HASH [--jobs N]\n"
    "       rungclamp widths --limits FILE --out DIR [--corner tt] [--jobs N] (--cells DIR | FILE...)\n";

struct Options {
  std::vector<std::string> cells;
  bool all = false;
  std::optional<std::string> out;
  std::string kit = "sky130";
};

class UsageError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

Options parse(const std::vector<std::string>& args) {
  Options options;
  for (std::size_t i = 1; i < args.size(); ++i) {
    const std::string& arg = args[i];
    if (arg == "--out" || arg == "--kit") {
      if (i + 1 >= args.size()) throw UsageError(arg + " needs a value");
      if (arg == "--out") {
        options.out = args[++i];
      } else {
        options.kit = args[++i];
      }
    } else if (arg == "--all") {
      options.all = true;
    } else if (!arg.empty() && arg[0] == '-') {
      throw UsageError("unknown option " + arg);
    } else {
      options.cells.push_back(arg);
    }
  }
  return options;
}

std::vector<const CellEntry*> resolve(const std::vector<std::string>& names, const std::vector<CellEntry>& cells) {
  std::vector<const CellEntry*> entries;
  for (const std::string& name : names) {
    const CellEntry* entry = find_cell(cells, name);
    if (entry == nullptr) throw std::runtime_error("unknown cell '" + name + "' (see rungclamp cells)");
    bool repeated = false;
    for (const CellEntry* seen : entries) repeated = repeated || seen == entry;
    if (!repeated) entries.push_back(entry);
  }
  return entries;
}

Cell generate(const CellEntry& entry, const Kit& kit) {
  try {
    return entry.generate(kit);
  } catch (const std::exception& error) {
    throw std::runtime_error("cell " + entry.name + ": generator failed: " + error.what());
  }
}

int layout(const Options& options, const std::vector<CellEntry>& cells, std::ostream& out) {
  if (!options.out) throw UsageError("layout needs --out DIR");
  if (options.all == !options.cells.empty()) throw UsageError("layout takes either cell names or --all");
  const Kit& kit = find_kit(options.kit);

  std::vector<const CellEntry*> entries;
  if (options.all) {
    if (cells.empty()) throw std::runtime_error("no cells are registered");
    for (const CellEntry& entry : cells) entries.push_back(&entry);
  } else {
    entries = resolve(options.cells, cells);
  }

  // Every cell is generated and checked before anything is written
  std::vector<CellViews> views;
  for (const CellEntry* entry : entries) views.push_back(render_views(generate(*entry, kit), kit));

  std::filesystem::path dir(*options.out);
  for (const CellViews& cell : views) {
    write_views(cell, dir);
    out << cell.name << ": " << (dir / "gds").string() << ", " << (dir / "mag").string() << ", "
        << (dir / "lef").string() << "\n";
  }
  return 0;
}

int dump(const Options& options, const std::vector<CellEntry>& cells, std::ostream& out) {
  if (options.all || options.out || options.cells.size() != 1) throw UsageError("dump takes exactly one cell");
  const Kit& kit = find_kit(options.kit);
  const CellEntry* entry = resolve(options.cells, cells).front();
  out << gds_dump(generate(*entry, kit), kit);
  return 0;
}

// Options of the ngspice commands: --name value pairs and plain arguments
struct RunOptions {
  std::map<std::string, std::string> values;
  std::map<std::string, std::vector<std::string>> lists;
  std::vector<std::string> plain;

  std::string required(const std::string& name) const {
    auto found = values.find(name);
    if (found == values.end()) throw UsageError("missing --" + name);
    return found->second;
  }

  std::string optional(const std::string& name, const std::string& fallback) const {
    auto found = values.find(name);
    return found == values.end() ? fallback : found->second;
  }

  int jobs() const {
    const std::string text = optional("jobs", "1");
    if (text.empty() || text.size() > 3 || !std::all_of(text.begin(), text.end(), ::isdigit) || std::stoi(text) < 1) {
      throw UsageError("--jobs needs a whole number from 1");
    }
    return std::stoi(text);
  }
};

// names may be given once; repeated names any number of times, into lists
RunOptions parse_run(const std::vector<std::string>& args, const std::vector<std::string>& names,
                     const std::vector<std::string>& repeated = {}) {
  RunOptions options;
  for (std::size_t i = 1; i < args.size(); ++i) {
    const std::string& arg = args[i];
    if (arg.rfind("--", 0) != 0) {
      options.plain.push_back(arg);
      continue;
    }
    const std::string name = arg.substr(2);
    const bool once = std::find(names.begin(), names.end(), name) != names.end();
    const bool many = std::find(repeated.begin(), repeated.end(), name) != repeated.end();
    if (!once && !many) throw UsageError("unknown option " + arg);
    if (i + 1 >= args.size()) throw UsageError(arg + " needs a value");
    if (many) {
      options.lists[name].push_back(args[++i]);
    } else if (!options.values.emplace(name, args[++i]).second) {
      throw UsageError(arg + " given twice");
    }
  }
  return options;
}

int crosscheck(const std::vector<std::string>& args, std::ostream& out) {
  const RunOptions options =
      parse_run(args, {"bench-log", "bench-netlist", "netlist", "kit-netlist", "limits", "corner", "state", "out"});
  if (!options.plain.empty()) throw UsageError("crosscheck takes no plain arguments");
  CrosscheckOptions settings;
  settings.bench_log = options.required("bench-log");
  settings.bench_netlist = options.required("bench-netlist");
  settings.netlist = options.required("netlist");
  settings.kit_netlist = options.required("kit-netlist");
  settings.limits = options.required("limits");
  settings.corner = options.required("corner");
  settings.state = options.required("state");
  settings.out = options.required("out");
  return run_crosscheck(settings, out) ? 0 : 1;
}

int mux2_crosscheck(const std::vector<std::string>& args, std::ostream& out) {
  const RunOptions options = parse_run(
      args, {"run", "bench-log", "netlist", "kit-netlist", "limits", "corner", "state", "out"});
  if (!options.plain.empty()) throw UsageError("mux2-crosscheck takes no plain arguments");
  Mux2CrosscheckOptions settings;
  settings.run = options.required("run");
  settings.bench_log = options.optional("bench-log", "");
  settings.netlist = options.required("netlist");
  settings.kit_netlist = options.required("kit-netlist");
  settings.limits = options.required("limits");
  settings.corner = options.required("corner");
  settings.state = options.required("state");
  settings.out = options.required("out");
  return run_mux2_crosscheck(settings, out) ? 0 : 1;
}

double positive(const RunOptions& options, const std::string& name, double fallback) {
  const std::string text = options.optional(name, "");
  if (text.empty()) return fallback;
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || *end != '\0' || !(value > 0)) throw UsageError("--" + name + " needs a positive number");
  return value;
}

int footer_point(const std::vector<std::string>& args, const std::vector<CellEntry>& cells, std::ostream& out) {
  const RunOptions options =
      parse_run(args, {"netlist", "limits", "out", "slew-ps", "load-ff", "kit", "kit-netlist", "jobs"}, {"corner"});
  if (options.plain.size() != 1) throw UsageError("footer-point takes one cell");
  const std::string cell = options.plain.front();
  const std::string netlist = options.required("netlist");
  const std::filesystem::path folder = options.required("out");
  FooterPoint point;
  point.slew_ps = positive(options, "slew-ps", point.slew_ps);
  point.load_ff = positive(options, "load-ff", point.load_ff);
  point.kit_cell = options.optional("kit", "");
  point.kit_netlist = options.optional("kit-netlist", "");
  if (point.kit_cell.empty() != point.kit_netlist.empty()) throw UsageError("--kit needs --kit-netlist");
  const auto found = options.lists.find("corner");
  if (found == options.lists.end()) throw UsageError("missing --corner");

  const std::string limits = options.optional("limits", "signoff/rung_clamp.limits.toml");
  const std::vector<Corner> corners = read_corners(limits);
  const SpecRow largest_row = read_spec_row(limits, "footer_penalty_slowest");
  const SpecRow mean_row = read_spec_row(limits, "footer_penalty_mean");
  if (!largest_row.max || !mean_row.max) throw std::runtime_error(limits + ": the footer penalty rows have no max");

  // a registered cell's edges come from its logic, and any other cell is taken as one inverting input
  std::vector<PointEdge> edges;
  const CellEntry* entry = find_cell(cells, cell);
  if (entry != nullptr && entry->logic != nullptr) edges = point_edges(entry->logic());
  const std::vector<PointEdge> reported = edges.empty() ? inverting_edges("") : edges;

  // one ngspice run per corner, side by side
  std::vector<Corner> chosen;
  for (const std::string& name : found->second) chosen.push_back(find_corner(corners, name));
  std::vector<FooterPenalty> penalties(chosen.size());
  const auto failed = run_jobs(chosen.size(), options.jobs(), [&](std::size_t index) {
    penalties[index] = run_footer_point(netlist, cell, chosen[index], point, folder / cell / chosen[index].name, edges);
  });
  if (!failed.empty()) {
    std::string message;
    for (const std::string& error : failed) message += (message.empty() ? "" : "\n") + error;
    throw std::runtime_error(message);
  }

  int missed = 0;
  out << std::fixed;
  for (std::size_t index = 0; index < chosen.size(); ++index) {
    const Corner& corner = chosen[index];
    const FooterPenalty& penalty = penalties[index];
    for (const EdgeDelay& edge : penalty.edges) {
      out << cell << " " << corner.name << " input " << edge.edge << ": " << std::setprecision(1)
          << edge.footed * 1e12 << " ps footed, " << edge.shorted * 1e12 << " ps shorted, "
          << std::setprecision(2) << edge.penalty_pct() << "%\n";
    }
    for (const auto& [edge, delay] : penalty.kit) {
      out << point.kit_cell << " " << corner.name << " input " << edge << ": " << std::setprecision(1) << delay * 1e12
          << " ps\n";
    }
    for (const auto& [key, energy] : penalty.energy_fj) {
      const std::string version = key.substr(0, key.find(' '));
      out << (version == "kit" ? point.kit_cell : cell) << " " << corner.name << " input " << key.substr(key.find(' ') + 1)
          << " energy: " << std::setprecision(2) << energy << " fJ" << (version == "kit" ? "" : " " + version) << "\n";
    }

    // slews, energy per input cycle and the slowest edge each way, by version
    std::vector<std::string> versions{"footed", "shorted"};
    if (!penalty.kit.empty()) versions.push_back("kit");
    for (const std::string& version : versions) {
      const std::string owner = (version == "kit" ? point.kit_cell : cell) + " " + corner.name;
      const std::string suffix = version == "kit" ? "" : " " + version;
      for (const PointEdge& edge : reported) {
        out << owner << " input " << edge.label() << " slew: " << std::setprecision(1)
            << penalty.slew_ps.at(version + " " + edge.label()) << " ps" << suffix << "\n";
      }
      const auto cycles = cycle_energies_fj(penalty, reported, version);
      for (const auto& [label, energy] : cycles) {
        out << owner << " " << label << " cycle energy: " << std::setprecision(2) << energy << " fJ" << suffix << "\n";
      }
      out << owner << " mean cycle energy: " << mean_cycle_energy_fj(cycles) << " fJ" << suffix << "\n";
      for (const bool rises : {true, false}) {
        const SlowestEdge slowest = slowest_edge(penalty, reported, version, rises);
        out << owner << " slowest output " << (rises ? "rise" : "fall") << " (input " << slowest.edge
            << "): " << std::setprecision(1) << slowest.delay_s * 1e12 << " ps, slew " << slowest.slew_ps << " ps"
            << suffix << "\n";
      }
    }
    out << cell << " " << corner.name << ": largest " << std::setprecision(2) << penalty.largest_pct() << "%, mean "
        << penalty.mean_pct() << "% (" << point.load_ff << " fF, " << point.slew_ps << " ps 20-80% input)\n";

    // the rows bound the whole grid, so one point past them already fails
    const double largest_max = largest_row.applies_at(corner.name) ? *largest_row.max : HUGE_VAL;
    const double mean_max = mean_row.applies_at(corner.name) ? *mean_row.max : HUGE_VAL;
    for (const std::string& finding : footer_findings(penalty, largest_max, mean_max)) {
      out << cell << " " << corner.name << ": " << finding << "\n";
      ++missed;
    }
  }
  return missed == 0 ? 0 : 1;
}

StepRule step_rule(const std::string& name) {
  if (name == "following") return StepRule::following;
  if (name == "fine") return StepRule::fine;
  throw UsageError("--steps takes following or fine");
}

std::string read_text(const std::string& path) {
  std::ifstream input(path);
  std::stringstream text;
  text << input.rdbuf();
  if (!input) throw std::runtime_error(path + ": cannot read");
  return text.str();
}

// Reads DIR/extracted/CELL.spice and writes DIR/lib/rung_clamp__CORNER.lib for
// each corner, and with tt, DIR/verilog/CELL.v from the hand-written model in
// the cells folder. A corner whose cells did not all characterise gets no
// library.
int characterise(const std::vector<std::string>& args, const std::vector<CellEntry>& cells, std::ostream& out,
                 std::ostream& err) {
  namespace fs = std::filesystem;
  const RunOptions options = parse_run(args, {"out", "limits", "jobs", "kit", "cells", "steps"}, {"corner"});
  if (options.plain.empty()) throw UsageError("characterise needs at least one cell");
  const StepRule steps = step_rule(options.optional("steps", "following"));
  const fs::path sources(options.optional("cells", "cells"));
  const auto named = options.lists.find("corner");
  if (named == options.lists.end()) throw UsageError("missing --corner");
  const fs::path dir(options.required("out"));
  const std::vector<Corner> all = read_corners(options.optional("limits", "signoff/rung_clamp.limits.toml"));
  const Kit& kit = find_kit(options.optional("kit", "sky130"));

  std::vector<Corner> corners;
  for (const std::string& name : named->second) corners.push_back(find_corner(all, name));
  const std::vector<const CellEntry*> entries = resolve(options.plain, cells);
  std::vector<CellLogic> logic;
  std::vector<double> areas;
  for (const CellEntry* entry : entries) {
    if (entry->logic == nullptr) throw std::runtime_error("cell " + entry->name + " states no logic to characterise");
    logic.push_back(entry->logic());
    const Cell layout = generate(*entry, kit);
    areas.push_back(static_cast<double>(layout.width()) * static_cast<double>(layout.height()) * 1e-6);
  }

  // no stale view survives a failed run
  for (const Corner& corner : corners) fs::remove(dir / "lib" / ("rung_clamp__" + corner.name + ".lib"));
  const bool typical = std::any_of(corners.begin(), corners.end(), [](const Corner& corner) { return corner.name == "tt"; });
  for (const CellEntry* entry : entries) {
    if (typical) fs::remove(dir / "verilog" / (entry->name + ".v"));
  }

  const std::size_t count = corners.size() * entries.size();
  std::vector<CellModel> models(count);
  std::vector<double> cpu_s(count, 0);
  // The cells with the most toggles start first, so the longest runs do not
  // leave the last job running alone.
  std::vector<std::size_t> order(count);
  std::iota(order.begin(), order.end(), 0);
  std::vector<std::size_t> toggles;
  for (const CellLogic& cell : logic) toggles.push_back(find_toggles(cell).size());
  std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) {
    return toggles[a % entries.size()] > toggles[b % entries.size()];
  });
  const auto failed = run_jobs(count, options.jobs(), [&](std::size_t job) {
    const std::size_t index = order[job];
    const Corner& corner = corners[index / entries.size()];
    const std::size_t cell = index % entries.size();
    SimSetup setup;
    setup.header = corner_header(corner);
    setup.netlist = (dir / "extracted" / (logic[cell].name + ".spice")).string();
    if (!fs::is_regular_file(setup.netlist)) throw CharacteriseError(setup.netlist + ": no extracted netlist");
    setup.vdd = corner.vdd;
    setup.grid = drive1_grid();
    setup.steps = steps;
    const NgspiceOutput output = run_cell_deck(logic[cell], setup, dir / "characterise" / corner.name / logic[cell].name);
    models[index] = read_cell_model(logic[cell], areas[cell], setup, output);
    cpu_s[index] = output.cpu_s;
  });
  for (const std::string& error : failed) err << error << "\n";
  if (!failed.empty()) {
    err << "rungclamp: " << failed.size() << " of " << count << " characterisations failed, so no library is written\n";
    return 1;
  }

  for (std::size_t index = 0; index < count; ++index) {
    out << logic[index % entries.size()].name << " " << corners[index / entries.size()].name << ": "
        << std::fixed << std::setprecision(1) << cpu_s[index] << " s of ngspice CPU\n"
        << std::defaultfloat;
  }

  fs::create_directories(dir / "lib");
  for (std::size_t c = 0; c < corners.size(); ++c) {
    LibraryModel library;
    library.name = "rung_clamp__" + corners[c].name;
    library.corner = corners[c];
    for (std::size_t cell = 0; cell < entries.size(); ++cell) library.cells.push_back(models[c * entries.size() + cell]);
    const fs::path path = dir / "lib" / (library.name + ".lib");
    write_file_atomically(path.string(), write_liberty(library));
    out << path.string() << ": " << entries.size() << " cells at " << corners[c].name << "\n";
    if (corners[c].name != "tt") continue;

    // the Verilog models take their delays from the tt tables
    fs::create_directories(dir / "verilog");
    for (const CellModel& model : library.cells) {
      const fs::path source = sources / model.name / (model.name + ".v");
      const fs::path target = dir / "verilog" / (model.name + ".v");
      write_file_atomically(target.string(),
                            timed_verilog(model, read_text(source.string()), source.generic_string(),
                                          "lib/" + library.name + ".lib"));
      out << target.string() << ": from " << source.string() << "\n";
    }
  }
  return 0;
}

std::string environment(const char* name) {
  const char* value = std::getenv(name);
  if (value == nullptr || !*value) throw std::runtime_error(std::string(name) + " is not set, and --netlist is not given");
  return value;
}

// The footer penalty over the characterisation grid, with the footed grid
// read from the characteriser's runs. Under signoff (no --netlist) the corner,
// netlist and folder come from its SIGNOFF_ variables, and every figure is
// printed for the bench.
int footer_delay(const std::vector<std::string>& args, const std::vector<CellEntry>& cells, std::ostream& out) {
  namespace fs = std::filesystem;
  const RunOptions options =
      parse_run(args, {"out", "netlist", "corner", "limits", "check-point", "characterised", "shorted-from", "kit",
                       "kit-netlist", "point-from"});
  if (options.plain.empty()) throw UsageError("footer-delay needs at least one cell");
  const bool direct = options.values.count("netlist") != 0;
  if (direct != (options.values.count("corner") != 0)) throw UsageError("--netlist and --corner go together");
  // grid indices of the point that a second deck simulates again
  const std::string check_text = options.optional("check-point", "");
  const bool check_point = !check_text.empty();
  std::size_t slew_index = 0, load_index = 0;
  if (check_point) {
    char comma = 0;
    std::istringstream indices(check_text);
    if (!(indices >> slew_index >> comma >> load_index) || comma != ',' || !indices.eof()) {
      throw UsageError("--check-point needs two grid indices, as 2,3");
    }
  }

  SimSetup setup;
  setup.grid = drive1_grid();
  if (check_point && (slew_index >= setup.grid.slew_ps.size() || load_index >= setup.grid.load_ff.size())) {
    throw UsageError("--check-point lies outside the grid");
  }
  if (!direct && check_point) throw UsageError("--check-point needs --netlist and --corner");
  if (options.values.count("kit") != options.values.count("kit-netlist")) throw UsageError("--kit needs --kit-netlist");
  if (!check_point && (options.values.count("kit") || options.values.count("point-from"))) {
    throw UsageError("--kit and --point-from go with --check-point");
  }
  const std::string corner_name = direct ? options.required("corner") : environment("SIGNOFF_CORNER");
  const Corner corner =
      find_corner(read_corners(options.optional("limits", "signoff/rung_clamp.limits.toml")), corner_name);
  fs::path folder;
  if (direct) {
    setup.netlist = options.required("netlist");
    folder = fs::path(options.required("out")) / corner.name;
  } else {
    // the characteriser's header stands for signoff's, so the corner must be the same one
    if (environment("SIGNOFF_PROCESS") != corner.process || std::stod(environment("SIGNOFF_VDD")) != corner.vdd ||
        std::stod(environment("SIGNOFF_TEMP")) != corner.temp) {
      throw std::runtime_error("signoff's corner " + corner.name + " is not the limits file's");
    }
    setup.netlist = environment("SIGNOFF_NETLIST");
    folder = options.optional("out", environment("SIGNOFF_DIR"));
  }
  setup.header = corner_header(corner);
  setup.vdd = corner.vdd;
  if (!fs::is_regular_file(setup.netlist)) throw std::runtime_error(setup.netlist + ": no netlist");
  const fs::path characterised = fs::path(options.optional("characterised", "build/characterise")) / corner.name;
  const std::string shorted_from = options.optional("shorted-from", "");

  int missed = 0;
  for (const CellEntry* entry : resolve(options.plain, cells)) {
    if (entry->logic == nullptr) throw std::runtime_error("cell " + entry->name + " states no logic");
    const CellLogic logic = entry->logic();
    const GridPenalty penalty =
        footer_grid_penalty(logic, setup, characterised / logic.name, folder / logic.name,
                            shorted_from.empty() ? fs::path() : fs::path(shorted_from) / logic.name / "shorted");
    out << std::setprecision(4);
    report_grid_penalty(out, logic.name, corner_name, setup.grid, penalty);
    if (!check_point) continue;

    // A second simulation of one grid point: the one-point deck, both cells in
    // one transient, or the run of it that footer-point left with the kit cell
    FooterPoint point;
    point.slew_ps = setup.grid.slew_ps[slew_index];
    point.load_ff = setup.grid.load_ff[load_index];
    point.kit_cell = options.optional("kit", "");
    point.kit_netlist = options.optional("kit-netlist", "");
    const std::vector<PointEdge> edges = point_edges(logic);
    const std::string point_from = options.optional("point-from", "");
    const FooterPenalty second =
        point_from.empty()
            ? run_footer_point(setup.netlist, logic.name, corner, point, folder / logic.name / "check_point", edges)
            : read_footer_point(setup.netlist, logic.name, corner, point, fs::path(point_from) / logic.name / corner.name,
                                edges);
    for (std::size_t i = 0; i < edges.size(); ++i) {
      const EdgeDelay& edge = second.edges.at(i);
      const PenaltyPoint* grid =
          &grid_point(penalty, edges[i], {logic.switch_pin, logic.header_pin}, slew_index, load_index);
      const double grid_slew = grid->footed_slew_ns * 1000;
      const double deck_slew = second.slew_ps.at("footed " + edge.edge);
      const bool slew_agrees =
          std::fabs(grid_slew - deck_slew) <= std::max(slew_check_tolerance * std::fabs(deck_slew), slew_check_floor_ps);
      const double footed_ratio = grid->footed_ns * 1e-9 / edge.footed;
      const double shorted_ratio = grid->shorted_ns * 1e-9 / edge.shorted;
      const bool agree = std::fabs(footed_ratio - 1) <= footer_check_tolerance &&
                         std::fabs(shorted_ratio - 1) <= footer_check_tolerance;
      const double grid_energy = grid->footed_energy_pj * 1000;
      const double deck_energy = second.energy_fj.at("footed " + edge.edge);
      const bool energy_agrees = std::fabs(grid_energy - deck_energy) <=
                                 std::max(energy_check_tolerance * std::fabs(deck_energy), energy_check_floor_fj);
      out << logic.name << " " << corner_name << " input " << edge.edge << " at " << point.slew_ps << " ps, "
          << point.load_ff << " fF: grid " << grid->footed_ns * 1000 << " / " << grid->shorted_ns * 1000
          << " ps, one-point deck " << edge.footed * 1e12 << " / " << edge.shorted * 1e12 << " ps, penalty "
          << grid->pct() << "% against " << edge.penalty_pct() << "%" << (agree ? "" : ", more than 2% apart")
          << "; energy " << grid_energy << " fJ against " << deck_energy << " fJ"
          << (energy_agrees ? "" : ", more than 10% apart") << "\n"
          << logic.name << " " << corner_name << " input " << edge.edge << " at " << point.slew_ps << " ps, "
          << point.load_ff << " fF: footed output slew, grid " << grid_slew << " ps against " << deck_slew << " ps"
          << (slew_agrees ? "" : ", more than 10% and 3 ps apart") << "\n";
      if (!energy_agrees) ++missed;
      if (!slew_agrees) ++missed;
      if (!agree) ++missed;
    }
  }
  return missed == 0 ? 0 : 1;
}

// Every table of each cell at each corner as the characteriser ran it, against
// a second simulation with the fine steps of the first release
int step_check(const std::vector<std::string>& args, const std::vector<CellEntry>& cells, std::ostream& out,
               std::ostream& err) {
  namespace fs = std::filesystem;
  const RunOptions options = parse_run(args, {"out", "limits", "jobs", "characterised", "extracted"}, {"corner"});
  if (options.plain.empty()) throw UsageError("step-check needs at least one cell");
  const auto named = options.lists.find("corner");
  if (named == options.lists.end()) throw UsageError("missing --corner");
  const fs::path folder(options.required("out"));
  const fs::path characterised(options.optional("characterised", "build/characterise"));
  const fs::path extracted(options.optional("extracted", "build/extracted"));
  const std::vector<Corner> all = read_corners(options.optional("limits", "signoff/rung_clamp.limits.toml"));
  std::vector<Corner> corners;
  for (const std::string& name : named->second) corners.push_back(find_corner(all, name));
  const std::vector<const CellEntry*> entries = resolve(options.plain, cells);
  for (const CellEntry* entry : entries) {
    if (entry->logic == nullptr) throw std::runtime_error("cell " + entry->name + " states no logic");
  }

  const std::size_t count = corners.size() * entries.size();
  std::vector<std::vector<EntryMove>> moves(count);
  const auto failed = run_jobs(count, options.jobs(), [&](std::size_t index) {
    const Corner& corner = corners[index / entries.size()];
    const CellLogic logic = entries[index % entries.size()]->logic();
    SimSetup setup;
    setup.header = corner_header(corner);
    setup.netlist = (extracted / (logic.name + ".spice")).string();
    setup.vdd = corner.vdd;
    setup.grid = drive1_grid();
    const CellModel following =
        read_cell_model(logic, 0, setup, read_cell_deck(logic, setup, characterised / corner.name / logic.name));
    setup.steps = StepRule::fine;
    const CellModel fine = characterise_cell(logic, 0, setup, folder / corner.name / logic.name);
    moves[index] = compare_models(fine, following);
  });
  for (const std::string& error : failed) err << error << "\n";
  if (!failed.empty()) return 1;

  out << "rungclamp step-check: each table entry the characteriser ran, against the first release's fixed steps\n";
  std::size_t misses = 0, entries_compared = 0;
  for (std::size_t index = 0; index < count; ++index) {
    const std::string prefix =
        entries[index % entries.size()]->name + " " + corners[index / entries.size()].name + ": ";
    misses += report_moves(prefix, moves[index], out);
    entries_compared += moves[index].size();
  }
  out << "step check: " << misses << " of " << entries_compared << " entries moved past the tolerance\n";
  return 0;
}

// The disable arcs, enable and disable energies and off capacitance of the
// footed inverter, or the sleep pair's edges of the MUX2, at one grid point,
// against a second deck of our own
int second_check(const std::vector<std::string>& args, const std::vector<CellEntry>& cells, std::ostream& out) {
  const RunOptions options = parse_run(args, {"netlist", "out", "limits", "jobs"}, {"corner"});
  if (options.plain.size() != 1) throw UsageError("second-check takes one cell");
  const CellEntry* entry = resolve(options.plain, cells).front();
  if (entry->logic == nullptr) throw std::runtime_error("cell " + entry->name + " states no logic");
  const std::string netlist = options.required("netlist");
  const auto named = options.lists.find("corner");
  if (named == options.lists.end()) throw UsageError("missing --corner");
  const std::vector<Corner> all = read_corners(options.optional("limits", "signoff/rung_clamp.limits.toml"));
  std::vector<Corner> corners;
  for (const std::string& name : named->second) corners.push_back(find_corner(all, name));
  const std::filesystem::path folder = std::filesystem::path(options.required("out")) / entry->name;

  // each corner in a run of its own, side by side, its report kept apart
  std::vector<std::ostringstream> reports(corners.size());
  std::vector<char> agreed(corners.size(), 0);
  const auto failed = run_jobs(corners.size(), options.jobs(), [&](std::size_t index) {
    agreed[index] = run_second_check(entry->logic(), corners[index], netlist, folder / corners[index].name,
                                     reports[index]);
  });
  if (!failed.empty()) {
    std::string message;
    for (const std::string& error : failed) message += (message.empty() ? "" : "\n") + error;
    throw std::runtime_error(message);
  }
  int status = 0;
  for (std::size_t index = 0; index < corners.size(); ++index) {
    out << reports[index].str();
    if (agreed[index]) continue;
    out << entry->name << " " << corners[index].name << ": the characteriser and the second deck disagree\n";
    status = 1;
  }
  return status;
}

// The library's arcs of one cell at one slew and load, against the same
// edges timed from the operating point of the inputs held before them
int held_state(const std::vector<std::string>& args, const std::vector<CellEntry>& cells, std::ostream& out) {
  const RunOptions options =
      parse_run(args, {"netlist", "corner", "liberty", "slew-ps", "load-ff", "out", "limits"}, {"edge"});
  if (options.plain.size() != 1) throw UsageError("held-state takes one cell");
  const CellEntry* entry = resolve(options.plain, cells).front();
  if (entry->logic == nullptr) throw std::runtime_error("cell " + entry->name + " states no logic");
  const auto edges = options.lists.find("edge");
  if (edges == options.lists.end()) throw UsageError("missing --edge");

  HeldStateRun run;
  run.logic = entry->logic();
  run.netlist = options.required("netlist");
  run.liberty = options.required("liberty");
  for (const char* name : {"slew-ps", "load-ff"}) options.required(name);
  run.point.slew_ps = positive(options, "slew-ps", 0);
  run.point.load_ff = positive(options, "load-ff", 0);
  run.edges = edges->second;
  const std::vector<Corner> corners = read_corners(options.optional("limits", "signoff/rung_clamp.limits.toml"));
  run.corner = find_corner(corners, options.required("corner"));
  run.folder = std::filesystem::path(options.required("out")) / entry->name / run.corner.name;
  return run_held_state(run, out) ? 0 : 1;
}

// The critical path of a parity tree, footed against every footer shorted, at
// each corner, and with --liberty the footed chain again in OpenSTA
int parity_chain(const std::vector<std::string>& args, const std::vector<CellEntry>& cells, std::ostream& out) {
  namespace fs = std::filesystem;
  const RunOptions options =
      parse_run(args, {"netlist", "out", "limits", "slew-ps", "liberty", "liberty-corner", "jobs"}, {"corner"});
  if (!options.plain.empty()) throw UsageError("parity-chain takes no plain arguments");
  const std::string netlist = options.required("netlist");
  const fs::path folder = options.required("out");
  ChainSetup setup;
  setup.slew_ps = positive(options, "slew-ps", setup.slew_ps);
  const auto named = options.lists.find("corner");
  if (named == options.lists.end()) throw UsageError("missing --corner");
  const std::string liberty = options.optional("liberty", "");
  const std::string liberty_corner = options.optional("liberty-corner", "");
  if (liberty.empty() != liberty_corner.empty()) throw UsageError("--liberty and --liberty-corner go together");
  if (!liberty.empty() &&
      std::find(named->second.begin(), named->second.end(), liberty_corner) == named->second.end()) {
    throw UsageError("--liberty-corner must be one of the --corner names");
  }

  const CellEntry* entry = resolve({"rc_xor2f_1"}, cells).front();
  if (entry->logic == nullptr) throw std::runtime_error("cell " + entry->name + " states no logic");
  check_chain_logic(entry->logic());
  if (!fs::is_regular_file(netlist)) throw std::runtime_error(netlist + ": no netlist");
  if (!liberty.empty() && !fs::is_regular_file(liberty)) throw std::runtime_error(liberty + ": no Liberty file");

  const std::string limits = options.optional("limits", "signoff/rung_clamp.limits.toml");
  const std::vector<Corner> corners = read_corners(limits);
  const SpecRow slowest_row = read_spec_row(limits, "footer_penalty_slowest");
  const SpecRow mean_row = read_spec_row(limits, "footer_penalty_mean");
  if (!slowest_row.max || !mean_row.max) throw std::runtime_error(limits + ": the footer penalty rows have no max");

  // one ngspice run per corner, side by side
  std::vector<Corner> chosen;
  for (const std::string& name : named->second) chosen.push_back(find_corner(corners, name));
  std::vector<ChainPenalty> chains(chosen.size());
  const auto failed = run_jobs(chosen.size(), options.jobs(), [&](std::size_t index) {
    chains[index] = run_parity_chain(netlist, entry->name, chosen[index], setup, folder / entry->name / chosen[index].name);
  });
  if (!failed.empty()) {
    std::string message;
    for (const std::string& error : failed) message += (message.empty() ? "" : "\n") + error;
    throw std::runtime_error(message);
  }

  int missed = 0;
  out << std::fixed;
  for (std::size_t index = 0; index < chosen.size(); ++index) {
    const Corner& corner = chosen[index];
    const ChainPenalty& penalty = chains[index];
    const std::string prefix = entry->name + " " + corner.name + " ";
    out << prefix << "chain of " << setup.stages << ", input edge " << std::setprecision(1) << setup.slew_ps
        << " ps 20-80%, footed against every footer shorted\n";
    for (const ChainEdge& edge : penalty.edges) {
      out << prefix << "input " << edge.edge << ": " << std::setprecision(1) << edge.footed_total() * 1e12
          << " ps footed, " << edge.shorted_total() * 1e12 << " ps shorted, penalty " << std::setprecision(2)
          << edge.penalty_pct() << "%\n";
      for (const std::string version : {"footed", "shorted"}) {
        out << prefix << "input " << edge.edge << " stages " << version << ":" << std::setprecision(1);
        for (double stage : version == "footed" ? edge.footed : edge.shorted) out << " " << stage * 1e12;
        out << " ps\n";
      }
      out << prefix << "input " << edge.edge << " stage penalties:" << std::setprecision(2);
      for (std::size_t k = 0; k < edge.footed.size(); ++k) out << " " << edge.stage_penalty_pct(k);
      out << " %\n";
    }
    const ChainEdge& slowest = penalty.slowest();
    out << prefix << "slowest transition is the input " << slowest.edge << ", " << std::setprecision(2)
        << slowest.penalty_pct() << "%; mean " << penalty.mean_pct() << "%\n";

    // the rows bound each gate, and the paper sizes its footers to the same two figures
    const double slowest_max = slowest_row.applies_at(corner.name) ? *slowest_row.max : HUGE_VAL;
    const double mean_max = mean_row.applies_at(corner.name) ? *mean_row.max : HUGE_VAL;
    for (const std::string& finding : chain_findings(penalty, slowest_max, mean_max)) {
      out << prefix << finding << "\n";
      ++missed;
    }
    if (corner.name != liberty_corner) continue;

    const std::vector<StaEdge> timed = run_chain_sta(liberty, entry->name, setup, folder / entry->name / corner.name / "sta");
    const std::size_t misses = compare_chain(prefix, penalty, timed, out);
    if (misses != 0) out << prefix << "the chain and OpenSTA disagree on " << misses << " figures\n";
    missed += static_cast<int>(misses);
  }
  return missed == 0 ? 0 : 1;
}

int devices(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
  const RunOptions options = parse_run(args, {"limits", "cells", "out", "doc", "commit", "jobs"});
  if (!options.plain.empty()) throw UsageError("devices takes no cell names");
  DevicesOptions settings;
  settings.limits = options.required("limits");
  settings.cells = options.required("cells");
  settings.out = options.required("out");
  settings.doc = options.required("doc");
  settings.commit = options.required("commit");
  settings.jobs = options.jobs();
  const int status = run_devices(settings, out, err);
  if (status != 0) err << "rungclamp: a sleep device is not at a sleep point, or a high-Vt device is over its bar\n";
  return status;
}

int widths(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
  namespace fs = std::filesystem;
  const RunOptions options = parse_run(args, {"limits", "out", "corner", "jobs", "cells"});
  const Corner corner = find_corner(read_corners(options.required("limits")), options.optional("corner", "tt"));
  const fs::path folder(options.required("out"));

  // schematics
  std::vector<std::string> files = options.plain;
  if (options.values.count("cells")) {
    if (!files.empty()) throw UsageError("widths takes either --cells or files");
    const std::string cells = options.required("cells");
    std::error_code error;
    if (!fs::is_directory(cells, error)) throw std::runtime_error(cells + ": no such folder");
    for (const auto& cell : fs::directory_iterator(cells)) {
      if (!cell.is_directory()) continue;
      for (const auto& file : fs::directory_iterator(cell.path())) {
        if (file.path().extension() == ".spice") files.push_back(file.path().string());
      }
    }
    std::sort(files.begin(), files.end());
  }
  if (files.empty()) throw UsageError("widths needs --cells or schematic files");
  std::set<std::string> stems;
  for (const auto& file : files) {
    if (!stems.insert(fs::path(file).stem().string()).second) {
      throw std::runtime_error("two schematics named " + fs::path(file).stem().string());
    }
  }

  // the template check, then one ngspice run per schematic
  std::vector<std::vector<std::string>> findings(files.size());
  for (std::size_t i = 0; i < files.size(); ++i) findings[i] = check_template_widths_file(files[i]);
  const auto failed = run_jobs(files.size(), options.jobs(), [&](std::size_t i) {
    const auto found = run_width_points(files[i], corner, folder / fs::path(files[i]).stem());
    findings[i].insert(findings[i].end(), found.begin(), found.end());
  });

  std::size_t count = failed.size();
  for (const auto& error : failed) err << error << "\n";
  for (std::size_t i = 0; i < files.size(); ++i) {
    for (const auto& finding : findings[i]) err << finding << "\n";
    count += findings[i].size();
    out << files[i] << ": " << (findings[i].empty() ? "ok" : std::to_string(findings[i].size()) + " findings") << "\n";
  }
  if (count != 0) {
    err << "rungclamp: " << count << " width findings\n";
    return 1;
  }
  return 0;
}

}  // namespace

// Bench mux2_leak. Under signoff (no --netlist) the corner, netlist, header
// and folder come from its SIGNOFF_ variables and the rows are left to
// signoff. Given --netlist, the rows are judged here.
int mux2_leak(const std::vector<std::string>& args, std::ostream& out) {
  namespace fs = std::filesystem;
  const RunOptions options = parse_run(args, {"netlist", "corner", "out", "kit-netlist", "limits"});
  if (!options.plain.empty()) throw UsageError("mux2-leak takes no plain arguments");
  const bool direct = options.values.count("netlist") != 0;
  if (direct != (options.values.count("corner") != 0) || direct != (options.values.count("out") != 0)) {
    throw UsageError("--netlist, --corner and --out go together");
  }
  const std::string limits = options.optional("limits", "signoff/rung_clamp.limits.toml");
  const std::string corner_name = direct ? options.required("corner") : environment("SIGNOFF_CORNER");
  const Corner corner = find_corner(read_corners(limits), corner_name);

  Mux2Run run;
  run.kit_netlist = options.optional("kit-netlist", std::string("build/extracted/") + mux2_kit + ".spice");
  run.corner = corner.name;
  run.vdd = corner.vdd;
  if (direct) {
    run.netlist = options.required("netlist");
    run.header = corner_header(corner);
    run.folder = fs::path(options.required("out")) / corner.name / mux2_cell;
  } else {
    if (environment("SIGNOFF_PROCESS") != corner.process || std::stod(environment("SIGNOFF_VDD")) != corner.vdd ||
        std::stod(environment("SIGNOFF_TEMP")) != corner.temp) {
      throw std::runtime_error("signoff's corner " + corner.name + " is not the limits file's");
    }
    run.netlist = environment("SIGNOFF_NETLIST");
    run.header = ".include " + environment("SIGNOFF_HEADER") + "\n";
    run.folder = fs::path(environment("SIGNOFF_DIR")) / mux2_cell;
  }
  const SpecRow kit_row = read_spec_row(limits, "mux2_sleep_leakage");
  const SpecRow cut_row = read_spec_row(limits, "mux2_header_cut");

  double cpu_s = 0;
  const Mux2Leakage leakage = run_mux2_leak(run, &cpu_s);
  out << "mux2_leak " << corner.name << ": " << mux2_cell << " from " << run.netlist << ", " << mux2_kit << " from "
      << run.kit_netlist << ", run in " << run.folder.string() << ", " << std::lround(cpu_s)
      << " s of ngspice CPU\n";
  report_mux2_leakage(out, corner.name, leakage);
  const std::vector<std::string> findings = mux2_findings(leakage, kit_row, cut_row, corner.name);
  for (const std::string& finding : findings) out << mux2_cell << " " << corner.name << ": " << finding << "\n";
  return direct && !findings.empty() ? 1 : 0;
}

int run_cli(const std::vector<std::string>& args, const std::vector<CellEntry>& cells, std::ostream& out,
            std::ostream& err) {
  if (args.empty()) {
    err << usage;
    return 2;
  }
  const std::string& command = args[0];
  try {
    if (command == "help" || command == "--help" || command == "-h") {
      out << usage;
      return 0;
    }
    if (command == "cells") {
      if (args.size() != 1) throw UsageError("cells takes no arguments");
      for (const CellEntry& entry : cells) out << entry.name << "\n";
      return 0;
    }
    if (command == "layout") return layout(parse(args), cells, out);
    if (command == "dump") return dump(parse(args), cells, out);
    if (command == "characterise") return characterise(args, cells, out, err);
    if (command == "footer-delay") return footer_delay(args, cells, out);
    if (command == "footer-point") return footer_point(args, cells, out);
    if (command == "crosscheck") return crosscheck(args, out);
    if (command == "mux2-leak") return mux2_leak(args, out);
    if (command == "mux2-crosscheck") return mux2_crosscheck(args, out);
    if (command == "second-check") return second_check(args, cells, out);
    if (command == "held-state") return held_state(args, cells, out);
    if (command == "step-check") return step_check(args, cells, out, err);
    if (command == "parity-chain") return parity_chain(args, cells, out);
    if (command == "devices") return devices(args, out, err);
    if (command == "widths") return widths(args, out, err);
    throw UsageError("unknown command '" + command + "'");
  } catch (const UsageError& error) {
    err << "rungclamp: " << error.what() << "\n" << usage;
    return 2;
  } catch (const std::exception& error) {
    err << "rungclamp: " << error.what() << "\n";
    return 1;
  }
}

}  // namespace rungclamp
