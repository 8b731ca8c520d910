#pragma once

// Second simulation of one leakage bench state from the cell's bare devices

#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/corners.h"
#include "characterise/ngspice.h"
#include "spice/spice.h"

namespace rungclamp {

class CrosscheckError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// bench / second must lie within [1 / factor, factor], both edges included
constexpr double crosscheck_factor = 1.5;

enum class BenchMode { sleep, awake, kit };

// One state as bench leakage printed it. The state is a word such as sleep_a1,
// awake_a1 or kit_a0. A sleep or awake state is instance x<cell>_<state>, and
// kit_a0 is the kit cell's instance x<kit>_a0.
struct BenchState {
  std::string cell;
  std::string kit;  // as the bench names it, such as inv_1
  std::string state;
  BenchMode mode = BenchMode::sleep;
  double vdd = 0;
  double temp = 0;
  double leakage_pw = 0;
  double output_v = 0;          // asleep only
  double virtual_ground_v = 0;  // asleep only
};

// The bench names a kit cell without its library, so sky130_fd_sc_hd__inv_1 is inv_1
std::string bench_name(const std::string& kit_cell);

// Reads the bench's run.log. A missing file, a garbled log or a missing
// figure, temperature or voltage throws, and so does any summary line that
// check_bench_summary or check_kit_summary rejects, for any cell in the log.
BenchState read_bench_state(const std::string& log_path, const std::string& cell, const std::string& kit_cell,
                            const std::string& state);
BenchState bench_state_from_text(const std::string& text, const std::string& source, const std::string& cell,
                                 const std::string& kit_cell, const std::string& state);

// The one temperature an ngspice log says its analysis ran at. None, two or
// a garbled one throw.
double analysis_temperature(const std::string& text, const std::string& source);

// The worst and mean lines of a cell's sleep or awake states against the
// states printed beside them. Throws when a line is missing or disagrees.
void check_bench_summary(const NgspiceOutput& output, const std::string& cell, const std::string& mode);

// The kit cell's worst line against its printed states, and the three ratio
// lines against the printed states of both cells. The kit cell must have
// exactly the cell's input states. The bench prints each ratio once for every
// cell in the log, so with several cells one of the values must agree. Throws
// when a line is missing, printed too few or too many times, or disagrees.
void check_kit_summary(const NgspiceOutput& output, const std::string& cell, const std::string& kit_cell);

struct Junction {
  std::string device;
  std::string terminal;  // drain or source
  std::string node;
  double area_um2 = 0;
  double perimeter_um = 0;  // without the gate edge
  std::string model;         // of the device, whose own junction model is used
  double width_um = 0;
  double length_um = 0;
};

// Devices whose gate is SLEEP_B, each between VGND and vgndv
std::vector<const SpiceDevice*> footer_devices(const SpiceSubckt& cell);

// n diffusions of nfets on any of nodes, with the gate edge taken off the
// perimeter because the kit's MOS models count it separately (permod = 1)
std::vector<Junction> n_junctions(const SpiceSubckt& cell, const std::vector<std::string>& nodes);

// pfets with one terminal on VPWR
std::vector<const SpiceDevice*> pullup_devices(const SpiceSubckt& cell);

// nfets between Y and VGND. Any other nfet throws.
std::vector<const SpiceDevice*> pulldown_devices(const SpiceSubckt& cell);

// A deck of bare devices and junctions, each on its own source, and the
// figure under which the deck prints the current out of that source (A)
struct SecondElement {
  std::string label;
  std::string figure;
};

struct SecondDeck {
  std::string text;
  std::vector<SecondElement> elements;
};

// Footer fingers with w and l only, drain at the found vgndv and the rest at
// 0, and the area and sidewall of every n diffusion on Y and vgndv at its
// node's voltage. A junction is its device's own model with every terminal
// but the body at the node, less the same device with no diffusion. The twin
// also takes off the junction along the gate edge, which each footer finger
// keeps in its own element. The logic nfet has no element of its own, so its
// two gate-edge junctions are left out. In a one-off measurement at ss they
// came to 0.11 pW beside the deck's 6.03 pW.
SecondDeck sleep_deck(const SpiceSubckt& cell, const Corner& corner, const BenchState& state);

// Pull-up pfets with w and l only, gate, source and body at vdd, drain at 0
SecondDeck awake_deck(const SpiceSubckt& cell, const Corner& corner);

// The kit cell with every input at 0, which turns each nfet off and each pfet
// on, so Y sits at vdd. Pull-down nfets with w and l only and vdd across, and
// the n junction of each on Y at vdd as in the sleep deck. The pfets and their
// p diffusions on Y have nothing across them and are left out.
SecondDeck kit_deck(const SpiceSubckt& kit, const Corner& corner, const BenchState& state);

// Current of each element in deck order. A missing figure throws.
std::vector<double> element_currents(const NgspiceOutput& output, const SecondDeck& deck);
double total_current(const std::vector<double>& currents);

struct Comparison {
  double bench_pw = 0;
  double second_pw = 0;
  double ratio = 0;  // bench / second
  bool within = false;
};

// Throws unless both figures are finite and above zero
Comparison compare_leakage(double bench_pw, double second_pw);

struct CrosscheckOptions {
  std::string bench_log;
  // the netlists the bench ran, whose cell and kit cell must equal netlist's and kit_netlist's
  std::string bench_netlist;
  std::string netlist;
  std::string kit_netlist;
  std::string limits;
  std::string corner;
  std::string state;
  std::string out;
};

// Runs the second deck and prints both figures and their ratio. Returns true
// within the factor. Any missing input or failed run throws.
bool run_crosscheck(const CrosscheckOptions& options, std::ostream& out);

}  // namespace rungclamp
