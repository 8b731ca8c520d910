#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/corners.h"
#include "characterise/logic.h"

namespace rungclamp {

class LibertyError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// A 7 x 7 style table in Liberty units: index_1 is the input slew in ns,
// index_2 the load in pF, values[i][j] at (index_1[i], index_2[j]).
// A table with one load (disable arcs, whose output is held) has index_2 of
// size one.
struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<std::vector<double>> values;

  // Throws LibertyError when the shape does not match the indices.
  void check(const std::string& what) const;
};

struct TimingArc {
  std::string related_pin;
  ArcType type = ArcType::combinational;
  bool positive = true;
  std::string when;
  // Delay tables in ns; transition tables in ns from 20% to 80%. A table the
  // arc does not have stays empty (an enable to low has only cell_fall and
  // fall_transition, a disable from low only cell_rise).
  std::optional<Table> cell_rise;
  std::optional<Table> cell_fall;
  std::optional<Table> rise_transition;
  std::optional<Table> fall_transition;
};

// Internal energy in pJ per output edge, supply energy less leakage and the
// load's C V^2 where the supply charges it
struct InternalPower {
  std::string related_pin;
  std::string when;
  std::optional<Table> rise_power;
  std::optional<Table> fall_power;
};

struct PinModel {
  std::string name;
  bool output = false;
  // pF; for a three-state output, with the driver off
  double capacitance = 0;
  double rise_capacitance = 0;
  double fall_capacitance = 0;
  std::string function;     // outputs
  std::string three_state;  // outputs that float, else empty
  bool switch_pin = false;  // drives a footer or a header
  std::vector<TimingArc> timing;       // outputs
  std::vector<InternalPower> power;    // outputs
};

struct LeakageState {
  std::string when;
  double power_nw = 0;
};

struct CellModel {
  std::string name;
  double area_um2 = 0;
  // the footer's sleep pin and virtual ground, empty for a cell with none
  std::string switch_pin;
  std::string virtual_ground;
  // the header's, likewise
  std::string header_pin;
  std::string virtual_power;
  std::vector<PinModel> pins;  // inputs in port order, then outputs
  std::vector<LeakageState> leakage;

  const PinModel& pin(const std::string& name) const;
};

// A whole library at one corner, with its header
struct LibraryModel {
  std::string name;  // rung_clamp__tt
  Corner corner;
  std::vector<CellModel> cells;
};

// The Liberty text. Throws LibertyError for a table of the wrong shape, a pin
// with no name or an output with no function, so nothing partial is written.
// It also throws for a nan or inf, and for a delay table without the
// transition table of the same edge or the other way round, which OpenSTA
// reads with a warning.
std::string write_liberty(const LibraryModel& library);

// Ten significant figures. Throws LibertyError naming `what` for nan or inf,
// so neither ever reaches a library or a model.
std::string liberty_number(double value, const std::string& what);

// The largest load at which the transition of a table stays within max_slew
// for every input slew, interpolated between the loads of the grid: the
// table's largest load when no row reaches max_slew, and its smallest when a
// row is past it there already.
double load_within_slew(const Table& transition, double max_slew);

// Writes the text to a temporary file beside `path` and renames it, so a
// reader never sees part of a library.
void write_file_atomically(const std::string& path, const std::string& text);

}  // namespace rungclamp
