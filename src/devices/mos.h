#pragma once

#include <string>
#include <vector>

#include "geometry/geometry.h"
#include "kit/kit.h"

namespace rungclamp {

// A diffusion strip crossed by poly fingers. Source and drain widths are
// listed from left to right, one more than there are gates. Gate lengths are
// listed the same way, or left empty for the kit's shortest gate everywhere.
class MosStack {
 public:
  MosStack(Coord x0, Coord y0, Coord y1, std::vector<Coord> sd_widths, std::vector<Coord> gate_lengths = {});

  int gates() const { return static_cast<int>(sd_widths_.size()) - 1; }
  Coord gate_left(int gate) const;
  Coord gate_right(int gate) const { return gate_left(gate) + gate_lengths_[gate]; }
  Coord sd_left(int region) const;
  Coord sd_right(int region) const { return sd_left(region) + sd_widths_[region]; }
  Rect diffusion() const;
  Coord bottom() const { return y0_; }
  Coord top() const { return y1_; }

  // Draws the diffusion and one poly finger per gate, from y0 to y1.
  void draw(Cell& cell, Coord poly_y0, Coord poly_y1) const;

  static constexpr Coord shortest_gate = 150;

 private:
  Coord x0_;
  Coord y0_;
  Coord y1_;
  std::vector<Coord> sd_widths_;
  std::vector<Coord> gate_lengths_;
};

// The diffusion strips of the gated cells. The n strip is 0.42 um high from
// y = 0.37 um, so lvtn around its gates stays 0.19 um inside the cell edge, and
// the p strip 0.5 um high from 0.18 um inside the nwell. Gates run 0.13 um past
// a strip, and lvtn 0.18 um past an lvt gate.
constexpr Coord ndiff_y0 = 370;
constexpr Coord ndiff_y1 = 790;
constexpr Coord pdiff_y0 = 1485;
constexpr Coord pdiff_y1 = 1985;
constexpr Coord endcap = 130;
constexpr Coord lvtn_over_gate = 180;

// Contact cut sizes and the enclosures we draw around them.
constexpr Coord cut_size = 170;
constexpr Coord li1_over_cut = 80;
constexpr Coord npc_over_cut = 100;
constexpr Coord cut_to_gate = 55;

Rect cut_at(Coord x, Coord y);

// A column of licons on diffusion, bottom edges at ys, left edge at x.
void diff_contacts(Cell& cell, Coord x, const std::vector<Coord>& ys);

// Licon on poly with its npc; the caller draws the poly pad and the li1.
void poly_contact(Cell& cell, Coord x, Coord y);

// li1 and met1 rails with an mcon on every site, and the VGND and VPWR pins.
void row_rails(Cell& cell, const Kit& kit);

// nwell band, nsdm below and psdm above, areaid.standardc, and the VPB and
// VNB pins as the kit's own cells carry them.
void row_wells(Cell& cell, const Kit& kit, Coord nsdm_top, Coord psdm_bottom);

}  // namespace rungclamp
