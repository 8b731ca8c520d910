#include "cells/rc_mux2fh_1.h"

#include "devices/mos.h"

namespace rungclamp {

Cell make_rc_mux2fh_1(const Kit& kit) {
  const RowTemplate& row = kit.row();
  Cell cell("rc_mux2fh_1", 18 * row.site_width, row.height);
  row_rails(cell, kit);
  row_wells(cell, kit, 1015, 1355);
  cell.add(Layer::Boundary, cell.bounds());
  return cell;
}

CellLogic rc_mux2fh_1_logic() {
  CellLogic logic;
  logic.name = "rc_mux2fh_1";
  logic.inputs = {"A0", "A1", "S", "SLEEP", "SLEEP_B"};
  logic.outputs = {{"X", Expression::parse("(S & A1) | (!S & A0)"), Expression::parse("!SLEEP_B")}};
  logic.switch_pin = "SLEEP_B";
  logic.virtual_ground = "vgndv";
  logic.header_pin = "SLEEP";
  logic.virtual_power = "vpwrv";
  logic.legal = Expression::parse("SLEEP ^ SLEEP_B");
  return logic;
}

}  // namespace rungclamp
