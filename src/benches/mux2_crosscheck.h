#pragma once

// Second simulation of one Rule 1 state of bench mux2_leak from the devices across its supply cut

#include <array>
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "benches/mux2_leak.h"
#include "characterise/corners.h"
#include "characterise/ngspice.h"
#include "spice/spice.h"

namespace rungclamp {

// Each compared figure must lie within this fraction of the second one
inline constexpr double mux2_crosscheck_tolerance = 0.05;

// Both above 0 and within the tolerance, both edges included
bool mux2_figures_agree(double bench, double second);

// Node voltages of one bench instance by lowercase node name, ports included
using NodeVoltages = std::map<std::string, double>;

// The voltages the bench printed for instance x<version>_<state> of cell,
// with its ports at the levels the bench drives them to. A missing node throws.
NodeVoltages instance_voltages(const NgspiceOutput& output, const SpiceSubckt& cell, const std::string& version,
                               const Mux2State& state, double vdd);

// A device with a terminal on the supply side of the cut and one off it. The
// terminals are drain, gate, source and body.
struct CutDevice {
  const SpiceDevice* device = nullptr;
  std::array<double, 4> volts{};
  std::array<bool, 4> supply_side{};
  bool header = false;
};

// The supply side starts as VPWR and VPB and takes in every node that a short
// (a resistor, or a header where headers_shorted) or an on device joins to it.
// A device is on when its gate overdrives its channel by more than vdd / 2.
// Every device whose channel crosses the cut must be off by a margin (under
// vdd / 4 of overdrive), so its current does not hang on the last digits of
// a node voltage; one that is not, a data or ground port on the supply side,
// and a device of another kind throw. The current out of the cut's supply
// side is then what VPWR and VPB give the cell.
std::vector<CutDevice> supply_cut(const SpiceSubckt& cell, const NodeVoltages& volts, double vdd, bool headers_shorted);

// A deck with each cut device on four sources of its own, printing as
// <prefix>_<index>_<terminal> the current in pA that each supply-side
// terminal takes
std::string cut_elements(const std::vector<CutDevice>& cut, const std::string& prefix);
std::string cut_print(const std::vector<CutDevice>& cut, const std::string& prefix);

struct CutCurrents {
  double supply_pa = 0;
  double header_channel_pa = 0;  // into the headers' VPWR terminals
  double header_body_pa = 0;     // into the headers' bodies
};
CutCurrents cut_currents(const NgspiceOutput& output, const std::vector<CutDevice>& cut, const std::string& prefix);

struct Mux2CrosscheckOptions {
  std::string run;        // the bench's corner folder: command.log, and the run in rc_mux2fh_1/
  std::string bench_log;  // default run/command.log
  std::string netlist;
  std::string kit_netlist;
  std::string limits;
  std::string corner;
  std::string state;
  std::string out;
};

// Compares the cell's supply current with its header, the header's channel
// and body currents and the supply current with the header shorted, in one
// Rule 1 state, and mux2_1 in its worst state, with the second deck. Returns
// true when every figure lies within the tolerance. A run of other netlists
// or another corner, a bench log whose figures disagree with the run's
// states, and a missing input throw.
bool run_mux2_crosscheck(const Mux2CrosscheckOptions& options, std::ostream& out);

}  // namespace rungclamp
