#include "cells/registry.h"

#include "cells/rc_invf_1.h"
#include "cells/rc_mux2fh_1.h"
#include "cells/rc_xor2f_1.h"

namespace rungclamp {

const std::vector<CellEntry>& registered_cells() {
  static const std::vector<CellEntry> cells = {
      {"rc_invf_1", make_rc_invf_1, rc_invf_1_logic},
      {"rc_xor2f_1", make_rc_xor2f_1, rc_xor2f_1_logic},
      {"rc_mux2fh_1", make_rc_mux2fh_1, rc_mux2fh_1_logic},
  };
  return cells;
}

const CellEntry* find_cell(const std::vector<CellEntry>& cells, const std::string& name) {
  for (const CellEntry& entry : cells) {
    if (entry.name == name) return &entry;
  }
  return nullptr;
}

}  // namespace rungclamp
