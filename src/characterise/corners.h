#pragma once

#include <map>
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

// Throws CornerError naming the corners there are.
const Corner& find_corner(const std::vector<Corner>& corners, const std::string& name);

}  // namespace rungclamp
