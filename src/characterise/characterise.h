#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/corners.h"
#include "characterise/liberty.h"
#include "characterise/logic.h"
#include "characterise/ngspice.h"
#include "spice/spice.h"

namespace rungclamp {

class CharacteriseError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Input slews (20% to 80%) and output loads of every table
struct Grid {
  std::vector<double> slew_ps;
  std::vector<double> load_ff;
};

// The 7 x 7 grid of a drive-1 cell (see the characterisation notes)
Grid drive1_grid();

// How each transient is timed. following: the window and the largest step
// follow the point's input edge and the output edge expected at its load.
// fine: the settings of the first release, a fixed window slope and a step
// of a fiftieth of the ramp, kept as the reference of the step check.
enum class StepRule { following, fine };

// When the first input edge comes, the window of each input edge, and the
// largest step of the transient, in ps
struct EdgeTiming {
  double first_edge_ps = 0;
  double window_ps = 0;
  double step_ps = 0;
};
EdgeTiming edge_timing(double slew_ps, double load_ff, StepRule rule);

// What one ngspice run needs besides the cell
struct SimSetup {
  std::string header;   // model, temperature and option lines
  std::string netlist;  // the extracted netlist to include
  double vdd = 0;
  Grid grid;
  // only the awake arcs between data pins and outputs, for the footer penalty
  bool data_arcs_only = false;
  StepRule steps = StepRule::following;
};

// The tables of one input edge with one side state, before the slowest side
// state of a group is taken. A disable edge has no delay or slew here.
struct ToggleTables {
  Toggle toggle;
  std::vector<std::vector<double>> delay_ns;
  std::vector<std::vector<double>> slew_ns;
  std::vector<std::vector<double>> energy_pj;
};

// For each entry, which of the tables holds the largest value (the first of
// equal ones), and the table of those values. A delay table is taken over
// the side states of a group this way. Throws CharacteriseError on no tables
// or tables of different shapes.
std::vector<std::vector<std::size_t>> slowest_index(const std::vector<std::vector<std::vector<double>>>& tables);
std::vector<std::vector<double>> slowest(const std::vector<std::vector<std::vector<double>>>& tables);

// The values of an `alter @source[pwl]`, times in ps
std::string alter_pwl(const std::vector<std::pair<double, double>>& points);

// The cell as instance Xdut, with VPWR and VPB on vpwr, VGND and VNB on 0,
// each input on in_PIN and each output on out_PIN (lowercase). Throws
// CharacteriseError naming file for a port that is neither, or a pin that is
// no port.
std::string dut_instance(const CellLogic& logic, const SpiceSubckt& subckt, const std::string& file);

// The deck that measures every arc, pin capacitance and leakage state of one
// cell in one control block, so the models load once. Throws
// CharacteriseError when the netlist has no such subcircuit or its ports do
// not match the logic.
std::string characterise_deck(const CellLogic& logic, const SimSetup& setup);

// Reads a characterise_deck run. Throws CharacteriseError (or NgspiceError)
// naming the figure for a measurement that is missing, not a number, or an
// output that had not settled within 10% of a rail by the end of its window.
std::vector<ToggleTables> read_toggle_tables(const CellLogic& logic, const SimSetup& setup, const NgspiceOutput& output);
CellModel read_cell_model(const CellLogic& logic, double area_um2, const SimSetup& setup, const NgspiceOutput& output);

// The deck includes the netlist as this file in its own folder, so a run
// names no file outside the folder it ran in.
inline constexpr const char* cell_netlist_name = "netlist.spice";

// Runs characterise_deck in folder with a copy of setup.netlist beside it.
NgspiceOutput run_cell_deck(const CellLogic& logic, const SimSetup& setup, const std::filesystem::path& folder);

// Reads back what run_cell_deck left in folder, so a bench can use the
// characteriser's grid instead of simulating it again. The deck must be the
// one that logic and setup give now, and the copy's subcircuit of the cell
// must equal the one in setup.netlist, else CharacteriseError or NgspiceError.
NgspiceOutput read_cell_deck(const CellLogic& logic, const SimSetup& setup, const std::filesystem::path& folder);

CellModel characterise_cell(const CellLogic& logic, double area_um2, const SimSetup& setup,
                            const std::filesystem::path& folder);

}  // namespace rungclamp
