#include "devices/mos.h"

#include <numeric>
#include <stdexcept>
#include <utility>

namespace rungclamp {

MosStack::MosStack(Coord x0, Coord y0, Coord y1, std::vector<Coord> sd_widths, std::vector<Coord> gate_lengths)
    : x0_(x0), y0_(y0), y1_(y1), sd_widths_(std::move(sd_widths)), gate_lengths_(std::move(gate_lengths)) {
  if (sd_widths_.size() < 2) throw std::invalid_argument("a MOS stack needs at least one gate");
  if (gate_lengths_.empty()) gate_lengths_.assign(sd_widths_.size() - 1, shortest_gate);
  if (gate_lengths_.size() != sd_widths_.size() - 1) {
    throw std::invalid_argument("a MOS stack needs one gate length per gate");
  }
  for (Coord length : gate_lengths_) {
    if (length < shortest_gate) throw std::invalid_argument("gate shorter than the kit allows");
  }
}

Coord MosStack::sd_left(int region) const {
  Coord x = x0_;
  for (int i = 0; i < region; ++i) x += sd_widths_[i] + gate_lengths_[i];
  return x;
}

Coord MosStack::gate_left(int gate) const { return sd_right(gate); }

Rect MosStack::diffusion() const { return {x0_, y0_, sd_right(gates()), y1_}; }

void MosStack::draw(Cell& cell, Coord poly_y0, Coord poly_y1) const {
  cell.add(Layer::Diff, diffusion());
  for (int gate = 0; gate < gates(); ++gate) {
    cell.add(Layer::Poly, {gate_left(gate), poly_y0, gate_right(gate), poly_y1});
  }
}

Rect cut_at(Coord x, Coord y) { return {x, y, x + cut_size, y + cut_size}; }

void diff_contacts(Cell& cell, Coord x, const std::vector<Coord>& ys) {
  for (Coord y : ys) cell.add(Layer::Licon, cut_at(x, y));
}

void poly_contact(Cell& cell, Coord x, Coord y) {
  Rect cut = cut_at(x, y);
  cell.add(Layer::Licon, cut);
  cell.add(Layer::Npc, cut.grown(npc_over_cut));
}

void row_rails(Cell& cell, const Kit& kit) {
  const RowTemplate& row = kit.row();
  Coord width = cell.width();

  cell.add(Layer::Li1, row.vgnd_li1(width), "VGND");
  cell.add(Layer::Li1, row.vpwr_li1(width), "VPWR");

  // one mcon per site, centred on the li1 track
  Coord half = cut_size / 2;
  for (Coord x = row.track_x0; x + half <= width; x += row.site_width) {
    cell.add(Layer::Mcon, {x - half, -half, x + half, half}, "VGND");
    cell.add(Layer::Mcon, {x - half, row.height - half, x + half, row.height + half}, "VPWR");
  }

  cell.add_pin({"VGND", Direction::Inout, Use::Ground, Layer::Met1, row.vgnd_met1(width)});
  cell.add_pin({"VPWR", Direction::Inout, Use::Power, Layer::Met1, row.vpwr_met1(width)});
}

void row_wells(Cell& cell, const Kit& kit, Coord nsdm_top, Coord psdm_bottom) {
  const RowTemplate& row = kit.row();
  Coord width = cell.width();
  Coord overhang = row.nwell_overhang;

  cell.add(Layer::Nwell, row.nwell(width));
  cell.add(Layer::Nsdm, {0, -overhang, width, nsdm_top});
  cell.add(Layer::Psdm, {0, psdm_bottom, width, row.height + overhang});
  cell.add(Layer::StdCell, row.stdcell(width));

  // well pins sit on the rails at the first track, as in sky130_fd_sc_hd
  Coord half = cut_size / 2;
  Coord x = row.track_x0;
  cell.add_pin({"VPB", Direction::Inout, Use::Power, Layer::Nwell,
                {x - half, row.height - half, x + half, row.height + half}});
  cell.add_pin({"VNB", Direction::Inout, Use::Ground, Layer::Pwell, {x - half, -half, x + half, half}});
}

}  // namespace rungclamp
