#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "characterise/corners.h"
#include "characterise/logic.h"
#include "characterise/ngspice.h"

namespace rungclamp {

class FooterError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// The reference for a footer penalty: the subcircuit `cell` of a flat netlist
// renamed to `renamed`, with every sleep device (is_sleep_device: the footers
// and the headers) replaced by a 1 mOhm resistor from its drain to its source.
// Other lines are kept as they are. Throws FooterError when the cell is
// missing or has no sleep device.
std::string short_sleep_devices(const std::string& netlist_path, const std::string& cell, const std::string& renamed);

// One edge of the one-point deck: a data input rising or falling with the
// other data inputs held
struct PointEdge {
  std::string pin;
  State side;  // the other data inputs, without the sleep pin
  bool input_rises = true;
  bool output_rises = false;

  // In measure names "rise" or "fall" for a cell with one data input, else
  // as "a_b0_rise"
  std::string measure() const;
  // In reports "rise" or "fall" for a cell with one data input, else as "A rise, B low"
  std::string label() const;
};

// Every awake edge of every data input that moves the output, with the other
// data inputs held at each value, a rise and its fall together, in the order
// of find_toggles. Throws FooterError for a cell with other than one output
// or with no such edge.
std::vector<PointEdge> point_edges(const CellLogic& logic);

// The rise and fall of the one data input of an inverting cell, for a cell
// whose logic is not given
std::vector<PointEdge> inverting_edges(const std::string& pin);

struct EdgeDelay {
  std::string edge;  // the label of its PointEdge
  double footed = 0;
  double shorted = 0;

  double penalty_pct() const { return (footed / shorted - 1) * 100; }
};

struct FooterPenalty {
  std::vector<EdgeDelay> edges;
  // the kit cell's delay at the same point, by edge label, when one was given
  std::vector<std::pair<std::string, double>> kit;
  // internal energy in fJ by version and edge label ("footed rise", "kit fall")
  std::map<std::string, double> energy_fj;
  // output slew from 20% to 80% in ps, keyed as the energy
  std::map<std::string, double> slew_ps;

  // Largest penalty over the edges (what the specification calls the slowest
  // transition), and their mean. Throws FooterError on no edges or a delay
  // that is not positive.
  double largest_pct() const;
  double mean_pct() const;
};

// The slowest edge of one version (footed, shorted or kit) among the edges
// whose output moves one way, with its slew. Throws FooterError when no edge
// moves that way or a figure is missing.
struct SlowestEdge {
  std::string edge;
  double delay_s = 0;
  double slew_ps = 0;
};
SlowestEdge slowest_edge(const FooterPenalty& penalty, const std::vector<PointEdge>& edges, const std::string& version,
                         bool output_rises);

// Internal energy of one rise and one fall of the input, by the label of the
// rise's pair ("input" for one data input, else as "A, B low"), in the order
// of the edges. Throws FooterError when an edge has no partner or energy.
std::vector<std::pair<std::string, double>> cycle_energies_fj(const FooterPenalty& penalty,
                                                              const std::vector<PointEdge>& edges,
                                                              const std::string& version);
// Their mean. Throws FooterError on none.
double mean_cycle_energy_fj(const std::vector<std::pair<std::string, double>>& cycles);

// One operating point of the footer penalty: delay from the data input at 50%
// to the output at 50%, each input a straight ramp of `slew_ps` from 20% to
// 80%, `load_ff` on the output, the cell awake.
struct FooterPoint {
  double slew_ps = 50;
  double load_ff = 10;
  // a kit cell with the same ports less the sleep ones, simulated beside
  std::string kit_cell;
  std::string kit_netlist;
};

// The deck times each edge in its own window, a rise and its fall after a
// window in which the held inputs take their values, and then the fall again
// from the operating point with the pin high. The slower fall counts. Empty edges stand for
// the inverting_edges of the cell's one data input, and a cell with several
// data inputs needs its edges. Throws FooterError when the edges do not name
// exactly the cell's data inputs.
std::string footer_point_deck(const std::string& netlist_path, const std::string& cell, const Corner& corner,
                              const FooterPoint& point, const std::vector<PointEdge>& edges = {});

// Time given to each input edge, in ps: 2 ns plus the ramp plus 50 ps per fF.
double settle_window_ps(const FooterPoint& point);

// Reads the delays, slews and energies a footer_point_deck run printed, for
// the same edges. Throws when a figure is missing or an output had not
// reached within 10% of a rail before an edge or at the end of its window.
FooterPenalty read_footer_penalty(const NgspiceOutput& output, double vdd, double load_ff, double window_ps,
                                  const std::vector<PointEdge>& edges = {});

// Findings when the largest or the mean penalty is over its limit (in %).
std::vector<std::string> footer_findings(const FooterPenalty& penalty, double max_largest_pct, double max_mean_pct);

// The one-point deck includes copies of the cell's and the kit cell's netlists
// in its own folder under these names.
inline constexpr const char* point_cell_name = "cell.spice";
inline constexpr const char* point_kit_name = "kit.spice";

// Reads back a run that run_footer_point finished in folder. Its deck must be
// the one these arguments give, and its copies of the cell and the kit cell
// must equal the netlists given, else FooterError or NgspiceError.
FooterPenalty read_footer_point(const std::string& netlist_path, const std::string& cell, const Corner& corner,
                                const FooterPoint& point, const std::filesystem::path& folder,
                                const std::vector<PointEdge>& edges = {});

FooterPenalty run_footer_point(const std::string& netlist_path, const std::string& cell, const Corner& corner,
                               const FooterPoint& point, const std::filesystem::path& folder,
                               const std::vector<PointEdge>& edges = {});

// One grid point of one input edge, footed against shorted
struct PenaltyPoint {
  Toggle toggle;
  std::size_t slew_index = 0;
  std::size_t load_index = 0;
  double footed_ns = 0;
  double shorted_ns = 0;
  double footed_energy_pj = 0;
  double footed_slew_ns = 0;

  double pct() const { return (footed_ns / shorted_ns - 1) * 100; }
};

// The footer penalty over a grid: every input edge and side state at every
// point where the shorted cell's delay is at least min_reference_ps
struct GridPenalty {
  std::vector<PenaltyPoint> points;
  std::size_t left_out = 0;  // points under the reference delay
  // ngspice CPU seconds of the shorted grid, where this run simulated it
  std::optional<double> shorted_cpu_s;

  // Throws FooterError when no point is in the domain
  const PenaltyPoint& slowest() const;
  double slowest_pct() const { return slowest().pct(); }
  double mean_pct() const;
};

inline constexpr double footer_reference_min_ps = 20;

// Throws FooterError when the two sets of edges or their table shapes differ.
GridPenalty compare_grid(const std::vector<ToggleTables>& footed, const std::vector<ToggleTables>& shorted,
                         double min_reference_ps = footer_reference_min_ps);

// The grid point of one edge of the one-point deck at one entry, matched by
// pin, held inputs (the sleep pins aside) and sense. Throws FooterError when
// the grid has none or more than one.
const PenaltyPoint& grid_point(const GridPenalty& penalty, const PointEdge& edge,
                               const std::vector<std::string>& sleep_pins, std::size_t slew_index,
                               std::size_t load_index);

// The figures of one cell for bench footer_delay: the slowest point, then
// the slowest and mean penalty under the cell's own name and under the names
// of the specification rows, which signoff judges once for each cell. The
// stream's precision is kept.
void report_grid_penalty(std::ostream& out, const std::string& cell, const std::string& corner, const Grid& grid,
                         const GridPenalty& penalty);

// The footer penalty over setup's grid. The footed cell's awake data arcs are
// read from the characteriser's run in `characterised` (read_cell_deck), so
// its grid is simulated once. The copy with the sleep devices shorted
// (short_sleep_devices) runs in folder/shorted, or, where shorted_run is
// given, is read back from the folder an earlier call ran it in.
GridPenalty footer_grid_penalty(const CellLogic& logic, const SimSetup& setup, const std::filesystem::path& characterised,
                                const std::filesystem::path& folder, const std::filesystem::path& shorted_run = {});

}  // namespace rungclamp
