#pragma once

#include <string>
#include <vector>

#include "characterise/logic.h"
#include "geometry/geometry.h"
#include "kit/kit.h"

namespace rungclamp {

using Generator = Cell (*)(const Kit&);

struct CellEntry {
  std::string name;
  Generator generate = nullptr;
  // the logic that Liberty and Verilog state, for the characteriser
  CellLogic (*logic)() = nullptr;
};

// Every cell of the library, in the order `rungclamp cells` lists them
const std::vector<CellEntry>& registered_cells();

// nullptr when the name is not in the list
const CellEntry* find_cell(const std::vector<CellEntry>& cells, const std::string& name);

}  // namespace rungclamp
