#pragma once

#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "benches/second_check.h"
#include "characterise/liberty.h"

namespace rungclamp {

class StepCheckError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// One table entry or pin capacitance of a cell, as characterised with the
// fine steps (reference) and with the steps that follow the point. Delays and
// transitions are in ns, energies in pJ and capacitances in pF, as in CellModel.
struct EntryMove {
  std::string where;  // "X cell_rise from A when !B&SLEEP_B [6][0]"
  FigureKind kind = FigureKind::delay;
  double reference = 0;
  double following = 0;

  // A delay or transition may move by less than 1% or less than 0.5 ps, an
  // energy or capacitance by less than 1%.
  bool miss() const;
};

// Every table entry of every arc and power group, and every pin capacitance,
// of two models of one cell. Throws StepCheckError when the two differ in
// pins, arcs, groups or table shapes.
std::vector<EntryMove> compare_models(const CellModel& reference, const CellModel& following);

// Prints each miss under prefix and a count; returns the number of misses.
std::size_t report_moves(const std::string& prefix, const std::vector<EntryMove>& moves, std::ostream& out);

}  // namespace rungclamp
