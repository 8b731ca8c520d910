#pragma once

#include "characterise/logic.h"
#include "geometry/geometry.h"
#include "kit/kit.h"

namespace rungclamp {

Cell make_rc_mux2fh_1(const Kit& kit);

// X = S ? A1 : A0 while awake. Asleep, header and footer are off and X
// floats for every input.
CellLogic rc_mux2fh_1_logic();

}  // namespace rungclamp
