#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "characterise/corners.h"
#include "characterise/ngspice.h"

namespace rungclamp {

class FooterError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// The reference for a footer penalty: the subcircuit `cell` of a flat netlist
// renamed to `renamed`, with every device whose gate is SLEEP_B or SLEEP
// replaced by a 1 mOhm resistor from its drain to its source. Other lines are
// kept as they are. Throws FooterError when the cell is missing or has no
// sleep device.
std::string short_sleep_devices(const std::string& netlist_path, const std::string& cell, const std::string& renamed);

struct EdgeDelay {
  std::string edge;  // input edge: rise or fall
  double footed = 0;
  double shorted = 0;

  double penalty_pct() const { return (footed / shorted - 1) * 100; }
};

struct FooterPenalty {
  std::vector<EdgeDelay> edges;
  // the kit cell's delay at the same point, by input edge, when one was given
  std::vector<std::pair<std::string, double>> kit;
  // internal energy in fJ by version and input edge ("footed rise", "kit fall")
  std::map<std::string, double> energy_fj;

  // Largest penalty over the edges (what the specification calls the slowest
  // transition), and their mean. Throws FooterError on no edges or a delay
  // that is not positive.
  double largest_pct() const;
  double mean_pct() const;
};

// One operating point of the footer penalty: delay from the data input at 50%
// to the output at 50%, the input a straight ramp of `slew_ps` from 20% to
// 80%, `load_ff` on the output, the cell awake. The cell has one data input.
struct FooterPoint {
  double slew_ps = 50;
  double load_ff = 10;
  // a kit cell with the same ports less the sleep ones, simulated beside
  std::string kit_cell;
  std::string kit_netlist;
};

std::string footer_point_deck(const std::string& netlist_path, const std::string& cell, const Corner& corner,
                              const FooterPoint& point);

// Time given to each input edge, in ps: 2 ns plus the ramp plus 50 ps per fF.
double settle_window_ps(const FooterPoint& point);

// Reads the delays and energies a footer_point_deck run printed. Throws when
// a figure is missing or an output had not reached within 10% of a rail
// before the next edge.
FooterPenalty read_footer_penalty(const NgspiceOutput& output, double vdd, double load_ff, double window_ps);

// Findings when the largest or the mean penalty is over its limit (in %).
std::vector<std::string> footer_findings(const FooterPenalty& penalty, double max_largest_pct, double max_mean_pct);

FooterPenalty run_footer_point(const std::string& netlist_path, const std::string& cell, const Corner& corner,
                               const FooterPoint& point, const std::filesystem::path& folder);

// One grid point of one input edge, footed against shorted
struct PenaltyPoint {
  Toggle toggle;
  std::size_t slew_index = 0;
  std::size_t load_index = 0;
  double footed_ns = 0;
  double shorted_ns = 0;
  double footed_energy_pj = 0;

  double pct() const { return (footed_ns / shorted_ns - 1) * 100; }
};

// The footer penalty over a grid: every input edge and side state at every
// point where the shorted cell's delay is at least min_reference_ps
struct GridPenalty {
  std::vector<PenaltyPoint> points;
  std::size_t left_out = 0;  // points under the reference delay

  // Throws FooterError when no point is in the domain
  const PenaltyPoint& slowest() const;
  double slowest_pct() const { return slowest().pct(); }
  double mean_pct() const;
};

inline constexpr double footer_reference_min_ps = 20;

// Throws FooterError when the two sets of edges or their table shapes differ.
GridPenalty compare_grid(const std::vector<ToggleTables>& footed, const std::vector<ToggleTables>& shorted,
                         double min_reference_ps = footer_reference_min_ps);

// Characterises the awake data arcs of `logic.name` and of its copy with the
// sleep devices shorted (short_sleep_devices), each in its own ngspice run
// under folder, over setup's grid.
GridPenalty run_footer_delay(const CellLogic& logic, const SimSetup& setup, const std::filesystem::path& folder);

}  // namespace rungclamp
