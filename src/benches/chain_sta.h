#pragma once

#include <filesystem>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "benches/parity_chain.h"

namespace rungclamp {

class ChainStaError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// The footed chain timed by OpenSTA from a Liberty library, in s
struct StaEdge {
  std::string edge;  // rise or fall, of the input and of every node
  std::vector<double> stages;
  double transition = 0;  // at the last stage's output

  double total() const;
};

// Structural Verilog of the chain: stages gates u1 to uN from port in to
// port nN, and gate uN+1 as the load, every B on port zero and every
// SLEEP_B on port awake.
std::string chain_verilog(const std::string& cell, std::size_t stages);

// The library as OpenSTA must see the chain, with the tables as they are.
// In the chain cell's output pins, every timing group is dropped but those
// from A whose `when` holds with B low and SLEEP_B high, because OpenSTA
// honours a `when` under case analysis when it searches for paths but still
// takes the slew of every arc into a pin's slew. The output pins' capacitance
// is set to 0. It is that of the output with its driver off, and OpenSTA adds
// a driver's own pin capacitance to the net it drives, which for a driver that
// is awake counts its output twice, because its tables already hold it.
// Throws ChainStaError on a group that does not close, no such cell, no output
// pin, no timing group left, or a `when` that names another pin.
std::string chain_liberty(const std::string& text, const std::string& source, const std::string& cell);

std::string chain_sta_script(const std::string& liberty_path, const ChainSetup& setup);

// Reads the two paths the script reports. Throws ChainStaError for an error
// or warning line, a missing path, a stage out of order or of the other edge,
// or a figure that is not a number.
std::vector<StaEdge> parse_chain_report(const std::string& text, const std::string& source, std::size_t stages);

// Runs sta on the chain in its own folder, with the library made by chain_liberty
std::vector<StaEdge> run_chain_sta(const std::string& liberty_path, const std::string& cell, const ChainSetup& setup,
                                   const std::filesystem::path& folder);

// The chain delay and the last stage's transition must each agree within 10%. A value that is missing, not positive or not finite never agrees.
bool chain_delay_agrees(double deck, double sta);
bool chain_transition_agrees(double deck, double sta);

// Prints each edge of both and returns how many figures disagree. Throws
// ChainStaError when an edge of one is missing from the other.
std::size_t compare_chain(const std::string& prefix, const ChainPenalty& deck, const std::vector<StaEdge>& sta,
                          std::ostream& out);

}  // namespace rungclamp
