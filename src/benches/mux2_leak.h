#pragma once

// Bench mux2_leak: rc_mux2fh_1 asleep against mux2_1 and against its own header shorted

#include <filesystem>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/corners.h"
#include "characterise/ngspice.h"
#include "spice/spice.h"

namespace rungclamp {

class Mux2Error : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

inline constexpr const char* mux2_cell = "rc_mux2fh_1";
inline constexpr const char* mux2_kit = "sky130_fd_sc_hd__mux2_1";

struct Mux2State {
  bool a0 = false;
  bool a1 = false;
  bool s = false;

  // as bench leakage names its states, a01a10s1 for A0 1, A1 0, S 1
  std::string name() const;
  // "A0 1, A1 0, S 1"
  std::string label() const;
  // Rule 1 puts the A1 inverter's pull-up and the A0 inverter's pull-down on
  // the same node through an off transmission gate
  bool rule_one() const { return a0 && !a1; }
};

// All eight, counted up with A0 as the high bit
std::vector<Mux2State> mux2_states();
std::vector<Mux2State> rule_one_states();
// Throws Mux2Error for a name that is none of the eight
Mux2State mux2_state(const std::string& name);

// The header fingers: every pfet gated by SLEEP, each from VPWR to one shared
// virtual supply (rail) with its body on VPB
struct Headers {
  std::vector<const SpiceDevice*> devices;
  std::string rail;
};

// Throws Mux2Error when the cell has no header or one placed otherwise
Headers find_headers(const SpiceSubckt& cell);

// The cell renamed, with its headers taken out and its virtual supply tied to
// VPWR by the one 0 V source vheader_short, the reference of the header cut.
// Throws Mux2Error when the cell has no header.
std::string short_header(const std::string& netlist_path, const std::string& cell, const std::string& renamed);

// The cell renamed, with every header's VPWR terminal fed through the 0 V
// source vheader_channel and its body through vheader_body, so a deck reads
// the two currents apart. The copy draws the same currents as the cell.
std::string probe_headers(const std::string& netlist_path, const std::string& cell, const std::string& renamed);

// Copies that a run keeps in its folder and its deck includes
inline constexpr const char* mux2_cell_file = "cell.spice";
inline constexpr const char* mux2_kit_file = "kit.spice";
inline constexpr const char* mux2_shorted_file = "shorted.spice";
inline constexpr const char* mux2_probed_file = "probed.spice";

// One operating point of rc_mux2fh_1 asleep in every state (instances
// xsleep_<state>), mux2_1 in every state (xkit_<state>), and in the Rule 1
// states the header-shorted copy (xshorted_<state>) and the probed copy
// (xprobed_<state>). Each instance has its own VPWR and VPB sources. The deck
// prints the node voltages of the sleep, kit and shorted instances for the
// second simulation. `header` holds the model and corner lines. Throws
// Mux2Error when a cell lacks one of its ports.
std::string mux2_leak_deck(const std::string& header, const std::string& title, const SpiceSubckt& cell,
                           const SpiceSubckt& kit, const Headers& headers);

struct StateCurrent {
  Mux2State state;
  double pa = 0;
};

struct RuleOneCurrents {
  Mux2State state;
  double sleep_pa = 0;
  double shorted_pa = 0;
  double header_channel_pa = 0;
  double header_body_pa = 0;
  double rail_v = 0;

  double cut_ratio() const { return sleep_pa / shorted_pa; }
  // what the rest of the cell draws from VPWR and VPB
  double rest_pa() const { return sleep_pa - header_channel_pa - header_body_pa; }
};

struct Mux2Leakage {
  std::vector<StateCurrent> sleep;
  std::vector<StateCurrent> kit;
  std::vector<RuleOneCurrents> rule_one;

  // The largest current, the first of equals. Throws Mux2Error on none.
  const StateCurrent& worst_sleep() const;
  const StateCurrent& worst_kit() const;
  // The Rule 1 state of the largest ratio to its shorted copy
  const RuleOneCurrents& worst_cut() const;

  double leakage_kit_ratio() const { return worst_sleep().pa / worst_kit().pa; }
  double header_cut_ratio() const { return worst_cut().cut_ratio(); }
};

// Reads what a mux2_leak_deck run printed. A missing or repeated figure, a
// vdd other than the one given, a current that is not above 0 (the shorted
// Rule 1 current included), and a probed copy that draws other than the cell
// throw.
Mux2Leakage read_mux2_leakage(const NgspiceOutput& output, double vdd);

// Findings when a figure is past the max of its row at this corner
std::vector<std::string> mux2_findings(const Mux2Leakage& leakage, const SpecRow& kit_row, const SpecRow& cut_row,
                                       const std::string& corner);

// Every state, the worst of each cell, the Rule 1 states with the header's
// share, and the figures for signoff
void report_mux2_leakage(std::ostream& out, const std::string& corner, const Mux2Leakage& leakage);

struct Mux2Run {
  std::string netlist;      // holds rc_mux2fh_1
  std::string kit_netlist;  // holds sky130_fd_sc_hd__mux2_1
  std::string header;       // model and corner lines
  std::string corner;
  double vdd = 0;
  std::filesystem::path folder;
};

// Writes the four copies and the deck into the run's folder and runs it. A
// missing or garbled netlist, a cell without a header and a failed run throw.
Mux2Leakage run_mux2_leak(const Mux2Run& run, double* cpu_s = nullptr);

}  // namespace rungclamp
