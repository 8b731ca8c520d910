#include "cells/rc_xor2f_1.h"

#include <vector>

#include "devices/mos.h"

// rc_xor2f_1: NOR2 and AOI21 on one n strip with the footer, fifteen sites
//
// Columns, left to right (n strip below, p strip above):
//   C0 nor  n: vgndv | X     p: X | q
//   C1 B    n: X | s         p: q | VPWR
//   C2 A    n: s | vgndv     p: VPWR | p1
//   C3 B    n: vgndv | nor   p: p1 | nor
//   C4 SLEEP_B, p only       p: nor | VPWR  (the n strip's nor region runs under it)
//   C5 A    n: nor | vgndv   p: VPWR | q
// then five footer fingers on the n strip. A joins C2 and C5 in a poly bar
// above the p strip, B joins C1 and C3 in li1 across C2, and nor, X and
// the sleep gate cross the channel on li1 and met1.

namespace rungclamp {

namespace {

constexpr Coord cell_sites = 15;

constexpr Coord ndiff_y0 = 370;
constexpr Coord ndiff_y1 = 790;
constexpr Coord pdiff_y0 = 1485;
constexpr Coord pdiff_y1 = 1985;
constexpr Coord endcap = 130;
constexpr Coord lvtn_over_gate = 180;
constexpr Coord gate_length = 180;
// pfets are L 0.25 um, centred on their column except C2's, which widens to
// the left only to keep clear of the B contact on C3
constexpr Coord p_gate_length = 250;
constexpr Coord p_overhang = (p_gate_length - gate_length) / 2;
// A full column widens to the pfet's length at the top of the channel contacts,
// so the widened poly reaches 0.13 um below the p strip (poly.8) and leaves no
// notch above a contact pad.
constexpr Coord widen_y = 1250;

// left edges of the nfet gates (C4 has a pfet only)
constexpr Coord c0 = 895;
constexpr Coord c1 = 1425;
constexpr Coord c2 = 1990;
constexpr Coord c3 = 2470;
constexpr Coord c4 = 3210;
constexpr Coord c5 = 3740;
constexpr Coord footer0 = 4335;
constexpr Coord footer_pitch = 460;
constexpr int footers = 5;

constexpr Coord ndiff_x0 = 140;
constexpr Coord pdiff_x0 = 510;
// contacts at the strip ends keep 0.06 um of diffusion beyond them (licon.5c)
constexpr Coord end_enclosure = 60;
constexpr Coord strip_end = cut_to_gate + 170 + end_enclosure;

// contact rows: n diffusion, V pads (licon above, mcon below), p diffusion, poly
constexpr Coord n_cut_y = 495;
constexpr Coord v_cut_y = 580;
constexpr Coord v_mcon_y = 410;
constexpr Coord p_cut_y = 1770;
constexpr Coord poly_cut_y = 1000;
// channel met1 for nor and the sleep gate, and its mcons
constexpr Coord channel_mcon_y = 1350;
// q strap above the p strip
constexpr Coord q_mcon_y = 2100;
// A bar above the p strip
constexpr Coord a_bar_y0 = 2325;
constexpr Coord a_bar_y1 = 2475;
// SLEEP_B bar over the footers
constexpr Coord sleep_bar_y0 = 865;
constexpr Coord sleep_bar_y1 = 1015;
// met1 straps end 0.06 um past their last mcon (m1.5)
constexpr Coord met1_end = 60;

Coord footer_left(int finger) { return footer0 + footer_pitch * finger; }

// poly pad with a licon at (x, poly_cut_y); the pad runs from x0 to x1
void poly_pad(Cell& cell, Coord x0, Coord x1, Coord cut_x, const std::string& net) {
  cell.add(Layer::Poly, {x0, poly_cut_y - li1_over_cut, x1, poly_cut_y + cut_size + li1_over_cut}, net);
  poly_contact(cell, cut_x, poly_cut_y);
}

// li1 and mcon of a channel met1 link, the li1 rising from y0 to the mcon
void channel_mcon(Cell& cell, Coord x, Coord y0, const std::string& net) {
  cell.add(Layer::Li1, {x, y0, x + cut_size, channel_mcon_y + cut_size}, net);
  cell.add(Layer::Mcon, cut_at(x, channel_mcon_y));
}

// n contact on vgndv: licon with li1 beside it, mcon below on the strap
void vgndv_contact(Cell& cell, Coord x, bool tall_pad) {
  diff_contacts(cell, x, {v_cut_y});
  cell.add(Layer::Mcon, cut_at(x, v_mcon_y));
  if (tall_pad) {
    cell.add(Layer::Li1, {x, v_mcon_y, x + cut_size, v_cut_y + cut_size + li1_over_cut});
  } else {
    cell.add(Layer::Li1, {x - li1_over_cut, v_cut_y, x + cut_size + li1_over_cut, v_cut_y + cut_size});
    cell.add(Layer::Li1, {x, v_mcon_y, x + cut_size, v_cut_y});
  }
}

}  // namespace

Cell make_rc_xor2f_1(const Kit& kit) {
  const RowTemplate& row = kit.row();
  Cell cell("rc_xor2f_1", cell_sites * row.site_width, row.height);

  row_rails(cell, kit);
  row_wells(cell, kit, 1015, 1355);

  // n strip: logic columns C0 C1 C2 C3 C5, then the footer fingers
  std::vector<Coord> n_gates = {c0, c1, c2, c3, c5};
  for (int finger = 0; finger < footers; ++finger) n_gates.push_back(footer_left(finger));
  std::vector<Coord> n_widths = {c0 - ndiff_x0};
  for (std::size_t gate = 1; gate < n_gates.size(); ++gate) {
    n_widths.push_back(n_gates[gate] - n_gates[gate - 1] - gate_length);
  }
  n_widths.push_back(strip_end);
  MosStack n_strip(ndiff_x0, ndiff_y0, ndiff_y1, n_widths, std::vector<Coord>(n_gates.size(), gate_length));
  cell.add(Layer::Diff, n_strip.diffusion());

  // p strip: C0 to C5
  const std::vector<Coord> p_gates = {c0 - p_overhang, c1 - p_overhang, c2 - 2 * p_overhang,
                                      c3 - p_overhang, c4 - p_overhang, c5 - p_overhang};
  std::vector<Coord> p_widths = {p_gates[0] - pdiff_x0};
  for (std::size_t gate = 1; gate < p_gates.size(); ++gate) {
    p_widths.push_back(p_gates[gate] - p_gates[gate - 1] - p_gate_length);
  }
  p_widths.push_back(strip_end);
  MosStack p_strip(pdiff_x0, pdiff_y0, pdiff_y1, p_widths, std::vector<Coord>(p_gates.size(), p_gate_length));
  cell.add(Layer::Diff, p_strip.diffusion());

  // full columns from below the n strip to above the p strip, widening for
  // the pfet above the channel contacts; A runs on up to its bar, and C4
  // starts at its contact
  const Coord n_poly_y0 = ndiff_y0 - endcap;
  const Coord p_poly_y1 = pdiff_y1 + endcap;
  auto column = [&](int gate, Coord x, Coord top, const std::string& net) {
    cell.add(Layer::Poly, {x, n_poly_y0, x + gate_length, widen_y}, net);
    cell.add(Layer::Poly, {p_strip.gate_left(gate), widen_y, p_strip.gate_right(gate), top}, net);
  };
  column(0, c0, p_poly_y1, "nor");
  column(1, c1, p_poly_y1, "B");
  column(2, c2, a_bar_y1, "A");
  column(3, c3, p_poly_y1, "B");
  column(5, c5, a_bar_y1, "A");
  cell.add(Layer::Poly, {p_strip.gate_left(4), poly_cut_y - li1_over_cut, p_strip.gate_right(4), p_poly_y1},
           "SLEEP_B");
  cell.add(Layer::Poly, {p_strip.gate_left(2), a_bar_y0, p_strip.gate_right(5), a_bar_y1}, "A");

  // footer fingers up to the SLEEP_B bar
  for (int finger = 0; finger < footers; ++finger) {
    cell.add(Layer::Poly, {footer_left(finger), n_poly_y0, footer_left(finger) + gate_length, sleep_bar_y1},
             "SLEEP_B");
  }
  cell.add(Layer::Poly, {footer_left(0), sleep_bar_y0, footer_left(footers - 1) + gate_length, sleep_bar_y1},
           "SLEEP_B");

  // threshold implants: lvtn over the logic nfets, the kit's hvtp band on top
  cell.add(Layer::Lvtn, {c0 - lvtn_over_gate, ndiff_y0 - lvtn_over_gate, c5 + gate_length + lvtn_over_gate,
                         ndiff_y1 + lvtn_over_gate});
  cell.add(Layer::Hvtp, {0, row.height - kit.rule(Layer::Hvtp)->width, cell.width(), row.height});

  // poly contacts in the channel, under one npc band
  const Coord nor_cut_x = c0 + 50;
  const Coord b1_cut_x = c1 + 50;
  const Coord b2_cut_x = c3 + gate_length - 50 - cut_size;
  const Coord sleep_cut_x = c4 + gate_length / 2 - cut_size / 2;
  const Coord a_cut_x = c5 + 5;
  const Coord bar_cut_x = row.track_x(9) - cut_size / 2;
  poly_pad(cell, c0, nor_cut_x + cut_size + 50, nor_cut_x, "nor");
  poly_pad(cell, c1, b1_cut_x + cut_size + 50, b1_cut_x, "B");
  poly_pad(cell, b2_cut_x - 50, c3 + gate_length, b2_cut_x, "B");
  poly_pad(cell, sleep_cut_x - 50, sleep_cut_x + cut_size + 50, sleep_cut_x, "SLEEP_B");
  poly_pad(cell, a_cut_x - 50, a_cut_x + cut_size + 50, a_cut_x, "A");
  poly_pad(cell, bar_cut_x - 50, bar_cut_x + cut_size + 50, bar_cut_x, "SLEEP_B");
  cell.add(Layer::Npc, {nor_cut_x - npc_over_cut, poly_cut_y - npc_over_cut, bar_cut_x + cut_size + npc_over_cut,
                        poly_cut_y + cut_size + npc_over_cut});

  // VGND: footer sources down to the rail
  for (int region = 0; region < footers + 1; region += 2) {
    const Coord x = footer_left(region) + gate_length + cut_to_gate;
    diff_contacts(cell, x, {n_cut_y});
    cell.add(Layer::Li1, {x, -row.li1_rail_width / 2, x + cut_size, n_cut_y + cut_size + li1_over_cut}, "VGND");
  }

  // vgndv: C0's source, C2|C3, C5's source and the footer drains on a met1 strap
  const Coord vgndv_xs[] = {ndiff_x0 + end_enclosure, c2 + gate_length + cut_to_gate, c5 + gate_length + 105,
                            footer_left(1) + gate_length + cut_to_gate, footer_left(3) + gate_length + cut_to_gate};
  for (Coord x : vgndv_xs) vgndv_contact(cell, x, x == vgndv_xs[0]);
  cell.add(Layer::Met1, {vgndv_xs[0] - met1_end, v_mcon_y - 30, vgndv_xs[4] + cut_size + met1_end, v_mcon_y + cut_size + 30});

  // X: p contact at the left end, down the left side, over C0 to its n contact
  const Coord x_p_cut = pdiff_x0 + end_enclosure;
  const Coord x_n_cut = c0 + gate_length + cut_to_gate;
  diff_contacts(cell, x_p_cut, {p_cut_y});
  diff_contacts(cell, x_n_cut, {n_cut_y});
  const Coord x_track = row.track_x(1);
  cell.add(Layer::Li1, {x_p_cut, n_cut_y, x_track + 85, p_cut_y + cut_size + li1_over_cut}, "X");
  cell.add(Layer::Li1, {x_p_cut, n_cut_y, x_n_cut + cut_size + li1_over_cut, n_cut_y + cut_size}, "X");
  cell.add_pin({"X", Direction::Output, Use::Signal, Layer::Li1,
                {x_track - 85, row.track_y(3) - 85, x_track + 85, row.track_y(3) + 85}});

  // nor: n contact and p contact joined by one column, the C0 gate on met1
  const Coord nor_x = c3 + gate_length + 125;
  diff_contacts(cell, nor_x, {n_cut_y, p_cut_y});
  cell.add(Layer::Li1, {nor_x, n_cut_y - li1_over_cut, nor_x + cut_size, p_cut_y + cut_size + li1_over_cut}, "nor");
  cell.add(Layer::Mcon, cut_at(nor_x, channel_mcon_y));
  channel_mcon(cell, nor_cut_x, poly_cut_y - li1_over_cut, "nor");
  cell.add(Layer::Met1, {nor_cut_x - met1_end, channel_mcon_y - 30, nor_x + cut_size + met1_end,
                         channel_mcon_y + cut_size + 30});

  // B: both contacts on one li1 bar across C2
  const Coord b_track = row.track_x(3);
  cell.add(Layer::Li1, {b1_cut_x - li1_over_cut, poly_cut_y, b2_cut_x + cut_size, poly_cut_y + cut_size}, "B");
  cell.add(Layer::Li1, {b2_cut_x, poly_cut_y - li1_over_cut, b2_cut_x + cut_size, poly_cut_y + cut_size + li1_over_cut},
           "B");
  cell.add(Layer::Li1, {b_track - 85, poly_cut_y, b_track + 85, row.track_y(3) + 85}, "B");
  cell.add_pin({"B", Direction::Input, Use::Signal, Layer::Li1,
                {b_track - 85, row.track_y(3) - 85, b_track + 85, row.track_y(3) + 85}});

  // A: contact on C5, widened right to its pin track
  const Coord a_track = row.track_x(8);
  cell.add(Layer::Li1, {a_cut_x - li1_over_cut, poly_cut_y, a_track + 85, poly_cut_y + cut_size}, "A");
  cell.add(Layer::Li1, {a_track - 85, poly_cut_y, a_track + 85, row.track_y(3) + 85}, "A");
  cell.add_pin({"A", Direction::Input, Use::Signal, Layer::Li1,
                {a_track - 85, row.track_y(3) - 85, a_track + 85, row.track_y(3) + 85}});

  // SLEEP_B: the C4 pull-up gate and the footer bar joined on met1
  channel_mcon(cell, sleep_cut_x, poly_cut_y - li1_over_cut, "SLEEP_B");
  cell.add(Layer::Li1, {bar_cut_x - li1_over_cut, poly_cut_y, bar_cut_x + cut_size + li1_over_cut,
                        poly_cut_y + cut_size}, "SLEEP_B");
  channel_mcon(cell, bar_cut_x, poly_cut_y, "SLEEP_B");
  cell.add(Layer::Met1, {sleep_cut_x - met1_end, channel_mcon_y - 30, bar_cut_x + cut_size + met1_end,
                         channel_mcon_y + cut_size + 30}, "SLEEP_B");
  const Coord s_track = row.track_x(9);
  cell.add_pin({"SLEEP_B", Direction::Input, Use::Signal, Layer::Li1,
                {s_track - 85, row.track_y(3) - 85, s_track + 85, row.track_y(3) + 85}});

  // VPWR: p contacts at C1|C2, C4|C5 up to the rail
  for (Coord x : {p_strip.gate_right(1) + cut_to_gate, p_strip.gate_right(4) + cut_to_gate}) {
    diff_contacts(cell, x, {p_cut_y});
    cell.add(Layer::Li1, {x, p_cut_y - li1_over_cut, x + cut_size, row.height}, "VPWR");
  }

  // q: p contacts at C0|C1 and the right end on a met1 strap above the strip
  const Coord q_xs[] = {p_strip.gate_right(0) + cut_to_gate, p_strip.gate_right(5) + cut_to_gate};
  for (Coord x : q_xs) {
    diff_contacts(cell, x, {p_cut_y});
    cell.add(Layer::Li1, {x, p_cut_y - li1_over_cut, x + cut_size, q_mcon_y + cut_size});
    cell.add(Layer::Mcon, cut_at(x, q_mcon_y));
  }
  cell.add(Layer::Met1, {q_xs[0] - met1_end, q_mcon_y - 30, q_xs[1] + cut_size + met1_end, q_mcon_y + cut_size + 30});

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
