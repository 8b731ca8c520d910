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
#include "characterise/liberty.h"
#include "characterise/logic.h"
#include "characterise/ngspice.h"
#include "spice/spice.h"

namespace rungclamp {

class SecondCheckError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

enum class FigureKind { delay, transition, energy, capacitance };

// One figure of a cell, from the characteriser and from the second deck, in
// s, J or F
struct FigurePair {
  std::string name;
  FigureKind kind = FigureKind::delay;
  std::optional<double> characterised;
  std::optional<double> second;
};

// Agreement with the second deck's value: a delay within 5% or 2 ps, a
// transition within 10% or 3 ps, an energy within 15% or 0.1 fJ and a
// capacitance within 10%. A missing or non-finite value never agrees.
bool figures_agree(const FigurePair& pair);

// The names and kinds of every compared figure of the footed inverter, in print order
const std::vector<std::pair<std::string, FigureKind>>& second_check_figures();

// Each listed figure with what the two maps hold of it; the first form lists
// the footed inverter's
std::vector<FigurePair> pair_figures(const std::map<std::string, double>& characterised,
                                     const std::map<std::string, double>& second);
std::vector<FigurePair> pair_figures(const std::vector<std::pair<std::string, FigureKind>>& listed,
                                     const std::map<std::string, double>& characterised,
                                     const std::map<std::string, double>& second);

// Prints one line per figure and returns how many disagree or are missing
std::size_t compare_figures(const std::string& prefix, const std::vector<FigurePair>& figures, std::ostream& out);

// The figures that a cell model holds at its single grid point
std::map<std::string, double> characterised_figures(const CellModel& model);

// Columns that ngspice's wrdata writes with wr_singlescale and wr_vecnames.
// Throws SecondCheckError for no header, a row of another width, a token that
// is not a number, time going back, fewer than two rows or a missing column.
struct Waveform {
  std::vector<std::string> names;
  std::vector<std::vector<double>> columns;

  const std::vector<double>& column(const std::string& name) const;
};
Waveform parse_waveform(const std::string& text, const std::string& source);

// Linear between samples. Each throws SecondCheckError outside the samples.
double value_at(const std::vector<double>& time, const std::vector<double>& values, double at);
double integral(const std::vector<double>& time, const std::vector<double>& values, double from, double to);
double first_crossing(const std::vector<double>& time, const std::vector<double>& values, double level, double from);

// Where the magnitude of a holding source's current, after the edge at
// `edge`, last falls under 90% (start) and 10% (off) of its magnitude at the
// edge. Throws SecondCheckError when it never falls under either or ends
// above 10%.
struct HeldRelease {
  double start = 0;
  double off = 0;
};
HeldRelease held_release(const std::vector<double>& time, const std::vector<double>& current, double edge);

// The second deck of a footed inverter: the disable arcs against a held Y, the
// enable and disable energies, and Y's capacitance with the driver off
std::string second_check_deck(const SpiceSubckt& subckt, const std::string& header, const std::string& netlist,
                              double vdd);

// Characterises the footed inverter or the MUX2 at 53 ps and 7.1 fF, runs
// the cell's second deck in its own folder and prints each figure of both.
// Returns true when all agree, and false with the figure shown missing when
// the characteriser lacks one. Throws on a cell of other pins or logic, a
// missing netlist, a failed run or a figure the second deck lacks.
// The cell's subcircuit in the netlist and the characteriser's tables of it at
// one grid point (53 ps, 7.1 fF), run in folder/characterise. Throws
// SecondCheckError for a missing netlist or subcircuit.
struct OnePoint {
  SpiceNetlist spice;
  SimSetup setup;
  CellModel model;
  const SpiceSubckt& subckt() const;
};
OnePoint characterise_one_point(const CellLogic& logic, const Corner& corner, const std::string& netlist,
                                const std::filesystem::path& folder);

bool run_second_check(const CellLogic& logic, const Corner& corner, const std::string& netlist,
                      const std::filesystem::path& folder, std::ostream& out);

// The MUX2 with footer and header (rc_mux2fh_1): X = S ? A1 : A0 while
// SLEEP_B is high, floating in every state asleep, SLEEP and SLEEP_B a legal
// pair. Its figures are the pair's wake-up and sleep edges in two data
// states, one for each rail, their energies, and X's capacitance with the
// driver off, the largest state of each edge.
bool is_mux2_with_pair(const CellLogic& logic);
const std::vector<std::pair<std::string, FigureKind>>& second_check_mux2_figures();
std::map<std::string, double> characterised_mux2_figures(const CellModel& model);
// Every edge and every capacitance swing is a separate instance in one
// transient. The wake-ups start from an initial condition on X, and X's
// charge is taken over ramps of an ideal source.
std::string second_check_mux2_deck(const SpiceSubckt& subckt, const std::string& header, const std::string& netlist,
                                   double vdd);
std::map<std::string, double> read_second_mux2(const Waveform& wave, double vdd);
bool run_mux2_second_check(const CellLogic& logic, const Corner& corner, const std::string& netlist,
                           const std::filesystem::path& folder, std::ostream& out);

}  // namespace rungclamp
