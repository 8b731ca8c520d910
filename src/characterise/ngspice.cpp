#include "characterise/ngspice.h"

#include <sys/wait.h>

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <regex>
#include <sstream>

namespace rungclamp {

namespace {

// ngspice writes these for every failure we have met: a missing model bin, a
// failed measure, a singular matrix, a bad node, an aborted analysis.
const std::regex error_line(
    R"((^|\W)(error|fatal|aborted|abort|could not|cannot|can't|failed|singular|too small|no such|not found|unknown)(\W|$))",
    std::regex::icase);

const std::regex figure_line(R"(^\s*([A-Za-z_][\w.()\[\]#:]*)\s*=\s*(\S+)(\s.*)?$)");

std::string quoted(const std::filesystem::path& path) {
  std::string text = "'";
  for (char c : path.string()) text += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return text + "'";
}

}  // namespace

double NgspiceOutput::single(const std::string& name) const {
  auto found = values.find(name);
  if (found == values.end()) throw NgspiceError(source + ": no figure " + name);
  if (found->second.size() != 1) {
    throw NgspiceError(source + ": figure " + name + " printed " + std::to_string(found->second.size()) + " times");
  }
  return found->second.front();
}

NgspiceOutput parse_ngspice_output(const std::string& text, const std::string& source) {
  NgspiceOutput output;
  output.source = source;

  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    const std::string where = source + ":" + std::to_string(number) + ": ";
    if (std::regex_search(line, error_line)) throw NgspiceError(where + line);

    std::smatch match;
    if (!std::regex_match(line, match, figure_line)) continue;
    const std::string value = match[2];
    char* end = nullptr;
    const double figure = std::strtod(value.c_str(), &end);
    if (end == value.c_str() || *end != '\0' || !std::isfinite(figure)) {
      throw NgspiceError(where + "figure " + std::string(match[1]) + " is not a number: " + value);
    }
    output.values[match[1]].push_back(figure);
  }
  if (output.values.empty()) throw NgspiceError(source + ": no figures printed");
  return output;
}

std::string deck_number(double value) {
  std::ostringstream text;
  text << std::setprecision(8) << value;
  return text.str();
}

std::string corner_header(const Corner& corner) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw NgspiceError("PDK_ROOT is not set");
  std::ostringstream text;
  text << ".lib " << root << "/sky130A/libs.tech/combined/sky130.lib.spice " << corner.process << "\n"
       << ".temp " << corner.temp << "\n"
       << ".option gmin=1e-15\n"
       << ".param vdd=" << corner.vdd << "\n";
  for (const auto& [name, value] : corner.params) text << ".param " << name << "=" << value << "\n";
  return text.str();
}

NgspiceOutput run_ngspice(const std::filesystem::path& folder, const std::string& deck_text) {
  namespace fs = std::filesystem;
  fs::create_directories(folder);

  // ngspice reads .spiceinit from the folder it starts in
  {
    std::ofstream init(folder / ".spiceinit");
    init << "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";
    std::ofstream deck(folder / "deck.sp");
    deck << deck_text;
    if (!init || !deck) throw NgspiceError(folder.string() + ": cannot write the deck");
  }

  const fs::path log = folder / "ngspice.log";
  const std::string command = "cd " + quoted(folder) + " && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1";
  const int status = std::system(command.c_str());
  if (status == -1 || !WIFEXITED(status)) throw NgspiceError(log.string() + ": ngspice did not run");
  if (WEXITSTATUS(status) == 127) throw NgspiceError("ngspice is not on the PATH");

  std::ifstream input(log);
  std::stringstream text;
  text << input.rdbuf();
  if (!input) throw NgspiceError(log.string() + ": no log");
  NgspiceOutput output = parse_ngspice_output(text.str(), log.string());
  if (WEXITSTATUS(status) != 0) {
    throw NgspiceError(log.string() + ": ngspice exited with " + std::to_string(WEXITSTATUS(status)));
  }
  return output;
}

}  // namespace rungclamp
