#pragma once

#include "characterise/logic.h"
#include "geometry/geometry.h"
#include "kit/kit.h"

namespace rungclamp {

Cell make_rc_invf_1(const Kit& kit);

// Y = !A while SLEEP_B is high. Asleep, the pfet still drives Y high for
// A = 0, and Y floats for A = 1.
CellLogic rc_invf_1_logic();

}  // namespace rungclamp
