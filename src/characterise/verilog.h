#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>

#include "characterise/liberty.h"

namespace rungclamp {

class VerilogError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// The table entry that every specify delay is read from. The default is the
// middle of a 7 x 7 grid. A table with one load uses that load whatever `load` is.
struct SpecifyEntry {
  std::size_t slew = 3;  // into index_1
  std::size_t load = 3;  // into index_2
};

// The cell's hand-written model with a specify block from its Liberty tables
// put in just before endmodule, and a first line naming the generator and both
// sources (paths as given). Delays are in ns, so the text must set a
// `timescale of 1ns. Throws VerilogError for text with no endmodule, more than
// one module, a module of another name or a specify block already, for a cell
// with no timing arc, and for an entry outside a table or a negative delay.
std::string timed_verilog(const CellModel& cell, const std::string& verilog_text, const std::string& verilog_path,
                          const std::string& liberty_path, const SpecifyEntry& entry = {});

}  // namespace rungclamp
