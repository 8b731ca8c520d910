#include "cells/rc_xor2f_1.h"

#include "devices/mos.h"

// rc_xor2f_1: NOR2 and AOI21 with one footer (layout in progress)

namespace rungclamp {

Cell make_rc_xor2f_1(const Kit& kit) {
  const RowTemplate& row = kit.row();
  Cell cell("rc_xor2f_1", 12 * row.site_width, row.height);
  row_rails(cell, kit);
  row_wells(cell, kit, 1015, 1355);
  cell.add(Layer::Boundary, cell.bounds());
  return cell;
}

CellLogic rc_xor2f_1_logic() {
  CellLogic logic;
  logic.name = "rc_xor2f_1";
  logic.inputs = {"A", "B", "SLEEP_B"};
  logic.outputs = {{"X", Expression::parse("A ^ B"), Expression::parse("!SLEEP_B")}};
  logic.switch_pin = "SLEEP_B";
  logic.virtual_ground = "vgndv";
  return logic;
}

}  // namespace rungclamp
