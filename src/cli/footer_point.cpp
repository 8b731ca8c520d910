#include "cli/footer_point.h"

#include <iomanip>
#include <stdexcept>

#include "characterise/footer.h"

namespace rungclamp {

int footer_point_command(const std::vector<std::string>& args, std::ostream& out) {
  std::string cell, netlist, limits = "signoff/rung_clamp.limits.toml", folder;
  std::vector<std::string> corner_names;
  FooterPoint point;
  for (std::size_t i = 1; i < args.size(); ++i) {
    const std::string& arg = args[i];
    auto value = [&]() -> const std::string& {
      if (i + 1 >= args.size()) throw std::invalid_argument(arg + " needs a value");
      return args[++i];
    };
    if (arg == "--netlist") {
      netlist = value();
    } else if (arg == "--limits") {
      limits = value();
    } else if (arg == "--corner") {
      corner_names.push_back(value());
    } else if (arg == "--out") {
      folder = value();
    } else if (arg == "--slew-ps") {
      point.slew_ps = std::stod(value());
    } else if (arg == "--load-ff") {
      point.load_ff = std::stod(value());
    } else if (arg == "--kit") {
      point.kit_cell = value();
    } else if (arg == "--kit-netlist") {
      point.kit_netlist = value();
    } else if (!arg.empty() && arg[0] != '-' && cell.empty()) {
      cell = arg;
    } else {
      throw std::invalid_argument("footer-point: unexpected " + arg);
    }
  }
  if (point.kit_cell.empty() != point.kit_netlist.empty()) throw std::invalid_argument("--kit needs --kit-netlist");
  if (cell.empty() || netlist.empty() || folder.empty() || corner_names.empty()) {
    throw std::invalid_argument("footer-point needs CELL, --netlist, --corner and --out");
  }

  const std::vector<Corner> corners = read_corners(limits);
  out << std::fixed;
  for (const std::string& name : corner_names) {
    const Corner& corner = find_corner(corners, name);
    const FooterPenalty penalty =
        run_footer_point(netlist, cell, corner, point, std::filesystem::path(folder) / cell / corner.name);
    for (const EdgeDelay& edge : penalty.edges) {
      out << cell << " " << corner.name << " input " << edge.edge << ": " << std::setprecision(1)
          << edge.footed * 1e12 << " ps footed, " << edge.shorted * 1e12 << " ps shorted, "
          << std::setprecision(2) << edge.penalty_pct() << "%\n";
    }
    for (const auto& [edge, delay] : penalty.kit) {
      out << point.kit_cell << " " << corner.name << " input " << edge << ": " << std::setprecision(1) << delay * 1e12
          << " ps\n";
    }
    out << cell << " " << corner.name << ": slowest " << std::setprecision(2) << penalty.slowest_pct() << "%, mean " << penalty.mean_pct()
        << "% (" << point.load_ff << " fF, " << point.slew_ps << " ps 20-80% input)\n";
  }
  return 0;
}

}  // namespace rungclamp
