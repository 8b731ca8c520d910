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

double child_cpu_seconds(const std::string& text, const std::string& source) {
  static const std::regex line(R"(^\s*(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s\s*$)");
  std::istringstream lines(text);
  std::string shell, children;
  std::getline(lines, shell);
  std::getline(lines, children);
  std::smatch match;
  if (!std::regex_match(children, match, line)) throw NgspiceError(source + ": no child CPU time in: " + children);
  return 60 * std::stod(match[1]) + std::stod(match[2]) + 60 * std::stod(match[3]) + std::stod(match[4]);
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

std::string control_block() { return ".control\nset num_threads=1\n"; }

void check_one_thread(const std::string& deck_text, const std::string& source) {
  static const std::regex analysis(R"(^(op|tran|ac|dc|noise|pz|sens|tf|disto|pss|optran|run|source)(\s.*)?$)");
  static const std::regex one_thread(R"(^set\s+num_threads\s*=\s*1$)");
  static const std::regex thread_count(R"(^(set|unset)\s+num_threads\b.*$)");
  std::istringstream lines(deck_text);
  bool inside = false;
  bool set = false;
  for (std::string line; std::getline(lines, line);) {
    std::string text;
    for (char c : line) text += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    text.erase(0, text.find_first_not_of(" \t"));
    text.erase(text.find_last_not_of(" \t\r") + 1);
    if (std::regex_match(text, one_thread)) {
      if (!inside) throw NgspiceError(source + ": set num_threads=1 outside a control block");
      set = true;
      continue;
    }
    if (std::regex_match(text, thread_count)) throw NgspiceError(source + ": \"" + text + "\" where one thread is wanted");
    if (text == ".control") {
      inside = true;
      continue;
    }
    if (inside && !set && (text == ".endc" || std::regex_match(text, analysis))) {
      throw NgspiceError(source + ": the control block reaches \"" + text + "\" before set num_threads=1");
    }
  }
  if (!set) throw NgspiceError(source + (inside ? ": the control block never sets num_threads=1" : ": no control block"));
}

namespace {

// written beside the log once a run has exited 0 and its log has been read
const char* const finished_name = "ngspice.done";

std::string file_text(const std::filesystem::path& path) {
  std::ifstream input(path);
  std::stringstream text;
  text << input.rdbuf();
  if (!input) throw NgspiceError(path.string() + ": cannot read");
  return text.str();
}

}  // namespace

void forget_run(const std::filesystem::path& folder) { std::filesystem::remove(folder / finished_name); }

NgspiceOutput run_ngspice(const std::filesystem::path& folder, const std::string& deck_text) {
  namespace fs = std::filesystem;
  check_one_thread(deck_text, (folder / "deck.sp").string());
  fs::create_directories(folder);
  forget_run(folder);

  // ngspice reads .spiceinit from the folder it starts in
  {
    std::ofstream init(folder / ".spiceinit");
    init << "set ngbehavior=hsa\nset ng_nomodcheck\n";
    std::ofstream deck(folder / "deck.sp");
    deck << deck_text;
    if (!init || !deck) throw NgspiceError(folder.string() + ": cannot write the deck");
  }

  const fs::path log = folder / "ngspice.log";
  // the shell's times builtin gives the CPU time of ngspice, its child
  const std::string command = "cd " + quoted(folder) +
                              " && { ngspice -b deck.sp > ngspice.log 2>&1; status=$?; times > ngspice.times; exit $status; }";
  const int status = std::system(command.c_str());
  if (status == -1 || !WIFEXITED(status)) throw NgspiceError(log.string() + ": ngspice did not run");
  if (WEXITSTATUS(status) == 127) throw NgspiceError("ngspice is not on the PATH");

  if (!fs::is_regular_file(log)) throw NgspiceError(log.string() + ": no log");
  NgspiceOutput output = parse_ngspice_output(file_text(log), log.string());
  if (WEXITSTATUS(status) != 0) {
    throw NgspiceError(log.string() + ": ngspice exited with " + std::to_string(WEXITSTATUS(status)));
  }
  output.cpu_s = child_cpu_seconds(file_text(folder / "ngspice.times"), (folder / "ngspice.times").string());
  std::ofstream(folder / finished_name) << "exit 0\n";
  return output;
}

NgspiceOutput read_finished_run(const std::filesystem::path& folder, const std::string& deck_text) {
  namespace fs = std::filesystem;
  const fs::path deck = folder / "deck.sp";
  if (!fs::is_regular_file(deck)) throw NgspiceError(folder.string() + ": no run");
  if (file_text(deck) != deck_text) throw NgspiceError(deck.string() + ": not the deck of these settings and netlist");
  if (!fs::is_regular_file(folder / finished_name)) throw NgspiceError(folder.string() + ": the run did not finish");
  return parse_ngspice_output(file_text(folder / "ngspice.log"), (folder / "ngspice.log").string());
}

}  // namespace rungclamp
