#pragma once

#include <vector>

#include "characterise/liberty.h"

namespace rungclamp::test_support {

// Made-up test data in the shape of rc_invf_1 at tt. No figure here is a
// measurement: each table is base + slope_slew * slew + slope_load * load, so
// every entry is distinct and easy to work out by hand.

inline const std::vector<double> test_slews{0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5};        // ns
inline const std::vector<double> test_loads{0.0005, 0.0012, 0.0027, 0.0062, 0.0142, 0.0329, 0.076};  // pF

inline Table plane(const std::vector<double>& slews, const std::vector<double>& loads, double base,
                   double slope_slew, double slope_load) {
  Table table{slews, loads, {}};
  for (double slew : slews) {
    std::vector<double> row;
    for (double load : loads) row.push_back(base + slope_slew * slew + slope_load * load);
    table.values.push_back(row);
  }
  return table;
}

inline Table grid_table(double base, double slope_slew = 0.5, double slope_load = 4.0) {
  return plane(test_slews, test_loads, base, slope_slew, slope_load);
}

// A held output: one load
inline Table one_load_table(double base, double slope_slew = 0.25) {
  return plane(test_slews, {0.005}, base, slope_slew, 0);
}

inline Table small_table(double base) { return plane({0.02, 0.4}, {0.001, 0.02}, base, 0.1, 1.0); }

inline CellModel invf_model() {
  CellModel cell;
  cell.name = "rc_invf_1";
  cell.area_um2 = 11.2608;
  cell.switch_pin = "SLEEP_B";
  cell.virtual_ground = "vgndv";

  PinModel a{"A", false, 0.0023, 0.0024, 0.0022, "", "", false, {}, {}};
  PinModel sleep{"SLEEP_B", false, 0.0036, 0.0037, 0.0035, "", "", true, {}, {}};
  PinModel y{"Y", true, 0.0015, 0.0016, 0.0014, "!A", "!SLEEP_B & A", false, {}, {}};

  TimingArc awake{"A", ArcType::combinational, false, "SLEEP_B", {}, {}, {}, {}};
  awake.cell_rise = grid_table(0.06);
  awake.cell_fall = grid_table(0.03);
  awake.rise_transition = grid_table(0.05, 0.6, 6.0);
  awake.fall_transition = grid_table(0.02, 0.4, 3.0);

  TimingArc a_enable{"A", ArcType::three_state_enable, false, "!SLEEP_B", {}, {}, {}, {}};
  a_enable.cell_rise = grid_table(0.07);
  a_enable.rise_transition = grid_table(0.055, 0.6, 6.0);

  TimingArc a_disable{"A", ArcType::three_state_disable, true, "!SLEEP_B", {}, {}, {}, {}};
  a_disable.cell_fall = one_load_table(0.04);
  a_disable.fall_transition = one_load_table(0.03);

  TimingArc wake{"SLEEP_B", ArcType::three_state_enable, true, "A", {}, {}, {}, {}};
  wake.cell_fall = grid_table(0.045);
  wake.fall_transition = grid_table(0.025, 0.4, 3.0);

  TimingArc sleep_disable{"SLEEP_B", ArcType::three_state_disable, false, "A", {}, {}, {}, {}};
  sleep_disable.cell_rise = one_load_table(0.035);
  sleep_disable.rise_transition = one_load_table(0.02);

  y.timing = {awake, a_enable, a_disable, wake, sleep_disable};

  InternalPower from_a{"A", "SLEEP_B", grid_table(0.004, 0.002, 0.1), grid_table(0.003, 0.002, 0.1)};
  InternalPower from_sleep{"SLEEP_B", "A", small_table(0.002), small_table(-0.001)};
  y.power = {from_a, from_sleep};

  cell.pins = {a, sleep, y};
  cell.leakage = {{"!A&SLEEP_B", 0.012}, {"A&SLEEP_B", 0.0041}, {"!A&!SLEEP_B", 0.0105}, {"A&!SLEEP_B", 0.0009}};
  return cell;
}

inline LibraryModel invf_library() {
  LibraryModel library;
  library.name = "rung_clamp__tt";
  library.corner.name = "tt";
  library.corner.process = "tt";
  library.corner.vdd = 1.8;
  library.corner.temp = 25;
  library.cells = {invf_model()};
  return library;
}

}  // namespace rungclamp::test_support
