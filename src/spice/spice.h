#pragma once

// Reader for flat SPICE schematics (one or more .subckt blocks, no .include or .lib)

#include <iosfwd>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <string_view>
#include <vector>

namespace rungclamp {

// Thrown for every problem in a netlist; what() reads "file:line: message"
// (or "file: message" when no line applies, as for a missing file).
class SpiceError : public std::runtime_error {
 public:
  SpiceError(const std::string& file, int line, const std::string& message);

  std::string file;
  int line;
};

struct SpiceComment {
  int line = 0;
  std::string text;
};

struct SpiceDevice {
  char kind = 0;  // 'X', 'M', 'R' or 'C'
  std::string name;
  std::vector<std::string> nodes;
  std::string model;  // X and M only, lowercase
  double value = 0;   // R and C only, ohms or farads
  std::map<std::string, double> params;  // lowercase keys, suffixes applied
  int line = 0;

  // X and M only, from w and l (see spice_length_nm)
  std::optional<double> width_nm;
  std::optional<double> length_nm;
};

struct SpiceSubckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<SpiceDevice> devices;
  int line = 0;
};

struct SpiceNetlist {
  std::string file;
  std::vector<SpiceComment> comments;
  std::vector<SpiceSubckt> subckts;
  std::vector<SpiceDevice> devices;  // outside any .subckt

  const SpiceSubckt* find_subckt(std::string_view name) const;
};

// SPICE compares names without regard to case
std::string lowercase(std::string_view text);
bool same_name(std::string_view a, std::string_view b);

// A gate on one of these ports is a sleep device's (SLEEP_B footers, SLEEP headers)
bool is_sleep_port(std::string_view node);

// A sleep device is off while the cell sleeps: an nfet gated by SLEEP_B (a
// footer) or a pfet gated by SLEEP (a header). A pfet gated by SLEEP_B, such
// as the clamp that holds X of rc_xor2f_1 high asleep, is on while asleep and
// off while awake, so it is logic and not a sleep device.
// The model is the device's lowercase model name.
bool is_sleep_device(std::string_view model, std::string_view gate);

// A transistor element: X or M with four nodes and an nfet or pfet model
bool is_mos(const SpiceDevice& device);
bool is_nfet(const SpiceDevice& device);
bool is_pfet(const SpiceDevice& device);
bool is_sleep_device(const SpiceDevice& device);

// SPICE number with an optional scale suffix (t g meg k m mil u n p f a, any
// case), for example 650n, 0.65u, 6.5e-7 or 1meg. Letters after the number
// and suffix are ignored as in SPICE (0.65um, 10v), so 1m is milli and 1f is
// femto. Returns nothing for anything else.
std::optional<double> parse_spice_number(std::string_view text);

// Device w and l in nm. The kit's models run with .option scale=1.0u, so a
// bare 0.65 means 0.65 um. Values below 1e-3 are taken as metres instead, so
// 0.65, 650n, 0.65u and 6.5e-7 all give 650 nm.
double spice_length_nm(double value);

// Names of nodes, devices and subcircuits are kept as written. SPICE compares
// them without regard to case, so callers that match names must do the same.
// The first line is read like any other rather than as a title, because
// schematics are included in decks, never run on their own.
SpiceNetlist read_spice(const std::string& path);
SpiceNetlist parse_spice(std::istream& input, const std::string& file);

// The lines of one subcircuit as written, from its .subckt line to its .ends,
// with trailing blanks cut. Throws SpiceError when the file has none.
std::string subckt_text(const std::string& path, const std::string& name);

// The subcircuit of `subckt` as written in path, renamed to `renamed`. The
// device whose first line has a number in `replaced` is written as the line
// given there, without its continuation lines, and `added` follows the .subckt
// line. Throws SpiceError when the file cannot be read or the subcircuit has
// no .ends.
std::string rewrite_subckt(const std::string& path, const SpiceSubckt& subckt, const std::string& renamed,
                           const std::map<int, std::string>& replaced, const std::string& added = "");

// Throws SpiceError naming path when its subcircuit name is not written as in
// other, or when either file lacks it. A run that kept a copy of its netlist
// is read back only after this.
void require_same_subckt(const std::string& path, const std::string& other, const std::string& name);

}  // namespace rungclamp
