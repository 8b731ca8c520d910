#include "benches/chain_sta.h"

#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <regex>
#include <sstream>

#include "characterise/logic.h"
#include "characterise/ngspice.h"

namespace rungclamp {

namespace {

constexpr double delay_tolerance = 0.10;
constexpr double transition_tolerance = 0.10;

const char* const report_start = "parity chain input ";
const char* const report_end = "parity chain done";

std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  for (std::string line; std::getline(stream, line);) lines.push_back(line);
  return lines;
}

int brace_balance(const std::string& line) {
  int balance = 0;
  for (char c : line) balance += c == '{' ? 1 : c == '}' ? -1 : 0;
  return balance;
}

// One past the line that closes the group opened on line `start`
template <typename Where>
std::size_t group_end(const std::vector<std::string>& lines, std::size_t start, const Where& where) {
  int depth = brace_balance(lines[start]);
  if (depth <= 0) throw ChainStaError(where(start) + ": group does not open on its first line");
  std::size_t end = start + 1;
  for (; end < lines.size() && depth > 0; ++end) depth += brace_balance(lines[end]);
  if (depth != 0) throw ChainStaError(where(start) + ": group does not close");
  return end;
}

// The group's own lines, outside any group nested in it
std::vector<std::size_t> own_lines(const std::vector<std::string>& lines, std::size_t start, std::size_t end) {
  std::vector<std::size_t> own;
  int depth = brace_balance(lines[start]);
  for (std::size_t line = start + 1; line < end; ++line) {
    if (depth == 1) own.push_back(line);
    depth += brace_balance(lines[line]);
  }
  return own;
}

double number(const std::string& text, const std::string& where) {
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || *end != '\0' || !std::isfinite(value)) {
    throw ChainStaError(where + ": " + text + " is not a number");
  }
  return value;
}

bool within(double deck, double sta, double tolerance) {
  if (!std::isfinite(deck) || !std::isfinite(sta) || !(deck > 0) || !(sta > 0)) return false;
  return std::fabs(deck / sta - 1) <= tolerance;
}

std::string quoted(const std::filesystem::path& path) {
  std::string text = "'";
  for (char c : path.string()) text += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return text + "'";
}

}  // namespace

double StaEdge::total() const {
  double sum = 0;
  for (double stage : stages) sum += stage;
  return sum;
}

std::string chain_verilog(const std::string& cell, std::size_t stages) {
  auto net = [](std::size_t k) { return k == 0 ? std::string("in") : "n" + std::to_string(k); };
  std::ostringstream text;
  text << "module parity_chain (in, zero, awake, " << net(stages) << ");\n"
       << "  input in, zero, awake;\n  output " << net(stages) << ";\n";
  for (std::size_t k = 1; k < stages; ++k) text << "  wire " << net(k) << ";\n";
  text << "  wire load;\n";
  for (std::size_t k = 1; k <= stages + 1; ++k) {
    text << "  " << cell << " u" << k << " (.A(" << net(k - 1) << "), .B(zero), .SLEEP_B(awake), .X("
         << (k > stages ? std::string("load") : net(k)) << "));\n";
  }
  text << "endmodule\n";
  return text.str();
}

std::string chain_liberty(const std::string& text, const std::string& source, const std::string& cell) {
  static const std::regex cell_start(R"re(^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\))re");
  static const std::regex pin_start(R"re(^\s*pin\s*\()re");
  static const std::regex timing_start(R"re(^\s*timing\s*\(\s*\))re");
  static const std::regex output_direction(R"re(^\s*direction\s*:\s*"?output"?\s*;)re");
  static const std::regex capacitance(R"re(^(\s*(rise_|fall_)?capacitance\s*:).*$)re");
  static const std::regex related_pin(R"re(^\s*related_pin\s*:\s*"?([^";]*?)"?\s*;)re");
  static const std::regex when(R"re(^\s*when\s*:\s*"([^"]*)"\s*;)re");

  std::vector<std::string> lines = split_lines(text);
  std::vector<bool> dropped(lines.size(), false);
  auto where = [&](std::size_t line) { return source + ":" + std::to_string(line + 1); };

  std::smatch match;
  std::size_t cell_line = lines.size();
  for (std::size_t i = 0; i < lines.size() && cell_line == lines.size(); ++i) {
    if (std::regex_search(lines[i], match, cell_start) && match[1] == cell) cell_line = i;
  }
  if (cell_line == lines.size()) throw ChainStaError(source + ": no cell " + cell);

  std::size_t outputs = 0;
  std::size_t kept = 0;
  const std::size_t cell_end = group_end(lines, cell_line, where);
  for (std::size_t i = cell_line + 1; i < cell_end; ++i) {
    if (!std::regex_search(lines[i], pin_start)) continue;
    const std::size_t pin_end = group_end(lines, i, where);
    const std::vector<std::size_t> pin_lines = own_lines(lines, i, pin_end);
    bool output = false;
    for (std::size_t line : pin_lines) output = output || std::regex_search(lines[line], output_direction);
    if (!output) {
      i = pin_end - 1;
      continue;
    }
    ++outputs;
    for (std::size_t line : pin_lines) lines[line] = std::regex_replace(lines[line], capacitance, "$1 0;");

    for (std::size_t j = i + 1; j < pin_end; ++j) {
      if (!std::regex_search(lines[j], timing_start)) continue;
      const std::size_t timing_end = group_end(lines, j, where);
      std::string pin;
      std::string condition;
      for (std::size_t line : own_lines(lines, j, timing_end)) {
        if (std::regex_search(lines[line], match, related_pin)) pin = match[1];
        if (std::regex_search(lines[line], match, when)) condition = match[1];
      }
      bool holds = pin == "A";
      if (holds && !condition.empty()) {
        try {
          holds = Expression::parse(condition).eval({{"B", false}, {"SLEEP_B", true}});
        } catch (const LogicError& error) {
          throw ChainStaError(where(j) + ": when \"" + condition + "\" of the arc from A: " + error.what());
        }
      }
      if (holds) {
        ++kept;
      } else {
        for (std::size_t line = j; line < timing_end; ++line) dropped[line] = true;
      }
      j = timing_end - 1;
    }
    i = pin_end - 1;
  }
  if (outputs == 0) throw ChainStaError(source + ": " + cell + " has no output pin");
  if (kept == 0) throw ChainStaError(source + ": " + cell + " has no arc from A with B low and SLEEP_B high");

  std::string copy;
  for (std::size_t i = 0; i < lines.size(); ++i) {
    if (!dropped[i]) copy += lines[i] + "\n";
  }
  return copy;
}

std::string chain_sta_script(const std::string& liberty_path, const ChainSetup& setup) {
  const std::string last = "n" + std::to_string(setup.stages);
  std::ostringstream text;
  text << "read_liberty " << liberty_path << "\n"
       << "read_verilog chain.v\nlink_design parity_chain\n"
       << "set_cmd_units -time ns -capacitance pF\n"
       << "create_clock -name virtual -period 1000\n"
       << "set_input_delay 0 -clock virtual [get_ports in]\n"
       << "set_output_delay 0 -clock virtual [get_ports " << last << "]\n"
       << "set_input_transition " << deck_number(setup.slew_ps / 1000) << " [get_ports in]\n"
       << "set_load 0 [get_ports " << last << "]\n"
       << "set_case_analysis 0 [get_ports zero]\n"
       << "set_case_analysis 1 [get_ports awake]\n";
  for (const std::string edge : {"rise", "fall"}) {
    text << "puts \"" << report_start << edge << "\"\n"
         << "report_checks -" << edge << "_from [get_ports in] -to [get_ports " << last
         << "] -format full -fields {slew} -digits 5\n";
  }
  text << "puts \"" << report_end << "\"\n";
  return text.str();
}

std::vector<StaEdge> parse_chain_report(const std::string& text, const std::string& source, std::size_t stages) {
  static const std::regex complaint(R"((^|\W)(error|warning)(\W|$))", std::regex::icase);
  static const std::regex stage_line(R"(^\s*(\S+)\s+(\S+)\s+(\S+)\s+([\^v])\s+u(\d+)/X\s+\((\S+)\)\s*$)");

  std::vector<StaEdge> edges;
  bool done = false;
  bool arrival = false;
  const std::vector<std::string> lines = split_lines(text);
  for (std::size_t i = 0; i < lines.size(); ++i) {
    const std::string& line = lines[i];
    const std::string where = source + ":" + std::to_string(i + 1);
    if (std::regex_search(line, complaint)) throw ChainStaError(where + ": " + line);
    if (line.rfind(report_start, 0) == 0) {
      if (!edges.empty() && !arrival) throw ChainStaError(where + ": the input " + edges.back().edge + " path has no arrival");
      const std::string edge = line.substr(std::string(report_start).size());
      if (edge != "rise" && edge != "fall") throw ChainStaError(where + ": unknown edge " + edge);
      edges.push_back({edge, {}, 0});
      arrival = false;
      continue;
    }
    if (line == report_end) {
      done = true;
      continue;
    }
    if (edges.empty()) continue;
    StaEdge& edge = edges.back();
    if (line.find("data arrival time") != std::string::npos && !arrival) {
      arrival = true;
      continue;
    }

    std::smatch match;
    if (arrival || !std::regex_match(line, match, stage_line)) continue;
    const std::size_t stage = std::stoul(match[5]);
    if (stage != edge.stages.size() + 1 || stage > stages) {
      throw ChainStaError(where + ": stage u" + std::string(match[5]) + " out of order");
    }
    const std::string mark = edge.edge == "rise" ? "^" : "v";
    if (match[4] != mark) {
      throw ChainStaError(where + ": u" + std::string(match[5]) + "/X moves " + std::string(match[4]) +
                          " on the input " + edge.edge);
    }
    edge.transition = number(match[1], where) * 1e-9;
    edge.stages.push_back(number(match[2], where) * 1e-9);
  }
  if (!done) throw ChainStaError(source + ": the report stops before its end");
  if (edges.size() != 2 || edges[0].edge != "rise" || edges[1].edge != "fall") {
    throw ChainStaError(source + ": expected the input rise and fall paths");
  }
  for (const StaEdge& edge : edges) {
    if (edge.stages.size() != stages) {
      throw ChainStaError(source + ": the input " + edge.edge + " path has " + std::to_string(edge.stages.size()) +
                          " stages, not " + std::to_string(stages));
    }
  }
  if (!arrival) throw ChainStaError(source + ": the input fall path has no arrival");
  return edges;
}

std::vector<StaEdge> run_chain_sta(const std::string& liberty_path, const std::string& cell, const ChainSetup& setup,
                                   const std::filesystem::path& folder) {
  namespace fs = std::filesystem;
  std::ifstream input(liberty_path);
  std::stringstream library;
  library << input.rdbuf();
  if (!input) throw ChainStaError(liberty_path + ": cannot read");

  fs::create_directories(folder);
  {
    std::ofstream library_copy(folder / "chain.lib");
    library_copy << chain_liberty(library.str(), liberty_path, cell);
    std::ofstream verilog(folder / "chain.v");
    verilog << chain_verilog(cell, setup.stages);
    std::ofstream script(folder / "chain.tcl");
    script << chain_sta_script("chain.lib", setup);
    if (!library_copy || !verilog || !script) throw ChainStaError(folder.string() + ": cannot write the STA files");
  }

  const fs::path log = folder / "sta.log";
  const std::string command = "cd " + quoted(folder) + " && sta -no_init -no_splash -exit chain.tcl > sta.log 2>&1";
  const int status = std::system(command.c_str());
  if (status == -1 || !WIFEXITED(status)) throw ChainStaError(log.string() + ": sta did not run");
  if (WEXITSTATUS(status) == 127) throw ChainStaError("sta is not on the PATH");
  std::ifstream report(log);
  std::stringstream text;
  text << report.rdbuf();
  if (!report) throw ChainStaError(log.string() + ": no log");
  std::vector<StaEdge> edges = parse_chain_report(text.str(), log.string(), setup.stages);
  if (WEXITSTATUS(status) != 0) throw ChainStaError(log.string() + ": sta exited with " + std::to_string(WEXITSTATUS(status)));
  return edges;
}

bool chain_delay_agrees(double deck, double sta) { return within(deck, sta, delay_tolerance); }
bool chain_transition_agrees(double deck, double sta) { return within(deck, sta, transition_tolerance); }

std::size_t compare_chain(const std::string& prefix, const ChainPenalty& deck, const std::vector<StaEdge>& sta,
                          std::ostream& out) {
  std::size_t misses = 0;
  out << std::fixed;
  for (const ChainEdge& edge : deck.edges) {
    const StaEdge* timed = nullptr;
    for (const StaEdge& candidate : sta) {
      if (candidate.edge == edge.edge) timed = &candidate;
    }
    if (timed == nullptr) throw ChainStaError("OpenSTA gave no path for the input " + edge.edge);

    const bool delay = chain_delay_agrees(edge.footed_total(), timed->total());
    const bool transition = chain_transition_agrees(edge.footed_transition, timed->transition);
    misses += (delay ? 0 : 1) + (transition ? 0 : 1);
    out << prefix << "input " << edge.edge << ": chain " << std::setprecision(1) << edge.footed_total() * 1e12
        << " ps against " << timed->total() * 1e12 << " ps in OpenSTA (" << std::showpos << std::setprecision(2)
        << (edge.footed_total() / timed->total() - 1) * 100 << std::noshowpos << "%"
        << (delay ? "" : ", more than 10% apart") << "), last transition " << std::setprecision(1)
        << edge.footed_transition * 1e12 << " ps against " << timed->transition * 1e12 << " ps ("
        << std::showpos << std::setprecision(2) << (edge.footed_transition / timed->transition - 1) * 100
        << std::noshowpos << "%" << (transition ? "" : ", more than 10% apart") << ")\n";
    out << prefix << "input " << edge.edge << " stages in OpenSTA:" << std::setprecision(1);
    for (double stage : timed->stages) out << " " << stage * 1e12;
    out << " ps\n";
  }
  return misses;
}

}  // namespace rungclamp
