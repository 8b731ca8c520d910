#pragma once

#include "support/invf_model.h"

namespace rungclamp::test_support {

// Made-up test data in the shape of rc_mux2fh_1, with a footer and a header
// on one legal pair. As in invf_model, no figure is a measurement. Only two
// data states have their wake-up and sleep arcs, one to each rail.
inline CellModel mux2fh_model() {
  CellModel cell;
  cell.name = "rc_mux2fh_1";
  cell.area_um2 = 22.5216;
  cell.switch_pin = "SLEEP_B";
  cell.virtual_ground = "vgndv";
  cell.header_pin = "SLEEP";
  cell.virtual_power = "vpwrv";

  PinModel a0{"A0", false, 0.0017, 0.0018, 0.0016, "", "", false, {}, {}};
  PinModel a1{"A1", false, 0.0019, 0.002, 0.0018, "", "", false, {}, {}};
  PinModel s{"S", false, 0.0031, 0.0032, 0.003, "", "", false, {}, {}};
  PinModel sleep{"SLEEP", false, 0.0041, 0.0042, 0.004, "", "", true, {}, {}};
  PinModel sleep_b{"SLEEP_B", false, 0.0033, 0.0034, 0.0032, "", "", true, {}, {}};
  PinModel x{"X", true, 0.0052, 0.0053, 0.0051, "(S & A1) | (!S & A0)", "!SLEEP_B", false, {}, {}};

  TimingArc from_a1{"A1", ArcType::combinational, true, "S&!SLEEP&SLEEP_B", {}, {}, {}, {}};
  from_a1.cell_rise = grid_table(0.08);
  from_a1.cell_fall = grid_table(0.07);
  from_a1.rise_transition = grid_table(0.05, 0.6, 6.0);
  from_a1.fall_transition = grid_table(0.03, 0.4, 3.0);

  // A0 = 1, A1 = 0, S = 0 wakes X to 1, and A0 = 0, A1 = 1, S = 0 to 0
  TimingArc wake_high{"SLEEP_B", ArcType::three_state_enable, true, "A0&!A1&!S", {}, {}, {}, {}};
  wake_high.cell_rise = grid_table(0.11);
  wake_high.rise_transition = grid_table(0.06, 0.6, 6.0);
  TimingArc sleep_high{"SLEEP_B", ArcType::three_state_disable, false, "A0&!A1&!S", {}, {}, {}, {}};
  sleep_high.cell_fall = one_load_table(0.045);
  sleep_high.fall_transition = one_load_table(0.025);
  TimingArc wake_low{"SLEEP_B", ArcType::three_state_enable, true, "!A0&A1&!S", {}, {}, {}, {}};
  wake_low.cell_fall = grid_table(0.095);
  wake_low.fall_transition = grid_table(0.035, 0.4, 3.0);
  TimingArc sleep_low{"SLEEP_B", ArcType::three_state_disable, false, "!A0&A1&!S", {}, {}, {}, {}};
  sleep_low.cell_rise = one_load_table(0.04);
  sleep_low.rise_transition = one_load_table(0.02);
  x.timing = {from_a1, wake_high, sleep_high, wake_low, sleep_low};

  InternalPower power_a1{"A1", "S&!SLEEP&SLEEP_B", grid_table(0.005, 0.002, 0.1), grid_table(0.004, 0.002, 0.1)};
  InternalPower power_high{"SLEEP_B", "A0&!A1&!S", small_table(0.012), small_table(0.003)};
  InternalPower power_low{"SLEEP_B", "!A0&A1&!S", small_table(0.004), small_table(0.011)};
  x.power = {power_a1, power_high, power_low};

  cell.pins = {a0, a1, s, sleep, sleep_b, x};
  cell.leakage = {{"A0&!A1&!S&!SLEEP&SLEEP_B", 0.021}, {"A0&!A1&!S&SLEEP&!SLEEP_B", 0.0032}};
  return cell;
}

inline LibraryModel mux2fh_library() {
  LibraryModel library = invf_library();
  library.cells = {mux2fh_model()};
  return library;
}

}  // namespace rungclamp::test_support
