#include "cells/rc_invf_1.h"

#include "devices/mos.h"

// rc_invf_1: nine sites, footer and logic nfet on one n strip

namespace rungclamp {

namespace {

constexpr Coord cell_sites = 9;

constexpr Coord footer_length = 180;
constexpr Coord logic_n_length = 180;
constexpr Coord logic_p_length = 250;

// A poly licon must keep 0.19 um from the n strip and stay under the
// full-width psdm, so both gate contacts share this row.
constexpr Coord poly_cut_y = 1075;

}  // namespace

Cell make_rc_invf_1(const Kit& kit) {
  const RowTemplate& row = kit.row();
  Cell cell("rc_invf_1", cell_sites * row.site_width, row.height);

  row_rails(cell, kit);
  row_wells(cell, kit, 1015, 1355);

  // n strip: VGND F5 VGNDV F4 VGND F3 VGNDV F2 VGND F1 VGNDV logic Y. F1
  // keeps 0.415 um from the lvt gate across the shared region (Magic's
  // lvtn.3b), which also leaves room for A's contact above it.
  MosStack strip(290, ndiff_y0, ndiff_y1, {285, 280, 280, 280, 280, 415, 285},
                 {footer_length, footer_length, footer_length, footer_length, footer_length, logic_n_length});
  strip.draw(cell, ndiff_y0 - endcap, ndiff_y1);
  const int logic_gate = 5;

  // pfet pair: VPWR P1 Y P2 VPWR, P1 over the logic nfet
  const Coord p1_right = strip.gate_right(logic_gate);
  MosStack pair(p1_right - logic_p_length - 285, pdiff_y0, pdiff_y1, {285, 280, 285}, {logic_p_length, logic_p_length});
  pair.draw(cell, pdiff_y0, pdiff_y1 + endcap);

  // footer gates up to the SLEEP_B bar
  const Coord bar_y0 = ndiff_y1 + 75;
  const Coord bar_y1 = bar_y0 + 150;
  for (int gate = 0; gate < 5; ++gate) {
    cell.add(Layer::Poly, {strip.gate_left(gate), ndiff_y1, strip.gate_right(gate), bar_y1}, "SLEEP_B");
  }
  cell.add(Layer::Poly, {strip.gate_left(0), bar_y0, strip.gate_right(4), bar_y1}, "SLEEP_B");

  // A: logic gate up into P1 and a bar across to P2
  const Coord a_bar_y1 = pdiff_y0 - 75;
  const Coord a_bar_y0 = a_bar_y1 - 150;
  cell.add(Layer::Poly, {strip.gate_left(logic_gate), ndiff_y1, p1_right, a_bar_y1}, "A");
  cell.add(Layer::Poly, {pair.gate_left(0), a_bar_y0, pair.gate_right(1), a_bar_y1}, "A");
  cell.add(Layer::Poly, {pair.gate_left(0), a_bar_y1, pair.gate_right(0), pdiff_y0}, "A");
  cell.add(Layer::Poly, {pair.gate_left(1), a_bar_y0, pair.gate_right(1), pdiff_y0}, "A");

  Rect gate_n{strip.gate_left(logic_gate), ndiff_y0, strip.gate_right(logic_gate), ndiff_y1};
  cell.add(Layer::Lvtn, gate_n.grown(lvtn_over_gate));
  // The kit's hvtp band shrinks to the top of the cell, across its whole width,
  // so pfet_01v8 ends below it and flipped rows above meet a full band.
  cell.add(Layer::Hvtp, {0, row.height - kit.rule(Layer::Hvtp)->width, cell.width(), row.height});

  const Coord n_cut_y = 495;
  const Coord p_cut_y = 1650;

  // virtual ground: one licon per VGNDV region, joined on met1 through an
  // mcon just above it (the .mag cannot stack the two)
  const Coord v_cut_y = 410;
  const Coord v_mcon_y = 610;
  Coord strap_x0 = 0;
  Coord strap_x1 = 0;
  for (int region : {1, 3, 5}) {
    Coord x = strip.sd_left(region) + cut_to_gate;
    diff_contacts(cell, x, {v_cut_y});
    cell.add(Layer::Mcon, cut_at(x, v_mcon_y));
    cell.add(Layer::Li1, {x, v_cut_y - li1_over_cut, x + cut_size, v_mcon_y + cut_size});
    if (region == 1) strap_x0 = x - 60;
    strap_x1 = x + cut_size + 60;
  }
  cell.add(Layer::Met1, {strap_x0, v_mcon_y - 30, strap_x1, v_mcon_y + cut_size + 30});

  // footer sources to the VGND rail
  for (int region : {0, 2, 4}) {
    Coord x = region == 0 ? strip.sd_right(0) - cut_to_gate - cut_size : strip.sd_left(region) + cut_to_gate;
    diff_contacts(cell, x, {n_cut_y});
    cell.add(Layer::Li1, {x, -row.li1_rail_width / 2, x + cut_size, n_cut_y + cut_size + li1_over_cut}, "VGND");
  }

  // Y: n drain and shared p drain in one column, widened left to the pin track
  const Coord y_x = strip.sd_left(6) + cut_to_gate;
  diff_contacts(cell, y_x, {n_cut_y, p_cut_y});
  cell.add(Layer::Li1, {y_x, n_cut_y - li1_over_cut, y_x + cut_size, p_cut_y + cut_size + li1_over_cut}, "Y");
  const Coord y_track = row.track_x(7);
  cell.add(Layer::Li1, {y_x, row.track_y(3) - 170, y_track + 85, row.track_y(3) + 170}, "Y");
  cell.add_pin({"Y", Direction::Output, Use::Signal, Layer::Li1,
                {y_track - 85, row.track_y(3) - 170, y_track + 85, row.track_y(3) + 170}});

  // pfet sources to the VPWR rail
  const Coord vpwr_left = pair.sd_right(0) - cut_to_gate - cut_size;
  const Coord vpwr_right = pair.sd_left(2) + cut_to_gate;
  for (Coord x : {vpwr_left, vpwr_right}) {
    diff_contacts(cell, x, {p_cut_y});
    cell.add(Layer::Li1, {x, p_cut_y - li1_over_cut, x + cut_size, row.height}, "VPWR");
  }

  // A: contact on a pad left of the logic gate, over the wide VGNDV region,
  // on track 6
  const Coord a_x = row.track_x(6);
  cell.add(Layer::Poly, {a_x - 135, poly_cut_y - 80, a_x + 135, poly_cut_y + cut_size + 80}, "A");
  poly_contact(cell, a_x - cut_size / 2, poly_cut_y);
  cell.add(Layer::Li1, {a_x - cut_size / 2, poly_cut_y - li1_over_cut, a_x + cut_size / 2,
                        poly_cut_y + cut_size + li1_over_cut}, "A");
  cell.add_pin({"A", Direction::Input, Use::Signal, Layer::Li1,
                {a_x - 85, row.track_y(3) - 85, a_x + 85, row.track_y(3) + 85}});

  // SLEEP_B: pad on the footer bar, on track 2
  const Coord s_x = row.track_x(2);
  cell.add(Layer::Poly, {s_x - 165, bar_y0, s_x + 165, poly_cut_y + cut_size + 50}, "SLEEP_B");
  poly_contact(cell, s_x - cut_size / 2, poly_cut_y);
  cell.add(Layer::Li1, {s_x - cut_size / 2, poly_cut_y - li1_over_cut, s_x + cut_size / 2,
                        poly_cut_y + cut_size + li1_over_cut}, "SLEEP_B");
  cell.add_pin({"SLEEP_B", Direction::Input, Use::Signal, Layer::Li1,
                {s_x - 85, row.track_y(3) - 85, s_x + 85, row.track_y(3) + 85}});

  cell.add(Layer::Boundary, cell.bounds());
  return cell;
}

CellLogic rc_invf_1_logic() {
  CellLogic logic;
  logic.name = "rc_invf_1";
  logic.inputs = {"A", "SLEEP_B"};
  logic.outputs = {{"Y", Expression::parse("!A"), Expression::parse("!SLEEP_B & A")}};
  logic.switch_pin = "SLEEP_B";
  logic.virtual_ground = "vgndv";
  return logic;
}

}  // namespace rungclamp
