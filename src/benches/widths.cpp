#include "benches/widths.h"

#include <algorithm>
#include <cctype>
#include <climits>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "characterise/ngspice.h"
#include "kit/template_widths.h"

namespace rungclamp {

namespace {

constexpr std::string_view kit_prefix = "sky130_fd_pr__";

// Decimal figures such as 0.415 do not convert to nm exactly, so widths equal
// to within a millionth of a nm are treated as equal.
constexpr double tolerance_nm = 1e-6;

std::string finding(const std::string& file, int line, const std::string& message) {
  return line > 0 ? file + ":" + std::to_string(line) + ": " + message : file + ": " + message;
}

std::string microns(double nm) {
  char text[32];
  std::snprintf(text, sizeof text, "%g um", nm / 1000.0);
  return text;
}

const TemplateWidth* template_for(std::string_view model) {
  for (const auto& entry : template_widths) {
    if (entry.model == model) return &entry;
  }
  return nullptr;
}

std::string trimmed(const std::string& text) {
  const auto first = text.find_first_not_of(" \t");
  if (first == std::string::npos) return {};
  return text.substr(first, text.find_last_not_of(" \t") - first + 1);
}

std::string short_name(std::string_view model) { return std::string(model.substr(kit_prefix.size())); }

class WidthCheck {
 public:
  explicit WidthCheck(const SpiceNetlist& netlist) : netlist_(netlist) {}

  std::vector<std::string> run() {
    for (const auto& device : netlist_.devices) check_device(device);
    for (const auto& subckt : netlist_.subckts) {
      for (const auto& device : subckt.devices) check_device(device);
    }
    if (smallest_.empty() && findings_.empty()) report(0, "no MOS devices to check");
    check_statement();
    return findings_;
  }

 private:
  void report(int line, const std::string& message) { findings_.push_back(finding(netlist_.file, line, message)); }

  void check_device(const SpiceDevice& device) {
    if (device.kind != 'X' && device.kind != 'M') return;
    if (device.kind == 'X' && netlist_.find_subckt(device.model)) return;

    const TemplateWidth* limits = template_for(device.model);
    if (!limits) {
      report(device.line, device.name + ": model " + device.model + " is not one of the template MOS models");
      return;
    }
    const std::string& name = device.name;

    if (device.nodes.size() != 4) {
      report(device.line, name + " has " + std::to_string(device.nodes.size()) + " nodes, a MOS device has 4");
    }
    if (auto nf = device.params.find("nf"); nf != device.params.end() && nf->second != 1.0) {
      report(device.line, name + ": nf other than 1 is not accepted, fingers are drawn as separate devices");
    }
    if (!device.length_nm) {
      report(device.line, name + " has no l");
    } else if (*device.length_nm < template_min_length_nm - tolerance_nm) {
      report(device.line, name + ": L is " + microns(*device.length_nm) + ", below the template minimum of " +
                              microns(template_min_length_nm));
    }
    if (!device.width_nm) {
      report(device.line, name + " has no w");
      return;
    }

    const double width = *device.width_nm;
    if (width < limits->min_width_nm - tolerance_nm) {
      report(device.line, name + ": W is " + microns(width) + ", below the " + short_name(device.model) +
                              " minimum of " + microns(limits->min_width_nm));
    }

    // smallest width and the lengths drawn at it
    Smallest& smallest = smallest_.try_emplace(short_name(device.model), Smallest{width, {}}).first->second;
    if (width < smallest.width_nm - tolerance_nm) smallest = Smallest{width, {}};
    if (std::fabs(width - smallest.width_nm) <= tolerance_nm && device.length_nm) {
      smallest.lengths_pm.insert(std::llround(*device.length_nm * 1000.0));
    }
  }

  void check_statement() {
    int first_card = INT_MAX;
    for (const auto& subckt : netlist_.subckts) first_card = std::min(first_card, subckt.line);
    for (const auto& device : netlist_.devices) first_card = std::min(first_card, device.line);

    const std::regex prefix(R"(^smallest widths:(.*)$)", std::regex::icase);
    const SpiceComment* statement = nullptr;
    std::string body;
    for (const auto& comment : netlist_.comments) {
      std::smatch match;
      if (!std::regex_match(comment.text, match, prefix)) continue;
      if (comment.line > first_card) {
        report(comment.line, "smallest-widths statement must be in the header, before the first card");
      } else if (statement) {
        report(comment.line, "second smallest-widths statement");
      } else {
        statement = &comment;
        body = match[1];
      }
    }
    if (!statement) {
      report(0, "no smallest-widths statement in the header");
      return;
    }

    // stated figures
    const std::string number = R"((\d+(?:\.\d*)?|\.\d+))";
    const std::regex entry_form(R"(^\s*(\w+)\s+)" + number + R"(\s*um\s+at\s+L\s+)" + number + R"(\s*um\s*$)",
                                std::regex::icase);
    std::map<std::string, Stated> stated;
    std::size_t start = 0;
    while (start <= body.size()) {
      auto end = body.find(',', start);
      if (end == std::string::npos) end = body.size();
      const std::string part = body.substr(start, end - start);
      start = end + 1;

      std::smatch match;
      if (!std::regex_match(part, match, entry_form)) {
        report(statement->line, "cannot read \"" + trimmed(part) +
                                    "\" in the smallest-widths statement (the form is \"TYPE W um at L L um\")");
        continue;
      }
      std::string type = match[1];
      std::transform(type.begin(), type.end(), type.begin(), [](unsigned char c) { return std::tolower(c); });
      if (!template_for(std::string(kit_prefix) + type)) {
        report(statement->line, "statement names " + type + ", which is not a template MOS model");
        continue;
      }
      const double width = std::stod(match[2]) * 1000.0;
      const long long length = std::llround(std::stod(match[3]) * 1e6);
      auto [entry, added] = stated.try_emplace(type, Stated{width, {}});
      if (!added && std::fabs(entry->second.width_nm - width) > tolerance_nm) {
        report(statement->line, "statement gives " + type + " at two widths");
      } else if (!entry->second.lengths_pm.insert(length).second) {
        report(statement->line, "statement names " + type + " at L " + microns(length / 1000.0) + " twice");
      }
    }

    // stated against drawn
    auto lengths_text = [](const std::set<long long>& lengths) {
      std::string text;
      for (long long length : lengths) text += (text.empty() ? "" : ", ") + microns(length / 1000.0);
      return text;
    };
    for (const auto& [type, figures] : stated) {
      const auto found = smallest_.find(type);
      if (found == smallest_.end()) {
        report(statement->line, "statement gives " + type + " but the netlist has no " + type);
        continue;
      }
      const Smallest& drawn = found->second;
      if (std::fabs(drawn.width_nm - figures.width_nm) > tolerance_nm) {
        report(statement->line, "statement gives " + type + " " + microns(figures.width_nm) + ", the smallest " +
                                    type + " is " + microns(drawn.width_nm));
      } else if (!drawn.lengths_pm.empty() && drawn.lengths_pm != figures.lengths_pm) {
        report(statement->line, "statement gives " + type + " at L " + lengths_text(figures.lengths_pm) + ", the " +
                                    type + " devices of " + microns(drawn.width_nm) + " have L " +
                                    lengths_text(drawn.lengths_pm));
      }
    }
    for (const auto& [type, drawn] : smallest_) {
      if (!stated.count(type)) {
        report(statement->line, "statement omits " + type + " (smallest " + microns(drawn.width_nm) + ")");
      }
    }
  }

  struct Smallest {
    double width_nm = 0;
    std::set<long long> lengths_pm;  // in pm, so 0.1805 um stays apart from 0.18 um
  };

  struct Stated {
    double width_nm;
    std::set<long long> lengths_pm;
  };

  const SpiceNetlist& netlist_;
  std::map<std::string, Smallest> smallest_;
  std::vector<std::string> findings_;
};

}  // namespace

std::vector<std::string> check_template_widths(const SpiceNetlist& netlist) { return WidthCheck(netlist).run(); }

std::vector<std::string> check_template_widths_file(const std::string& path) {
  try {
    return check_template_widths(read_spice(path));
  } catch (const SpiceError& error) {
    return {error.what()};
  }
}


namespace {

std::string deck_length(double nm) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", nm / 1000.0);
  return text;
}

std::string point_name(const WidthPoint& point) {
  return point.device + " (" + short_name(point.model) + " W " + microns(point.width_nm) + " L " +
         microns(point.length_nm) + ")";
}

}  // namespace

std::vector<WidthPoint> width_points(const SpiceNetlist& netlist) {
  std::vector<WidthPoint> points;
  auto add = [&](const SpiceDevice& device) {
    if (device.kind != 'X' && device.kind != 'M') return;
    if (!template_for(device.model) || !device.width_nm || !device.length_nm) return;
    for (const auto& point : points) {
      if (point.model == device.model && std::fabs(point.width_nm - *device.width_nm) <= tolerance_nm &&
          std::fabs(point.length_nm - *device.length_nm) <= tolerance_nm) {
        return;
      }
    }
    points.push_back({device.model, *device.width_nm, *device.length_nm, device.name, device.line});
  };
  for (const auto& device : netlist.devices) add(device);
  for (const auto& subckt : netlist.subckts) {
    for (const auto& device : subckt.devices) add(device);
  }
  return points;
}

std::string width_deck(const std::vector<WidthPoint>& points, const Corner& corner) {
  std::ostringstream deck;
  deck << "* one operating point for each drawn (type, W, L)\n" << corner_header(corner);
  deck << "vgn gn 0 {vdd}\nvgp gp 0 {-vdd}\n";

  // each device on, with vdd across it
  for (std::size_t i = 0; i < points.size(); ++i) {
    const bool pfet = points[i].model.find("pfet") != std::string::npos;
    deck << "x" << i << " d" << i << (pfet ? " gp" : " gn") << " 0 0 " << points[i].model
         << " w=" << deck_length(points[i].width_nm) << " l=" << deck_length(points[i].length_nm) << "\n";
    deck << "v" << i << " d" << i << " 0 " << (pfet ? "{-vdd}" : "{vdd}") << "\n";
  }

  deck << control_block() << "op\n";
  for (std::size_t i = 0; i < points.size(); ++i) deck << "print i(v" << i << ")\n";
  deck << ".endc\n.end\n";
  return deck.str();
}

std::vector<std::string> run_width_points(const std::string& path, const Corner& corner,
                                          const std::filesystem::path& folder) {
  std::vector<WidthPoint> points;
  try {
    points = width_points(read_spice(path));
  } catch (const SpiceError& error) {
    return {error.what()};
  }
  if (points.empty()) return {path + ": no template MOS device to simulate"};

  std::vector<std::string> findings;
  auto report = [&](const WidthPoint& point, const std::string& message) {
    findings.push_back(finding(path, point.line, point_name(point) + ": " + message));
  };

  // a log left by an earlier run must not be read as this one's
  std::string deck;
  try {
    deck = width_deck(points, corner);
    std::filesystem::remove(folder / "ngspice.log");
  } catch (const std::exception& error) {
    return {path + ": " + error.what()};
  }

  NgspiceOutput output;
  try {
    output = run_ngspice(folder, deck);
  } catch (const NgspiceError& error) {
    findings.push_back(path + ": " + error.what());

    // ngspice prints the failing instance, then the reason
    std::ifstream log(folder / "ngspice.log");
    const std::regex instance(R"(^\s*m\.x(\d+)\.)", std::regex::icase);
    std::string line;
    std::string previous;
    while (std::getline(log, line)) {
      std::smatch match;
      if (line.find("could not find a valid modelname") != std::string::npos &&
          std::regex_search(previous, match, instance)) {
        const std::size_t index = std::stoul(match[1]);
        if (index < points.size()) report(points[index], "ngspice could not find a valid modelname");
      }
      previous = line;
    }
    return findings;
  }

  return missing_width_figures(path, points, output);
}

std::vector<std::string> missing_width_figures(const std::string& path, const std::vector<WidthPoint>& points,
                                               const NgspiceOutput& output) {
  std::vector<std::string> findings;
  for (std::size_t i = 0; i < points.size(); ++i) {
    if (!output.has("i(v" + std::to_string(i) + ")")) {
      findings.push_back(finding(path, points[i].line, point_name(points[i]) + ": ngspice printed no figure"));
    }
  }
  return findings;
}

}  // namespace rungclamp
