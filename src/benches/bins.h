#pragma once

// Sweep of the kit's MOS bins: off and on current per um at every corner, and
// the (W, L) points where a sleep device leaks less than the low-Vt logic
// devices of its polarity

#include <iosfwd>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/corners.h"
#include "characterise/ngspice.h"
#include "spice/spice.h"

namespace rungclamp {

class BinsError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Short type names, without the kit prefix
inline const std::vector<std::string> bin_types = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt"};
// High-Vt types, footers of nfet_01v8 and headers of pfet_01v8_hvt
inline const std::vector<std::string> sleep_types = {"nfet_01v8", "pfet_01v8_hvt"};
// Low-Vt types, which set the bar of the sleep type at the same index
inline const std::vector<std::string> logic_types = {"nfet_01v8_lvt", "pfet_01v8"};
inline const std::vector<int> sweep_widths_nm = {420, 500, 550, 650, 740, 840, 1000};
inline const std::vector<int> main_lengths_nm = {150, 180, 200, 250};
inline constexpr int length_step_nm = 5;
inline constexpr int min_length_nm = 150;

struct BinPoint {
  std::string type;
  int width_nm = 0;
  int length_nm = 0;

  bool operator<(const BinPoint& other) const;
  bool operator==(const BinPoint& other) const;
};

// "nfet_01v8 0.42/0.18"
std::string point_text(const BinPoint& point);
// 0.42, 0.50, 0.675, 1.00
std::string length_text(int nm);

// A MOS device of a schematic. A sleep device has SLEEP_B or SLEEP on its gate.
struct DrawnDevice {
  std::string cell;
  std::string file;
  int line = 0;
  std::string name;
  BinPoint point;
  bool sleep = false;
};

// What a drawn device is to the sweep. A sleep device must sit at a sleep
// point, a low-Vt device that is not a sleep device sets the bar of its
// polarity, and a high-Vt device that is not a sleep device (such as the
// always-on A0 inverter of rc_mux2fh_1) sets no bar and is held below it.
enum class DeviceRole { sleep, low_vt, high_vt };
DeviceRole device_role(const DrawnDevice& device);

// 0 for an nfet type, 1 for a pfet type: the index into sleep_types and logic_types
std::size_t polarity_of(const std::string& type);

// MOS devices of one netlist. Throws BinsError for a model outside bin_types
// or a device without w or l, or whose W or L is not a whole nm.
std::vector<DrawnDevice> drawn_devices(const SpiceNetlist& netlist, const std::string& cell);

// Every FOLDER/*/*.spice in name order, and their devices. Throws BinsError
// when there is none or one cannot be read.
std::vector<DrawnDevice> read_drawn_devices(const std::string& folder, std::vector<std::string>& files);

// Main lengths and their neighbours 5 nm away, never under min_length_nm
std::vector<int> sweep_lengths_nm();

// Points a sleep point is judged over: itself, L 5 nm either side (not under
// min_length_nm) and the next smaller and next larger sweep width at its L
std::vector<BinPoint> judged_points(const BinPoint& point);

// Every type at every sweep width and length, every drawn point and the
// points that judge it, sorted
std::vector<BinPoint> sweep_points(const std::vector<DrawnDevice>& drawn);

// Figures in A per um of drawn width
struct PointFigures {
  double off = 0;
  double on_linear = 0;     // |Vgs| = vdd, |Vds| = 0.1 V
  double on_saturated = 0;  // |Vgs| = |Vds| = vdd
};

// Junction leakage with the full vdd across it, A per um2 of drain area and A
// per um of drain edge other than the gate edge. A figure the run cannot tell
// from the channel current it rides on is not resolved, and holds the most it
// can be.
struct JunctionFigure {
  double value = 0;
  bool resolved = false;
};

struct JunctionFigures {
  JunctionFigure area;
  JunctionFigure edge;
};

// Part of the channel current below which a junction figure is not resolved
inline constexpr double junction_resolution = 1e-12;
// Steps of the device's current below which a junction figure is not resolved
inline constexpr double junction_steps = 100;
// Significant figures the deck prints
inline constexpr int printed_digits = 15;

// Step in which a run reports the currents of one device. The kit puts rsh * nrd
// in series with the drain, and ngspice finds the drain current as a difference
// of two currents near vdd / (rsh * nrd), so the current comes out in rounding
// units of that. The step is the coarsest power of two of which every current
// is a whole multiple to within its printed digits, or the last printed digit
// when there is none. Throws BinsError for no current or one that is not
// positive.
double current_step(const std::vector<double>& currents);

// Least extra current a junction figure can be told by: junction_resolution of
// the bare device's current or junction_steps steps, whichever is larger
double junction_floor(double bare, double step);

// Figure of a type from its two junction points: the larger of two figures, a
// figure over a bound, and the smaller of two bounds, because the junction
// leaks less than either
JunctionFigure reported_junction(const JunctionFigure& first, const JunctionFigure& second);

struct CornerFigures {
  std::string corner;
  std::map<BinPoint, PointFigures> points;
  std::map<std::string, JunctionFigures> junctions;
};

// Drain area of the junction area device and extra drain edge of the edge device
inline constexpr double junction_area_um2 = 1.0;
inline constexpr double junction_edge_um = 100.0;

// One circuit with three biased devices per point and the junction devices of
// each type, and one op
std::string sweep_deck(const std::vector<BinPoint>& points, const Corner& corner);

// Figures of a finished deck. Throws BinsError for a missing figure, a current
// of the wrong sign or zero, or junction leakage that is not positive.
CornerFigures read_sweep(const NgspiceOutput& output, const std::vector<BinPoint>& points, const std::string& corner);
// Same from the text of a log; a garbled log throws NgspiceError.
CornerFigures read_sweep_log(const std::string& text, const std::string& source, const std::vector<BinPoint>& points,
                             const std::string& corner);

// Off current of a point at a corner; throws BinsError when it was not swept
double off_current(const CornerFigures& figures, const BinPoint& point);

struct Worst {
  double off = 0;
  BinPoint point;
};

// The least off current per um among the logic points given. Throws BinsError
// when there is none or one was not swept.
Worst least_logic(const CornerFigures& figures, const std::vector<BinPoint>& logic);

// The largest off current per um among judged_points(point)
Worst judged_off(const CornerFigures& figures, const BinPoint& point);

struct SleepPoint {
  BinPoint point;
  std::vector<Worst> judged;  // one per corner
};

// One polarity: its sleep type is judged against the least drawn point of its logic type
struct PolarityBar {
  std::string sleep_type;
  std::string logic_type;
  std::vector<BinPoint> logic;  // drawn low-Vt points of logic_type
  std::vector<Worst> bars;      // least logic point, one per corner, none without a logic point
};

// Drawn point of high-Vt devices that are not sleep devices
struct HighVtPoint {
  BinPoint point;
  std::vector<std::string> cells;
  std::vector<Worst> judged;  // one per corner
  bool below = true;          // under the bar at every corner
};

struct BinJudgement {
  std::vector<PolarityBar> polarities;     // nfet, then pfet
  std::vector<SleepPoint> sleep_points;    // sleep types at sweep widths and main lengths
  std::vector<HighVtPoint> high_vt_points;
  std::vector<std::string> findings;       // drawn sleep devices off a sleep point, high-Vt devices over their bar
};

// Judges every candidate and every drawn sleep device against the bar of its
// polarity at every corner (strictly below), and holds every drawn high-Vt
// device that is not a sleep device below the same bar. Throws BinsError when a
// polarity with such a device or a sleep device has no low-Vt logic point, or a
// drawn point is missing from a corner.
BinJudgement judge_bins(const std::vector<CornerFigures>& corners, const std::vector<DrawnDevice>& drawn);

// What the document says made it
struct BinsSource {
  std::string command;
  std::string commit;  // "e218539", or "e218539-dirty" for a tree with uncommitted changes
  std::vector<std::string> schematics;
  std::string simulator;  // "ngspice-45"
  std::string kit;        // "sky130A of open_pdks 1.0.493 (sky130_fd_pr afc63d29f811)"
};

// "ngspice-45" from the text of ngspice --version; throws BinsError when it names
// no version
std::string ngspice_version_of(const std::string& text);
// Same from running ngspice --version; throws BinsError when it does not run
std::string ngspice_version();

// The kit named by PDK (pdk, sky130A when empty) with the version of open_pdks
// and sky130_fd_pr in kit_folder/.config/nodeinfo.json, else of open_pdks in
// kit_folder/SOURCES, else none. Throws BinsError for a kit other than sky130A,
// whose models the decks read, or a version file that cannot be read or names
// no open_pdks version.
std::string kit_text(const std::string& pdk, const std::string& kit_folder);

// The document's line that names the commit of its run. make devices leaves it
// out when it compares a new table with the committed one.
inline constexpr std::string_view bins_commit_line = "This run was made on commit ";

void write_bins_doc(std::ostream& out, const std::vector<Corner>& corners, const std::vector<CornerFigures>& figures,
                    const BinJudgement& judgement, const BinsSource& source);

struct DevicesOptions {
  std::string limits;
  std::string cells;
  std::string out;
  std::string doc;
  std::string commit;
  int jobs = 1;
};

// The whole sweep: one ngspice process per corner in out/CORNER, the
// document, and the verdict. Returns 0 when every drawn sleep device is at a
// sleep point and every other high-Vt device is below its bar; throws for a
// failed run.
int run_devices(const DevicesOptions& options, std::ostream& out, std::ostream& err);

}  // namespace rungclamp
