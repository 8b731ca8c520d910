#include "cli/cli.h"

#include <exception>
#include <filesystem>
#include <optional>

#include "characterise/crosscheck.h"
#include "cli/footer_point.h"
#include "writers/gds.h"
#include "writers/views.h"

namespace rungclamp {

namespace {

const char* usage =
    "usage: rungclamp cells\n"
    "       rungclamp layout CELL [CELL...] --out DIR [--kit sky130]\n"
    "       rungclamp layout --all --out DIR [--kit sky130]\n"
    "       rungclamp dump CELL [--kit sky130]\n"
    "       rungclamp footer-point CELL --netlist FILE --corner NAME... --out DIR\n"
    "                 [--limits FILE] [--slew-ps 50] [--load-ff 10] [--kit CELL --kit-netlist FILE]\n"
    "       rungclamp crosscheck --bench-log LOG --netlist SPICE --limits TOML --corner NAME\n"
    "                            --state sleep_a1|awake_a1 --out DIR\n";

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

int crosscheck(const std::vector<std::string>& args, std::ostream& out) {
  CrosscheckOptions options;
  const std::pair<const char*, std::string*> keys[] = {
      {"--bench-log", &options.bench_log}, {"--netlist", &options.netlist}, {"--limits", &options.limits},
      {"--corner", &options.corner},       {"--state", &options.state},     {"--out", &options.out},
  };
  for (std::size_t i = 1; i < args.size(); ++i) {
    std::string* value = nullptr;
    for (const auto& [key, field] : keys) {
      if (args[i] == key) value = field;
    }
    if (!value) throw UsageError("crosscheck: unknown argument " + args[i]);
    if (i + 1 >= args.size()) throw UsageError(args[i] + " needs a value");
    *value = args[++i];
  }
  for (const auto& [key, field] : keys) {
    if (field->empty()) throw UsageError(std::string("crosscheck needs ") + key);
  }
  return run_crosscheck(options, out) ? 0 : 1;
}

}  // namespace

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
    if (command == "footer-point") {
      try {
        return footer_point_command(args, out);
      } catch (const std::invalid_argument& error) {
        throw UsageError(error.what());
      }
    }
    if (command == "crosscheck") return crosscheck(args, out);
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
