#pragma once

#include <filesystem>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/corners.h"
#include "characterise/liberty_read.h"
#include "characterise/logic.h"
#include "characterise/ngspice.h"
#include "spice/spice.h"

namespace rungclamp {

class HeldStateError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// An input edge as written on the command line: the moving pin, rise or
// fall, then every other input at 0 or 1 ("B fall A=1 SLEEP_B=1"). The
// partner of a pin of a pair moves the other way and is not named.
struct HeldEdge {
  std::string pin;
  bool rises = true;
  State side;
};

// Throws HeldStateError for a malformed token, an unknown or repeated input,
// a missing side input, or the moving pin or its partner among the side.
HeldEdge parse_held_edge(const CellLogic& logic, const std::string& text);

// The edge as written back, with the side inputs in port order
std::string edge_label(const CellLogic& logic, const HeldEdge& edge);

// One output that an edge moves, and the `when` of the Liberty timing group
// that holds its toggle
struct HeldArc {
  std::string label;
  Toggle toggle;
  std::string when;
};

// Every output the edge moves. Throws HeldStateError when it moves none or
// leaves one floating.
std::vector<HeldArc> held_arcs(const CellLogic& logic, const std::string& edge_text);

// Liberty's tables of the arc: cell_rise and rise_transition where the
// output rises, else cell_fall and fall_transition
std::string delay_table(const HeldArc& arc);
std::string transition_table(const HeldArc& arc);

struct HeldPoint {
  double slew_ps = 0;
  double load_ff = 0;
};

// The deck for every arc at one corner. Each arc runs a transient of its own
// from the operating point of the inputs before its edge, which ramps at
// 1000 ps over slew / 0.6, with a lumped load on the output. The netlist is
// included as cell_netlist_name. Throws HeldStateError for a port that is
// neither a supply nor a pin of the logic, or a pin that is no port.
std::string held_state_deck(const CellLogic& logic, const SpiceSubckt& subckt, const std::vector<HeldArc>& arcs,
                            const std::string& header, double vdd, const HeldPoint& point);

// Delay from the input's 50% to the output's, and transition from 20% to
// 80%, in s
struct HeldMeasure {
  double delay = 0;
  double transition = 0;
};

// Throws HeldStateError naming the arc for a missing measure or an output
// that is not within 10% of its rail at the end of its window.
std::vector<HeldMeasure> read_held_state(const std::vector<HeldArc>& arcs, const NgspiceOutput& output, double vdd);

// Within 5% of the simulated value or 2 ps. A non-finite value never agrees.
bool held_agree(double library, double simulated);

// Prints "PREFIX: NAME: library L ps, held state H ps (+P%)" with
// ", outside 5% or 2 ps" on a miss, and returns whether the two agree
bool report_held_figure(const std::string& prefix, const std::string& name, double library, double simulated,
                        std::ostream& out);

// Throws HeldStateError unless nom_voltage and nom_temperature are the corner's
void check_library_corner(const LibertyGroup& library, const Corner& corner);

struct HeldStateRun {
  CellLogic logic;
  Corner corner;
  std::string netlist;
  std::string liberty;
  HeldPoint point;
  std::vector<std::string> edges;
  std::filesystem::path folder;
};

// Reads every edge and its Liberty entries first, so a bad edge, library or
// netlist writes nothing, then runs the deck in folder and prints two lines
// per arc. Returns true when every figure agrees.
bool run_held_state(const HeldStateRun& run, std::ostream& out);

}  // namespace rungclamp
