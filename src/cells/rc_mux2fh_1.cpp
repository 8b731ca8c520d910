#include "cells/rc_mux2fh_1.h"

#include <string>
#include <vector>

#include "devices/mos.h"

// rc_mux2fh_1: four islands from left to right, twenty-two sites
//
//   select and output inverters   n: sb | S | vgndv | m | X        p: the same with vpwrv
//   footers and headers           n: VGND | F | vgndv | ... | vgndv, seven footers
//                                 p: vpwrv | H | VPWR | ... | vpwrv, six headers
//                                 A1 inverter on the shared right end, then n1
//   transmission gates            n: n1 | S | m | sb | n0          p: n0 | S | m | sb | n1
//   A0 inverter, always on        n: n0 | A0 | VGND                 p: n0 | A0 | VPWR
//
// The p side of the transmission gates is mirrored, so both gate columns are
// whole and n1 and n0 cross over the top instead: n1 on a li1 lane above the
// p strip, n0 on met1 at the p contacts. m, S and sb run on met1 lanes across
// the sleep devices between the virtual rail straps, and each steps down once
// past the straps' ends. The headers are joined by a poly bar above their
// strip, and the first one runs down to the SLEEP contact, clear of the
// footers' SLEEP_B bar.

namespace rungclamp {

namespace {

constexpr Coord cell_sites = 23;

constexpr Coord n_gate = 180;
constexpr Coord p_gate = 250;
constexpr Coord footer_length = 150;
constexpr Coord footer_pitch = 430;
constexpr int footers = 7;
constexpr Coord header_pitch = 585;
constexpr int headers = 6;

// The logic pfets are 0.65 um wide, where their gate-induced drain leakage is
// a fifth of that at 0.5 um. The header strip stands 0.84 um tall and higher
// than the logic p strip, so the SLEEP_B contact fits under it, and the A0
// pfet is 0.84 um too.
constexpr Coord logic_p_top = 2135;
constexpr Coord header_y0 = 1545;
constexpr Coord header_y1 = 2385;
constexpr Coord high_vt_top = 2325;

// gate column centres
constexpr Coord select = 660;
constexpr Coord output = 1825;
constexpr Coord first_header = 2990;
constexpr Coord first_footer = 3435;  // left edge
constexpr Coord a1 = 6670;
constexpr Coord gate_s = 7835;
constexpr Coord gate_sb = 8515;
constexpr Coord a0 = 9890;

// island ends
constexpr Coord select_start = 175;
constexpr Coord select_end = 1070;
constexpr Coord output_start = 1340;
constexpr Coord output_end = 2310;
constexpr Coord footer_start = 3150;
constexpr Coord header_start = 2580;
constexpr Coord header_step = 6325;
constexpr Coord a1_end = 7155;
constexpr Coord gates_start = 7425;
constexpr Coord gates_end = 8925;
constexpr Coord a0_start = 9405;
constexpr Coord a0_end = 10300;

// contact rows. Poly contacts keep 0.19 um from diffusion, and no mcon sits on
// a licon, so each strap mcon stands beside its cut.
constexpr Coord n_cut_y = 410;
constexpr Coord n_mcon_y = 580;
constexpr Coord p_cut_y = 1770;
constexpr Coord p_mcon_y = 1940;
constexpr Coord header_cut_y0 = 1770;
constexpr Coord header_cut_y1 = 2110;
constexpr Coord header_mcon_y = 1940;
constexpr Coord pad_cut_y = 1000;
constexpr Coord sleep_b_cut_y = 980;

// poly
constexpr Coord n_poly_y0 = ndiff_y0 - endcap;
constexpr Coord p_poly_y1 = logic_p_top + endcap;
constexpr Coord pad_y0 = 950;
constexpr Coord pad_y1 = 1220;
constexpr Coord footer_bar_y0 = 865;
constexpr Coord footer_bar_y1 = 1015;
constexpr Coord header_bar_y0 = 2460;
constexpr Coord header_bar_y1 = 2610;

// li1 over a channel pad, and the lane for n1 above the p strip
constexpr Coord pad_li1_y0 = 920;
constexpr Coord pad_li1_y1 = 1250;
constexpr Coord lane_y0 = 2280;
constexpr Coord lane_y1 = 2450;

// met1: the virtual rail straps, then m, S and sb across the sleep devices,
// each leaving its height once past the straps
constexpr Coord vgndv_strap_y0 = 550;
constexpr Coord vgndv_strap_y1 = 780;
constexpr Coord vpwrv_strap_y0 = 1910;
constexpr Coord vpwrv_strap_y1 = 2160;
constexpr Coord m_lane = 940;
constexpr Coord s_lane = 1295;
constexpr Coord sb_lane = 1630;
constexpr Coord sb_low = 1170;
constexpr Coord m_step = 6590;
constexpr Coord output_arm_x = 1570;
constexpr Coord sb_step = 8150;
constexpr Coord line = 140;
constexpr Coord n0_y0 = 1910;
constexpr Coord n0_y1 = 2140;

// met1 around an mcon: 0.03 um on two sides, 0.06 um on the other two
constexpr Coord mcon_side = 30;
constexpr Coord mcon_end = 60;

Rect box(Coord x0, Coord y0, Coord x1, Coord y1) { return {x0, y0, x1, y1}; }

// diffusion contact with li1 from y0 to y1, which must pass the cut by 0.08 um
// above and below
void contact(Cell& cell, Coord x, Coord cut_y, Coord li1_y0, Coord li1_y1, const std::string& net) {
  diff_contacts(cell, x, {cut_y});
  cell.add(Layer::Li1, box(x, li1_y0, x + cut_size, li1_y1), net);
}

// contact whose li1 passes the cut by 0.08 um at the sides only
void side_contact(Cell& cell, Coord x, Coord cut_y, const std::string& net) {
  diff_contacts(cell, x, {cut_y});
  cell.add(Layer::Li1, box(x - li1_over_cut, cut_y, x + cut_size + li1_over_cut, cut_y + cut_size), net);
}

void mcon(Cell& cell, Coord x, Coord y) { cell.add(Layer::Mcon, cut_at(x, y)); }

// met1 around an mcon, wide sideways or upright
void mcon_pad(Cell& cell, Coord x, Coord y, bool upright, const std::string& net) {
  mcon(cell, x, y);
  const Coord dx = upright ? mcon_side : mcon_end;
  const Coord dy = upright ? mcon_end : mcon_side;
  cell.add(Layer::Met1, box(x - dx, y - dy, x + cut_size + dx, y + cut_size + dy), net);
}

// full gate column, narrow over the n strip and wide from the pad up
void column(Cell& cell, Coord centre, Coord top, const std::string& net) {
  cell.add(Layer::Poly, box(centre - n_gate / 2, n_poly_y0, centre + n_gate / 2, pad_y1), net);
  cell.add(Layer::Poly, box(centre - p_gate / 2, pad_y1, centre + p_gate / 2, top), net);
}

// poly pad in the channel with its contact and li1 from li1_y0 to li1_y1
void channel_pad(Cell& cell, Coord centre, Coord li1_y0, Coord li1_y1, const std::string& net) {
  const Coord cut_x = centre - cut_size / 2;
  cell.add(Layer::Poly, box(cut_x - li1_over_cut, pad_y0, cut_x + cut_size + li1_over_cut, pad_y1), net);
  poly_contact(cell, cut_x, pad_cut_y);
  cell.add(Layer::Li1, box(cut_x, li1_y0, cut_x + cut_size, li1_y1), net);
}

void pin(Cell& cell, const std::string& name, Direction direction, Coord x, Coord y) {
  cell.add_pin({name, direction, Use::Signal, Layer::Li1, {x - 85, y - 85, x + 85, y + 85}});
}

Coord footer_left(int finger) { return first_footer + footer_pitch * finger; }
Coord header_centre(int finger) { return first_header + header_pitch * finger; }

}  // namespace

Cell make_rc_mux2fh_1(const Kit& kit) {
  const RowTemplate& row = kit.row();
  Cell cell("rc_mux2fh_1", cell_sites * row.site_width, row.height);
  const Coord top = row.height;
  const Coord pin_y = row.track_y(3);

  row_rails(cell, kit);
  row_wells(cell, kit, 1015, 1355);

  // diffusion
  cell.add(Layer::Diff, box(select_start, ndiff_y0, select_end, ndiff_y1));
  cell.add(Layer::Diff, box(select_start, pdiff_y0, select_end, high_vt_top));
  cell.add(Layer::Diff, box(output_start, ndiff_y0, output_end, ndiff_y1));
  cell.add(Layer::Diff, box(output_start, pdiff_y0, output_end, logic_p_top));
  cell.add(Layer::Diff, box(footer_start, ndiff_y0, a1_end, ndiff_y1));
  cell.add(Layer::Diff, box(header_start, header_y0, header_step, header_y1));
  cell.add(Layer::Diff, box(header_centre(headers - 1) + p_gate / 2 + 75, pdiff_y0, a1_end, logic_p_top));
  cell.add(Layer::Diff, box(gates_start, ndiff_y0, gates_end, ndiff_y1));
  cell.add(Layer::Diff, box(gates_start, pdiff_y0, gates_end, logic_p_top));
  cell.add(Layer::Diff, box(a0_start, ndiff_y0, a0_end, ndiff_y1));
  cell.add(Layer::Diff, box(a0_start, pdiff_y0, a0_end, high_vt_top));

  // logic gate columns
  column(cell, select, high_vt_top + endcap, "S");
  column(cell, output, p_poly_y1, "m");
  column(cell, a1, p_poly_y1, "A1");
  column(cell, gate_s, p_poly_y1, "S");
  column(cell, gate_sb, p_poly_y1, "sb");
  column(cell, a0, high_vt_top + endcap, "A0");

  // footers on a bar in the channel
  for (int finger = 0; finger < footers; ++finger) {
    cell.add(Layer::Poly, box(footer_left(finger), n_poly_y0, footer_left(finger) + footer_length, footer_bar_y1),
             "SLEEP_B");
  }
  cell.add(Layer::Poly, box(footer_left(0), footer_bar_y0, footer_left(footers - 1) + footer_length, footer_bar_y1),
           "SLEEP_B");

  // headers on a bar above their strip; the first runs down to the SLEEP pad
  for (int finger = 0; finger < headers; ++finger) {
    const Coord x = header_centre(finger);
    const Coord bottom = finger == 0 ? pad_y0 : header_y0 - endcap;
    cell.add(Layer::Poly, box(x - p_gate / 2, bottom, x + p_gate / 2, header_bar_y1), "SLEEP");
  }
  cell.add(Layer::Poly, box(header_centre(0) - p_gate / 2, header_bar_y0, header_centre(headers - 1) + p_gate / 2,
                            header_bar_y1),
           "SLEEP");

  // threshold implants
  const Coord enclosure = kit.implants().gate_enclosure;
  cell.add(Layer::Lvtn, box(output - n_gate / 2 - enclosure, ndiff_y0 - enclosure, output + n_gate / 2 + enclosure,
                            ndiff_y1 + enclosure));
  cell.add(Layer::Lvtn, box(a1 - n_gate / 2 - enclosure, ndiff_y0 - enclosure, a1 + n_gate / 2 + enclosure,
                            ndiff_y1 + enclosure));
  cell.add(Layer::Lvtn, box(gate_s - n_gate / 2 - enclosure, ndiff_y0 - enclosure, gate_sb + n_gate / 2 + enclosure,
                            ndiff_y1 + enclosure));
  cell.add(Layer::Hvtp, box(0, top - kit.rule(Layer::Hvtp)->width, cell.width(), top));
  cell.add(Layer::Hvtp, box(header_centre(0) - p_gate / 2 - enclosure, row.nwell_y0,
                            header_centre(headers - 1) + p_gate / 2 + enclosure, top));
  // the select pfet's hvtp runs to the left edge and merges with the neighbour's band
  cell.add(Layer::Hvtp, box(0, row.nwell_y0, select + p_gate / 2 + enclosure, top));
  cell.add(Layer::Hvtp, box(a0 - p_gate / 2 - enclosure, row.nwell_y0, a0 + p_gate / 2 + enclosure, top));

  // select inverter, always on like the A0 inverter, so the transmission
  // gates keep their state asleep and no always-on net reaches X
  const Coord sb_x = 235;
  const Coord select_rail_x = 840;
  contact(cell, sb_x, n_cut_y, n_cut_y - li1_over_cut, p_cut_y + cut_size + li1_over_cut, "sb");
  diff_contacts(cell, sb_x, {p_cut_y});
  contact(cell, select_rail_x, n_cut_y, 0, n_cut_y + cut_size + li1_over_cut, "VGND");
  contact(cell, select_rail_x, p_cut_y, p_cut_y - li1_over_cut, top, "VPWR");
  channel_pad(cell, select, pad_li1_y0, pad_cut_y + 2 * cut_size, "S");
  cell.add(Layer::Li1, box(row.track_x(1) - 85, pin_y - 85, row.track_x(1) + 85, pin_y + 85), "S");
  pin(cell, "S", Direction::Input, row.track_x(1), pin_y);

  // output inverter on the virtual rails
  const Coord left_rail_x = 1400;
  const Coord x_x = 2080;
  contact(cell, left_rail_x, n_cut_y, n_cut_y - li1_over_cut, n_mcon_y + cut_size, "vgndv");
  mcon(cell, left_rail_x, n_mcon_y);
  contact(cell, left_rail_x, p_cut_y, p_cut_y - li1_over_cut, p_mcon_y + cut_size, "vpwrv");
  mcon(cell, left_rail_x, p_mcon_y);
  contact(cell, x_x, n_cut_y, n_cut_y - li1_over_cut, p_cut_y + cut_size + li1_over_cut, "X");
  diff_contacts(cell, x_x, {p_cut_y});
  cell.add(Layer::Li1, box(row.track_x(4) - 85, row.track_y(1) - 85, x_x + cut_size, row.track_y(1) + 85), "X");
  pin(cell, "X", Direction::Output, row.track_x(4), row.track_y(1));
  channel_pad(cell, output, pad_li1_y0, pad_li1_y1, "m");
  // m's lane mcon sits on an arm to the left, clear of the contact
  cell.add(Layer::Li1, box(output_arm_x, m_lane + 10, output + cut_size / 2, m_lane + 180), "m");

  // footer contacts: VGND at the even regions, vgndv at the odd ones
  std::vector<Coord> vgndv_xs = {left_rail_x};
  for (int region = 0; region <= footers; ++region) {
    const Coord x = region == 0 ? footer_left(0) - cut_to_gate - cut_size
                                : footer_left(region - 1) + footer_length + cut_to_gate;
    if (region % 2 == 0) {
      contact(cell, x, n_cut_y, 0, n_cut_y + cut_size + li1_over_cut, "VGND");
    } else {
      contact(cell, x, n_cut_y, n_cut_y - li1_over_cut, n_mcon_y + cut_size, "vgndv");
      mcon(cell, x, n_mcon_y);
      vgndv_xs.push_back(x);
    }
  }
  cell.add(Layer::Met1, box(vgndv_xs.front() - mcon_end, vgndv_strap_y0, vgndv_xs.back() + cut_size + mcon_end,
                            vgndv_strap_y1));

  // header contacts: vpwrv at the even regions, VPWR at the odd ones
  std::vector<Coord> vpwrv_xs = {left_rail_x};
  for (int region = 0; region <= headers; ++region) {
    const Coord x = region == 0 ? header_centre(0) - p_gate / 2 - cut_to_gate - cut_size
                                : header_centre(region - 1) + p_gate / 2 + (region == headers ? cut_to_gate : 80);
    diff_contacts(cell, x, {header_cut_y0, header_cut_y1});
    if (region % 2 == 0) {
      cell.add(Layer::Li1, box(x, header_cut_y0 - li1_over_cut, x + cut_size, header_cut_y1 + cut_size + li1_over_cut),
               "vpwrv");
      mcon(cell, x, header_mcon_y);
      vpwrv_xs.push_back(x);
    } else {
      cell.add(Layer::Li1, box(x, header_cut_y0 - li1_over_cut, x + cut_size, top), "VPWR");
    }
  }
  cell.add(Layer::Met1, box(vpwrv_xs.front() - mcon_end, vpwrv_strap_y0, vpwrv_xs.back() + cut_size + mcon_end,
                            vpwrv_strap_y1));

  // SLEEP_B contact on the footer bar over the third finger, SLEEP on the first header
  // SLEEP_B stands over a VGND contact, whose li1 stays low, and its pin is one
  // track to the right
  const Coord sleep_b_x = footer_left(1) + footer_length + cut_to_gate + cut_size / 2;
  const Coord sleep_b_pin = row.track_x(9);
  cell.add(Layer::Poly, box(sleep_b_x - 165, footer_bar_y0, sleep_b_x + 165, sleep_b_cut_y + cut_size + 50), "SLEEP_B");
  poly_contact(cell, sleep_b_x - cut_size / 2, sleep_b_cut_y);
  cell.add(Layer::Li1, box(sleep_b_x - cut_size / 2, sleep_b_cut_y - li1_over_cut, sleep_b_x + cut_size / 2, pin_y + 85),
           "SLEEP_B");
  cell.add(Layer::Li1, box(sleep_b_x - cut_size / 2, pin_y - 85, sleep_b_pin + 85, pin_y + 85), "SLEEP_B");
  pin(cell, "SLEEP_B", Direction::Input, sleep_b_pin, pin_y);
  const Coord sleep_x = header_centre(0);
  cell.add(Layer::Poly, box(sleep_x - 165, pad_y0, sleep_x + 165, pad_y1), "SLEEP");
  poly_contact(cell, sleep_x - cut_size / 2, pad_cut_y);
  cell.add(Layer::Li1, box(sleep_x - cut_size / 2, pad_li1_y0, sleep_x + cut_size / 2, pin_y + 85), "SLEEP");
  pin(cell, "SLEEP", Direction::Input, sleep_x, pin_y);

  // A1 inverter: its sources are the footers' and headers' last regions, and
  // n1 on its right runs up to the lane above the p strip
  const Coord n1_x = 6925;
  channel_pad(cell, a1, pad_li1_y0, pin_y + 85, "A1");
  pin(cell, "A1", Direction::Input, a1, pin_y);
  diff_contacts(cell, n1_x, {n_cut_y, p_cut_y});
  cell.add(Layer::Li1, box(n1_x, n_cut_y - li1_over_cut, n1_x + cut_size, lane_y1), "n1");

  // transmission gates
  const Coord gates_left_x = 7485;
  const Coord m_x = 8090;
  const Coord gates_right_x = 8695;
  contact(cell, gates_left_x, n_cut_y, n_cut_y - li1_over_cut, n_cut_y + cut_size + li1_over_cut, "n1");
  cell.add(Layer::Li1, box(n1_x, n_cut_y, gates_left_x + cut_size, n_cut_y + cut_size), "n1");
  contact(cell, gates_left_x, p_cut_y, p_cut_y - li1_over_cut, p_mcon_y + cut_size, "n0");
  contact(cell, m_x, n_cut_y, n_cut_y - li1_over_cut, p_cut_y + cut_size, "m");
  diff_contacts(cell, m_x, {p_cut_y});
  cell.add(Layer::Li1, box(m_x - li1_over_cut, p_cut_y, m_x + cut_size + li1_over_cut, p_cut_y + cut_size), "m");
  side_contact(cell, gates_right_x, n_cut_y, "n0");
  contact(cell, gates_right_x, p_cut_y, p_cut_y - li1_over_cut, lane_y1, "n1");
  cell.add(Layer::Li1, box(n1_x, lane_y0, gates_right_x + cut_size, lane_y1), "n1");
  channel_pad(cell, gate_s, pad_li1_y0, 1450, "S");
  channel_pad(cell, gate_sb, pad_li1_y0, sb_low + 200, "sb");

  // A0 inverter
  const Coord n0_x = 9465;
  const Coord a0_rail_x = 10070;
  contact(cell, n0_x, n_cut_y, n_cut_y - li1_over_cut, p_mcon_y + cut_size, "n0");
  diff_contacts(cell, n0_x, {p_cut_y});
  cell.add(Layer::Li1, box(gates_right_x, n_cut_y, n0_x + cut_size, n_cut_y + cut_size), "n0");
  contact(cell, a0_rail_x, n_cut_y, 0, n_cut_y + cut_size + li1_over_cut, "VGND");
  contact(cell, a0_rail_x, p_cut_y, p_cut_y - li1_over_cut, top, "VPWR");
  channel_pad(cell, a0, pad_li1_y0, pin_y + 85, "A0");
  pin(cell, "A0", Direction::Input, a0, pin_y);

  // n0 on met1 over the transmission gates' p strip
  mcon(cell, gates_left_x, p_mcon_y);
  mcon(cell, n0_x, p_mcon_y);
  cell.add(Layer::Met1, box(gates_left_x - mcon_end, n0_y0, n0_x + cut_size + mcon_end, n0_y1), "n0");

  // m: from the output inverter's pad along the lane, down past the vgndv
  // strap's end, and on to the m contacts' n end
  mcon_pad(cell, output_arm_x, m_lane + 10, false, "m");
  cell.add(Layer::Met1, box(output_arm_x, m_lane, m_step + line, m_lane + line), "m");
  cell.add(Layer::Met1, box(m_step, vgndv_strap_y0, m_step + line, m_lane + line), "m");
  cell.add(Layer::Met1, box(m_step, vgndv_strap_y0, m_x + cut_size + mcon_end, vgndv_strap_y1), "m");
  mcon(cell, m_x, n_mcon_y);

  // S: from the select inverter's pad to the transmission gate's
  const Coord select_cut_x = select - cut_size / 2;
  const Coord gate_s_cut_x = gate_s - cut_size / 2;
  mcon_pad(cell, select_cut_x, pad_cut_y + cut_size, false, "S");
  cell.add(Layer::Met1, box(select_cut_x, s_lane, gate_s_cut_x + cut_size, s_lane + line), "S");
  mcon_pad(cell, gate_s_cut_x, s_lane - 15, false, "S");

  // sb: from the select inverter's output along the top lane, and down past
  // the S pad to the transmission gate's
  const Coord gate_sb_cut_x = gate_sb - cut_size / 2;
  mcon_pad(cell, sb_x, p_cut_y - cut_size, false, "sb");
  cell.add(Layer::Met1, box(sb_x, sb_lane, sb_step + line, sb_lane + line), "sb");
  cell.add(Layer::Met1, box(sb_step, sb_low, sb_step + line, sb_lane + line), "sb");
  cell.add(Layer::Met1, box(sb_step, sb_low - 30, gate_sb_cut_x, sb_low + cut_size + 30), "sb");
  mcon_pad(cell, gate_sb_cut_x, sb_low, false, "sb");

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
