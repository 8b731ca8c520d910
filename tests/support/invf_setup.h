#pragma once

#include "characterise/characterise.h"
#include "support/scratch.h"

namespace rungclamp::test_support {

// The setup that tests/cases/characterise/invf_tt.out was run with
inline SimSetup invf_setup() {
  SimSetup setup;
  setup.netlist = case_path("characterise/invf.spice");
  setup.vdd = 1.8;
  setup.grid = {{50}, {1.2, 7.1}};
  return setup;
}

}  // namespace rungclamp::test_support
