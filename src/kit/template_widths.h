#pragma once

#include <cstdint>
#include <string_view>

namespace rungclamp {

struct TemplateWidth {
  std::string_view model;
  std::int64_t min_width_nm;
};

// MOS models allowed in schematics. Every model bin of the four types starts at
// W = 0.42 um, so an nfet_01v8 of 0.36 um, which the drawing rules allow, has no
// model and stops ngspice.
inline constexpr TemplateWidth template_widths[] = {
    {"sky130_fd_pr__nfet_01v8", 420},
    {"sky130_fd_pr__nfet_01v8_lvt", 420},
    {"sky130_fd_pr__pfet_01v8", 420},
    {"sky130_fd_pr__pfet_01v8_hvt", 420},
};

inline constexpr std::int64_t template_min_length_nm = 150;

}  // namespace rungclamp
