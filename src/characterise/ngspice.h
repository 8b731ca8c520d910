#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/corners.h"

namespace rungclamp {

// Diffusion area of a device meant to have none. ngspice's BSIM4 gives a drain
// or source with ad = 0 and pd = 0 a saturation current of 1e-14 A whatever the
// model says, which is more than an nfet_01v8 of 0.42 um leaks at tt, so such a
// device gets this much area instead. Its own junction current is under 1e-20 A.
inline constexpr double bare_drain_area_um2 = 1e-6;

class NgspiceError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Figures a run printed as "name = number", in order; a name printed twice has
// two values. Names are kept as printed, and ngspice prints them in lowercase.
class NgspiceOutput {
 public:
  std::string source;
  std::map<std::string, std::vector<double>> values;
  // user and system time of the run, where run_ngspice ran it
  double cpu_s = 0;

  bool has(const std::string& name) const { return values.count(name) != 0; }
  // Exactly one value under name, else NgspiceError.
  double single(const std::string& name) const;
};

// Reads the text that ngspice -b printed. A line that reports an error, a
// "name = value" line whose value is not a number, or text with no figure at
// all throws NgspiceError, so a garbled or cut log never reads as a result.
NgspiceOutput parse_ngspice_output(const std::string& text, const std::string& source);

// User plus system seconds of the children, from the two lines that the
// shell's times builtin prints. Throws NgspiceError when the second line is
// not of that form.
double child_cpu_seconds(const std::string& text, const std::string& source);

// A number for a deck or a message, to 8 significant figures
std::string deck_number(double value);

// Model and corner lines for a deck: the kit's combined library section for
// the corner's process, its temperature, gmin = 1e-15 and vdd as a parameter.
// PDK_ROOT must be set.
std::string corner_header(const Corner& corner);

// Opening lines of every control block we write. ngspice takes its thread
// count from its variable num_threads (default 2), not from OMP_NUM_THREADS.
std::string control_block();

// Throws NgspiceError when a deck has no control block, when its first one
// runs an analysis or sources a file before it sets num_threads=1, or when
// any line sets num_threads to another value or unsets it.
void check_one_thread(const std::string& deck_text, const std::string& source);

// Removes the mark of a finished run from folder, so a run that is about to
// change the folder's files never reads back as finished.
void forget_run(const std::filesystem::path& folder);

// Runs "ngspice -b" on a deck in its own folder, keeping the log there as
// ngspice.log. A deck that fails check_one_thread, a missing ngspice, a
// non-zero exit, an error line or an empty log throws NgspiceError.
NgspiceOutput run_ngspice(const std::filesystem::path& folder, const std::string& deck_text);

// Reads back a run that run_ngspice finished in folder. Its deck must equal
// deck_text, so a run of other settings or another netlist throws
// NgspiceError, as do a missing folder, a run that did not finish and a
// garbled log.
NgspiceOutput read_finished_run(const std::filesystem::path& folder, const std::string& deck_text);

}  // namespace rungclamp
