#pragma once

#include "characterise/logic.h"
#include "geometry/geometry.h"
#include "kit/kit.h"

namespace rungclamp {

Cell make_rc_xor2f_1(const Kit& kit);

// X = A ^ B while SLEEP_B is high. Asleep, the clamp holds X high for every
// input.
CellLogic rc_xor2f_1_logic();

}  // namespace rungclamp
