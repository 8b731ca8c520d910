#include "cells/rc_xor2f_1.h"

#include <vector>

#include "devices/mos.h"

// rc_xor2f_1: a NOR2 and an AOI21 with one footer, nineteen sites
//
// The footer fingers take the left of the n strip. To their right, left to
// right, the logic columns (n strip below, p strip above):
//   clamp  p only  p: VPWR | X
//   C0 nor         n: vgndv | X     p: X | q
//   C1 B           n: X | s         p: q | VPWR
//   C2 A           n: s | vgndv     p: VPWR | p1
//   C3 B           n: vgndv | nor   p: p1 | nor
//   C5 A           n: nor | vgndv   p: VPWR | q  (a p island of its own)
// The clamp's gate comes straight down onto the footers' SLEEP_B bar. A
// joins C2 and C5 in a poly bar above the p strip, B joins C1 and C3 in li1
// across C2, and nor crosses the channel on li1 and met1.

namespace rungclamp {

namespace {

constexpr Coord cell_sites = 19;

constexpr Coord gate_length = 180;
// pfets are L 0.25 um, centred on their column except C2's, which widens to
// the left only to keep clear of the B contact on C3
constexpr Coord p_gate_length = 250;
constexpr Coord p_overhang = (p_gate_length - gate_length) / 2;
// A full column widens to the pfet's length at the top of the channel contacts,
// so the widened poly reaches 0.13 um below the p strip (poly.8) and leaves no
// notch above a contact pad.
constexpr Coord widen_y = 1250;

// left edges of the nfet gates, the clamp's pfet and the footer fingers. C5's
// pfet stands on an island to the right of its nfet, so the nor diffusion
// between C3 and C5 stays narrow.
constexpr Coord shift = 1840;
constexpr Coord c0 = 3195 + shift;
constexpr Coord c1 = 3725 + shift;
constexpr Coord c2 = 4290 + shift;
constexpr Coord c3 = 4770 + shift;
constexpr Coord c5 = c3 + 460;
constexpr Coord c5_pfet = 5860 + shift;
constexpr Coord clamp = 2600 + shift;
constexpr Coord footer_length = 150;
constexpr Coord footer_right = c0 - 685 - footer_length;
constexpr Coord footer_pitch = 280 + footer_length;
constexpr int footers = 9;

// contacts at the strip ends keep 0.06 um of diffusion beyond them (licon.5c)
constexpr Coord end_enclosure = 60;
constexpr Coord strip_end = cut_to_gate + cut_size + end_enclosure;

// contact rows: n diffusion, V pads (licon above, mcon below), p diffusion, poly
constexpr Coord n_cut_y = 495;
constexpr Coord v_cut_y = 580;
constexpr Coord v_mcon_y = 410;
constexpr Coord p_cut_y = 1770;
constexpr Coord poly_cut_y = 1000;
// channel met1 for nor, and its mcons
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

// footer fingers from the left
Coord footer_left(int finger) { return footer_right - footer_pitch * (footers - 1 - finger); }

// strip from the left edges and lengths of its gates, with the given region at its right end
MosStack strip(Coord x0, Coord y0, Coord y1, const std::vector<Coord>& gates, const std::vector<Coord>& lengths,
               Coord end) {
  std::vector<Coord> widths = {gates.front() - x0};
  for (std::size_t gate = 1; gate < gates.size(); ++gate) {
    widths.push_back(gates[gate] - gates[gate - 1] - lengths[gate - 1]);
  }
  widths.push_back(end);
  return MosStack(x0, y0, y1, widths, lengths);
}

// poly pad with a licon at (cut_x, poly_cut_y); the pad runs from x0 to x1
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

  // n strip: the footer fingers, then C0 C1 C2 C3 C5
  std::vector<Coord> n_gates;
  std::vector<Coord> n_lengths;
  for (int finger = 0; finger < footers; ++finger) {
    n_gates.push_back(footer_left(finger));
    n_lengths.push_back(footer_length);
  }
  for (Coord x : {c0, c1, c2, c3, c5}) {
    n_gates.push_back(x);
    n_lengths.push_back(gate_length);
  }
  const MosStack n_strip = strip(footer_left(0) - strip_end, ndiff_y0, ndiff_y1, n_gates, n_lengths, strip_end);
  cell.add(Layer::Diff, n_strip.diffusion());

  // p strip: the clamp to C3, and C5's pfet on an island beyond a break
  const std::vector<Coord> p_gates = {clamp, c0 - p_overhang, c1 - p_overhang, c2 - 2 * p_overhang,
                                      c3 - p_overhang};
  const MosStack p_strip =
      strip(clamp - strip_end, pdiff_y0, pdiff_y1, p_gates, std::vector<Coord>(p_gates.size(), p_gate_length), strip_end);
  const MosStack p_island =
      strip(c5_pfet - strip_end, pdiff_y0, pdiff_y1, {c5_pfet}, {p_gate_length}, strip_end);
  cell.add(Layer::Diff, p_strip.diffusion());
  cell.add(Layer::Diff, p_island.diffusion());

  // full columns from below the n strip to above the p strip, widening for
  // the pfet above the channel contacts; A runs on up to its bar
  const Coord n_poly_y0 = ndiff_y0 - endcap;
  const Coord p_poly_y1 = pdiff_y1 + endcap;
  auto column = [&](const MosStack& above, int gate, Coord x, Coord top, const std::string& net) {
    cell.add(Layer::Poly, {x, n_poly_y0, x + gate_length, widen_y}, net);
    cell.add(Layer::Poly, {above.gate_left(gate), widen_y, above.gate_right(gate), top}, net);
  };
  column(p_strip, 1, c0, p_poly_y1, "nor");
  column(p_strip, 2, c1, p_poly_y1, "B");
  column(p_strip, 3, c2, a_bar_y1, "A");
  column(p_strip, 4, c3, p_poly_y1, "B");
  // C5 runs from its nfet across the channel to its pfet on the island
  cell.add(Layer::Poly, {c5, n_poly_y0, c5 + gate_length, widen_y}, "A");
  cell.add(Layer::Poly, {c5, poly_cut_y - li1_over_cut, p_island.gate_right(0), widen_y}, "A");
  cell.add(Layer::Poly, {p_island.gate_left(0), widen_y, p_island.gate_right(0), a_bar_y1}, "A");
  cell.add(Layer::Poly, {p_strip.gate_left(3), a_bar_y0, p_island.gate_right(0), a_bar_y1}, "A");

  // footer fingers and the clamp's gate on the SLEEP_B bar
  for (int finger = 0; finger < footers; ++finger) {
    cell.add(Layer::Poly, {footer_left(finger), n_poly_y0, footer_left(finger) + footer_length, sleep_bar_y1},
             "SLEEP_B");
  }
  cell.add(Layer::Poly, {footer_left(0), sleep_bar_y0, p_strip.gate_right(0), sleep_bar_y1}, "SLEEP_B");
  cell.add(Layer::Poly, {p_strip.gate_left(0), sleep_bar_y0, p_strip.gate_right(0), p_poly_y1}, "SLEEP_B");

  // threshold implants: lvtn over the logic nfets, the kit's hvtp band on top
  cell.add(Layer::Lvtn, {c0 - lvtn_over_gate, ndiff_y0 - lvtn_over_gate, c5 + gate_length + lvtn_over_gate,
                         ndiff_y1 + lvtn_over_gate});
  cell.add(Layer::Hvtp, {0, row.height - kit.rule(Layer::Hvtp)->width, cell.width(), row.height});

  // poly contacts in the channel, under one npc band
  const Coord bar_cut_x = row.track_x(3) - cut_size / 2;
  const Coord nor_cut_x = c0 + 50;
  const Coord b1_cut_x = c1 + 50;
  const Coord b2_cut_x = c3 + gate_length - 50 - cut_size;
  const Coord a_track = row.track_x(16);
  const Coord a_cut_x = a_track - cut_size / 2;
  poly_pad(cell, bar_cut_x - 50, bar_cut_x + cut_size + 50, bar_cut_x, "SLEEP_B");
  poly_pad(cell, c0, nor_cut_x + cut_size + 50, nor_cut_x, "nor");
  poly_pad(cell, c1, b1_cut_x + cut_size + 50, b1_cut_x, "B");
  poly_pad(cell, b2_cut_x - 50, c3 + gate_length, b2_cut_x, "B");
  poly_pad(cell, a_cut_x - 50, a_cut_x + cut_size + 50, a_cut_x, "A");
  cell.add(Layer::Npc, {bar_cut_x - npc_over_cut, poly_cut_y - npc_over_cut, bar_cut_x + cut_size + npc_over_cut,
                        poly_cut_y + cut_size + npc_over_cut});
  cell.add(Layer::Npc, {nor_cut_x - npc_over_cut, poly_cut_y - npc_over_cut, a_cut_x + cut_size + npc_over_cut,
                        poly_cut_y + cut_size + npc_over_cut});

  // VGND: footer sources down to the rail
  for (int region = 0; region <= footers; region += 2) {
    const Coord x = n_strip.sd_left(region) + (region == 0 ? end_enclosure : cut_to_gate);
    diff_contacts(cell, x, {n_cut_y});
    cell.add(Layer::Li1, {x, -row.li1_rail_width / 2, x + cut_size, n_cut_y + cut_size + li1_over_cut}, "VGND");
  }

  // vgndv: the footer drains, C0's source, C2|C3 and C5's source on a met1 strap
  std::vector<Coord> vgndv_xs;
  for (int region = 1; region <= footers; region += 2) vgndv_xs.push_back(n_strip.sd_left(region) + cut_to_gate);
  const Coord c0_source = vgndv_xs.back();
  vgndv_xs.push_back(c2 + gate_length + cut_to_gate);
  vgndv_xs.push_back(c5 + gate_length + cut_to_gate);
  for (Coord x : vgndv_xs) vgndv_contact(cell, x, x == c0_source || x == vgndv_xs.back());
  cell.add(Layer::Met1, {vgndv_xs.front() - met1_end, v_mcon_y - 30, vgndv_xs.back() + cut_size + met1_end,
                         v_mcon_y + cut_size + 30});

  // X: p contact between the clamp and C0, down to the n strip and over C0
  // to its n contact
  const Coord x_track = row.track_x(10);
  const Coord x_p_cut = x_track - cut_size / 2;
  const Coord x_n_cut = c0 + gate_length + cut_to_gate;
  diff_contacts(cell, x_p_cut, {p_cut_y});
  diff_contacts(cell, x_n_cut, {n_cut_y});
  cell.add(Layer::Li1, {x_p_cut, n_cut_y, x_p_cut + cut_size, p_cut_y + cut_size + li1_over_cut}, "X");
  cell.add(Layer::Li1, {x_p_cut, n_cut_y, x_n_cut + cut_size + li1_over_cut, n_cut_y + cut_size}, "X");
  cell.add_pin({"X", Direction::Output, Use::Signal, Layer::Li1,
                {x_track - 85, row.track_y(3) - 85, x_track + 85, row.track_y(3) + 85}});

  // nor: n contact and p contact joined by one column, the C0 gate on met1
  const Coord nor_x = c3 + gate_length + cut_to_gate;
  const Coord nor_p_x = p_strip.gate_right(4) + cut_to_gate;
  diff_contacts(cell, nor_x, {n_cut_y});
  diff_contacts(cell, nor_p_x, {p_cut_y});
  // Across the channel the column keeps 0.17 um clear of C3's B contact.
  const Coord nor_channel_x = b2_cut_x + cut_size + 170;
  cell.add(Layer::Li1, {nor_x, n_cut_y - li1_over_cut, nor_x + cut_size, v_cut_y + cut_size}, "nor");
  cell.add(Layer::Li1, {nor_channel_x, n_cut_y - li1_over_cut, nor_channel_x + cut_size, p_cut_y + cut_size}, "nor");
  cell.add(Layer::Li1, {nor_p_x, p_cut_y - li1_over_cut, nor_p_x + cut_size, p_cut_y + cut_size + li1_over_cut}, "nor");
  cell.add(Layer::Mcon, cut_at(nor_channel_x, channel_mcon_y));
  channel_mcon(cell, nor_cut_x, poly_cut_y - li1_over_cut, "nor");
  cell.add(Layer::Met1, {nor_cut_x - met1_end, channel_mcon_y - 30, nor_channel_x + cut_size + met1_end,
                         channel_mcon_y + cut_size + 30});

  // B: both contacts on one li1 bar across C2
  const Coord b_track = row.track_x(12);
  cell.add(Layer::Li1, {b1_cut_x - li1_over_cut, poly_cut_y, b2_cut_x + cut_size, poly_cut_y + cut_size}, "B");
  cell.add(Layer::Li1, {b2_cut_x, poly_cut_y - li1_over_cut, b2_cut_x + cut_size, poly_cut_y + cut_size + li1_over_cut},
           "B");
  cell.add(Layer::Li1, {b_track - 85, poly_cut_y, b_track + 85, row.track_y(3) + 85}, "B");
  cell.add_pin({"B", Direction::Input, Use::Signal, Layer::Li1,
                {b_track - 85, row.track_y(3) - 85, b_track + 85, row.track_y(3) + 85}});

  // A: contact on C5's run across the channel, under its pin track
  cell.add(Layer::Li1, {a_cut_x - li1_over_cut, poly_cut_y, a_cut_x + cut_size + li1_over_cut, poly_cut_y + cut_size},
           "A");
  cell.add(Layer::Li1, {a_track - 85, poly_cut_y, a_track + 85, row.track_y(3) + 85}, "A");
  cell.add_pin({"A", Direction::Input, Use::Signal, Layer::Li1,
                {a_track - 85, row.track_y(3) - 85, a_track + 85, row.track_y(3) + 85}});

  // SLEEP_B: contact on the footer bar
  cell.add(Layer::Li1, {bar_cut_x, poly_cut_y - li1_over_cut, bar_cut_x + cut_size, row.track_y(3) + 85},
           "SLEEP_B");
  cell.add_pin({"SLEEP_B", Direction::Input, Use::Signal, Layer::Li1,
                {bar_cut_x, row.track_y(3) - 85, bar_cut_x + cut_size, row.track_y(3) + 85}});

  // VPWR: the clamp's source, C1|C2 and C5's source up to the rail
  for (Coord x : {p_strip.sd_left(0) + end_enclosure, p_strip.gate_right(2) + cut_to_gate,
                  p_island.sd_left(0) + end_enclosure}) {
    diff_contacts(cell, x, {p_cut_y});
    cell.add(Layer::Li1, {x, p_cut_y - li1_over_cut, x + cut_size, row.height}, "VPWR");
  }

  // q: p contacts at C0|C1 and the island's right end on a met1 strap above the strip
  const Coord q_xs[] = {p_strip.gate_right(1) + cut_to_gate, p_island.gate_right(0) + cut_to_gate};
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
  logic.outputs = {{"X", Expression::parse("(A ^ B) | !SLEEP_B"), Expression()}};
  logic.switch_pin = "SLEEP_B";
  logic.virtual_ground = "vgndv";
  return logic;
}

}  // namespace rungclamp
