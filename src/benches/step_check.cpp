#include "benches/step_check.h"

#include <cmath>
#include <sstream>

namespace rungclamp {

namespace {

constexpr double relative_move = 0.01;
constexpr double delay_move_ns = 0.5e-3;

void compare_tables(const std::string& where, FigureKind kind, const std::optional<Table>& reference,
                    const std::optional<Table>& following, std::vector<EntryMove>& moves) {
  if (reference.has_value() != following.has_value()) throw StepCheckError(where + ": a table only one model has");
  if (!reference) return;
  if (reference->values.size() != following->values.size()) throw StepCheckError(where + ": tables of different shapes");
  for (std::size_t i = 0; i < reference->values.size(); ++i) {
    if (reference->values[i].size() != following->values[i].size()) {
      throw StepCheckError(where + ": tables of different shapes");
    }
    for (std::size_t j = 0; j < reference->values[i].size(); ++j) {
      const std::string entry = where + " [" + std::to_string(i) + "][" + std::to_string(j) + "]";
      moves.push_back({entry, kind, reference->values[i][j], following->values[i][j]});
    }
  }
}

std::string arc_text(const std::string& pin, const std::string& table, const std::string& related,
                     const std::string& when) {
  return pin + " " + table + " from " + related + (when.empty() ? "" : " when " + when);
}

}  // namespace

bool EntryMove::miss() const {
  const double move = std::fabs(following - reference);
  const bool relative = move == 0 || move < relative_move * std::fabs(reference);
  if (kind == FigureKind::delay || kind == FigureKind::transition) return !relative && !(move < delay_move_ns);
  return !relative;
}

std::vector<EntryMove> compare_models(const CellModel& reference, const CellModel& following) {
  if (reference.name != following.name) throw StepCheckError(reference.name + " against " + following.name);
  if (reference.pins.size() != following.pins.size()) throw StepCheckError(reference.name + ": pins differ");
  std::vector<EntryMove> moves;
  for (std::size_t p = 0; p < reference.pins.size(); ++p) {
    const PinModel& a = reference.pins[p];
    const PinModel& b = following.pins[p];
    const std::string pin = reference.name + " " + a.name;
    if (a.name != b.name || a.timing.size() != b.timing.size() || a.power.size() != b.power.size()) {
      throw StepCheckError(pin + ": pins, arcs or power groups differ");
    }

    // an output's capacitance is taken with its driver off, so only a three-state one has any
    if (!a.output || !a.three_state.empty()) {
      moves.push_back({pin + " rise_capacitance", FigureKind::capacitance, a.rise_capacitance, b.rise_capacitance});
      moves.push_back({pin + " fall_capacitance", FigureKind::capacitance, a.fall_capacitance, b.fall_capacitance});
    }

    for (std::size_t t = 0; t < a.timing.size(); ++t) {
      const TimingArc& x = a.timing[t];
      const TimingArc& y = b.timing[t];
      if (x.related_pin != y.related_pin || x.type != y.type || x.when != y.when) {
        throw StepCheckError(pin + ": arc " + std::to_string(t) + " differs");
      }
      auto where = [&](const std::string& table) { return arc_text(pin, table, x.related_pin, x.when); };
      compare_tables(where("cell_rise"), FigureKind::delay, x.cell_rise, y.cell_rise, moves);
      compare_tables(where("cell_fall"), FigureKind::delay, x.cell_fall, y.cell_fall, moves);
      compare_tables(where("rise_transition"), FigureKind::transition, x.rise_transition, y.rise_transition, moves);
      compare_tables(where("fall_transition"), FigureKind::transition, x.fall_transition, y.fall_transition, moves);
    }
    for (std::size_t g = 0; g < a.power.size(); ++g) {
      const InternalPower& x = a.power[g];
      const InternalPower& y = b.power[g];
      if (x.related_pin != y.related_pin || x.when != y.when) {
        throw StepCheckError(pin + ": power group " + std::to_string(g) + " differs");
      }
      auto where = [&](const std::string& table) { return arc_text(pin, table, x.related_pin, x.when); };
      compare_tables(where("rise_power"), FigureKind::energy, x.rise_power, y.rise_power, moves);
      compare_tables(where("fall_power"), FigureKind::energy, x.fall_power, y.fall_power, moves);
    }
  }
  if (moves.empty()) throw StepCheckError(reference.name + ": no table entry to compare");
  return moves;
}

std::size_t report_moves(const std::string& prefix, const std::vector<EntryMove>& moves, std::ostream& out) {
  std::size_t misses = 0;
  for (const EntryMove& move : moves) {
    if (!move.miss()) continue;
    ++misses;
    // ns, pJ and pF printed as ps, fJ and fF
    const double scale = 1e3;
    const bool timing = move.kind == FigureKind::delay || move.kind == FigureKind::transition;
    const char* unit = timing ? "ps" : move.kind == FigureKind::energy ? "fJ" : "fF";
    std::ostringstream line;
    line.precision(4);
    line << prefix << "miss: " << move.where << ": " << move.reference * scale << " " << unit << " fine, "
         << move.following * scale << " " << unit << " following";
    if (move.reference != 0) line << " (" << (move.following / move.reference - 1) * 100 << "%)";
    out << line.str() << "\n";
  }
  out << prefix << misses << " of " << moves.size() << " entries moved by 1% or more"
      << " (delays and transitions also by 0.5 ps or more)\n";
  return misses;
}

}  // namespace rungclamp
