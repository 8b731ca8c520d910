#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace rungclamp {

// rungclamp footer-point CELL --netlist FILE --corner NAME [--corner NAME] --out DIR
//                      [--limits FILE] [--slew-ps 50] [--load-ff 10] [--kit CELL --kit-netlist FILE]
int footer_point_command(const std::vector<std::string>& args, std::ostream& out);

}  // namespace rungclamp
