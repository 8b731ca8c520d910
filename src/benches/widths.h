#pragma once

// Template width and length check for schematics

#include <filesystem>
#include <string>
#include <vector>

#include "characterise/corners.h"
#include "characterise/ngspice.h"
#include "spice/spice.h"

namespace rungclamp {

// Every MOS device must use one of the template models (kit/template_widths.h)
// with W at or above the model's minimum and L at or above the template
// minimum. The header must also hold exactly one statement of the smallest
// width of each model used and the L of the devices at that width, in the form
//   * smallest widths: nfet_01v8 0.42 um at L 0.18 um, pfet_01v8 0.65 um at L 0.25 um
// A model drawn at more than one L at its smallest width is named once for each L,
//   * smallest widths: nfet_01v8 0.42 um at L 0.15 um, nfet_01v8 0.42 um at L 0.18 um
// Findings read "file:line: message"; an empty list passes.
std::vector<std::string> check_template_widths(const SpiceNetlist& netlist);

// Same, from a file. A file that cannot be read gives one finding, never a pass.
std::vector<std::string> check_template_widths_file(const std::string& path);

// One device for each distinct (model, W, L) of the template models in a
// netlist, with the first device that uses it
struct WidthPoint {
  std::string model;
  double width_nm = 0;
  double length_nm = 0;
  std::string device;
  int line = 0;
};
std::vector<WidthPoint> width_points(const SpiceNetlist& netlist);

// Deck with one biased device per point and one op, printing i(vN) for point N
std::string width_deck(const std::vector<WidthPoint>& points, const Corner& corner);

// Findings for the points of path that output has no figure for
std::vector<std::string> missing_width_figures(const std::string& path, const std::vector<WidthPoint>& points,
                                               const NgspiceOutput& output);

// Runs the deck of a schematic in folder and returns findings: an ngspice error
// (a missing model bin reads "could not find a valid modelname"), a point with
// no figure, or a schematic without points. An empty list passes.
std::vector<std::string> run_width_points(const std::string& path, const Corner& corner,
                                          const std::filesystem::path& folder);

}  // namespace rungclamp
