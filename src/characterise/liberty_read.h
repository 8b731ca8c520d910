#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace rungclamp {

// Every failure names the file and, where there is one, the line
class LibertyReadError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// A simple attribute (name : value ;) has one value; a complex one
// (name (a, b) ;) has its arguments. Quotes are taken off.
struct LibertyAttribute {
  std::string name;
  std::vector<std::string> values;
  bool complex = false;
  int line = 0;
};

struct LibertyGroup {
  std::string name;
  std::vector<std::string> args;
  std::vector<LibertyAttribute> attributes;
  std::vector<LibertyGroup> groups;
  std::string file;
  int line = 0;

  // "file:line: " for messages
  std::string where() const;
  // The one simple attribute of that name, else LibertyReadError
  std::string simple(const std::string& attribute) const;
  bool has(const std::string& attribute) const;
  // The one complex attribute of that name, else LibertyReadError
  const LibertyAttribute& complex(const std::string& attribute) const;
};

// The library group of the text. Groups, simple and complex attributes,
// /* */ comments, quoted strings and backslash-newline continuations are
// read, and anything else throws LibertyReadError with the line.
LibertyGroup parse_liberty(const std::string& text, const std::string& file);
LibertyGroup read_liberty(const std::string& path);

// Throws LibertyReadError unless time_unit is 1ns and capacitive_load_unit
// is (1, pf), the units every lookup assumes.
void check_liberty_units(const LibertyGroup& library);

// One table entry of a timing group: the group of the output pin whose
// related_pin and when match (an empty when matches a group without one),
// and the entry at a slew (ns) and load (pF) that lie on index_1 and index_2
// within a relative 1e-6.
struct LibertyQuery {
  std::string cell;
  std::string pin;
  std::string related_pin;
  std::string when;
  std::string table;  // cell_rise, cell_fall, rise_transition or fall_transition
  double slew_ns = 0;
  double load_pf = 0;
};

// Throws LibertyReadError for a missing cell or pin, no or two matching
// timing groups, a missing table or index, rows of another shape than the
// indices, a number that does not parse, or a point off the grid.
double liberty_entry(const LibertyGroup& library, const LibertyQuery& query);

}  // namespace rungclamp
