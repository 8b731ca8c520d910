#pragma once

#include "characterise/logic.h"
#include "geometry/geometry.h"
#include "kit/kit.h"

namespace rungclamp {

Cell make_rc_xor2f_1(const Kit& kit);

// X = A ^ B while SLEEP_B is high. Asleep, the sleep pull-up holds the NOR
// output high, so X floats for every input.
CellLogic rc_xor2f_1_logic();

}  // namespace rungclamp
