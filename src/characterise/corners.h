#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace rungclamp {

class CornerError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct Corner {
  std::string name;
  std::string process;  // tt ss ff sf fs
  double vdd = 0;
  double temp = 0;
  std::map<std::string, double> params;
};

// The [[corner]] tables of a limits file, in file order. Throws CornerError for
// a file that cannot be read, has no corner, or has a corner without name,
// process, vdd or temp.
std::vector<Corner> read_corners(const std::string& limits_path);

// One [[spec]] row of a limits file. An empty corner list means every corner.
struct SpecRow {
  std::string name;
  std::optional<double> max;
  std::optional<double> min;
  std::vector<std::string> corners;

  bool applies_at(const std::string& corner) const;
};

// Throws CornerError for a missing file or row, or a bound that is not a number.
SpecRow read_spec_row(const std::string& limits_path, const std::string& name);

// Throws CornerError naming the corners there are.
const Corner& find_corner(const std::vector<Corner>& corners, const std::string& name);

}  // namespace rungclamp
