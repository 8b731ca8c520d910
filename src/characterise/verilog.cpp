#include "characterise/verilog.h"

#include <algorithm>
#include <array>
#include <cctype>
#include <cstdio>
#include <optional>
#include <regex>
#include <set>
#include <vector>

namespace rungclamp {

namespace {

// Comments and strings blanked to spaces, so positions still match the text
std::string code_only(const std::string& text) {
  std::string code = text;
  std::size_t i = 0;
  while (i < code.size()) {
    std::size_t end = i;
    if (code.compare(i, 2, "//") == 0) {
      end = code.find('\n', i);
      if (end == std::string::npos) end = code.size();
    } else if (code.compare(i, 2, "/*") == 0) {
      end = code.find("*/", i + 2);
      end = end == std::string::npos ? code.size() : end + 2;
    } else if (code[i] == '"') {
      end = code.find('"', i + 1);
      end = end == std::string::npos ? code.size() : end + 1;
    } else {
      ++i;
      continue;
    }
    for (std::size_t j = i; j < end; ++j) {
      if (code[j] != '\n') code[j] = ' ';
    }
    i = end;
  }
  return code;
}

std::vector<std::size_t> word_positions(const std::string& code, const std::string& word) {
  std::vector<std::size_t> positions;
  const std::regex pattern("\\b" + word + "\\b");
  for (auto it = std::sregex_iterator(code.begin(), code.end(), pattern); it != std::sregex_iterator(); ++it) {
    positions.push_back(static_cast<std::size_t>(it->position()));
  }
  return positions;
}

// A Liberty condition as a Verilog expression: & becomes &&, | and + become
// ||, a trailing ' becomes a leading !, and 0 and 1 become 1'b0 and 1'b1.
class Condition {
 public:
  Condition(const std::string& text, const std::set<std::string>& inputs) : text_(text), inputs_(inputs) {}

  std::string verilog() {
    std::string out = any_of();
    skip_spaces();
    if (position_ != text_.size()) fail("unexpected text");
    return out;
  }

 private:
  const std::string& text_;
  const std::set<std::string>& inputs_;
  std::size_t position_ = 0;

  [[noreturn]] void fail(const std::string& what) const {
    throw VerilogError("condition \"" + text_ + "\": " + what + " at position " + std::to_string(position_ + 1));
  }

  void skip_spaces() {
    while (position_ < text_.size() && text_[position_] == ' ') ++position_;
  }

  bool take(const std::string& symbols) {
    skip_spaces();
    if (position_ < text_.size() && symbols.find(text_[position_]) != std::string::npos) {
      ++position_;
      return true;
    }
    return false;
  }

  std::string any_of() {
    std::string out = all_of();
    while (take("|+")) out += " || " + all_of();
    return out;
  }

  std::string all_of() {
    std::string out = either();
    while (take("&")) out += " && " + either();
    return out;
  }

  std::string either() {
    std::string out = negated();
    while (take("^")) out += " ^ " + negated();
    return out;
  }

  std::string negated() {
    if (take("!")) return "!" + negated();
    std::string out = primary();
    while (take("'")) out = "!" + out;
    return out;
  }

  std::string primary() {
    skip_spaces();
    if (position_ >= text_.size()) fail("missing operand");
    if (take("(")) {
      std::string inner = any_of();
      if (!take(")")) fail("missing )");
      return "(" + inner + ")";
    }
    const char first = text_[position_];
    if (first == '0' || first == '1') {
      ++position_;
      return first == '0' ? "1'b0" : "1'b1";
    }
    if (!std::isalpha(static_cast<unsigned char>(first)) && first != '_') fail("unexpected character");
    const std::size_t start = position_;
    while (position_ < text_.size() &&
           (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_')) {
      ++position_;
    }
    const std::string name = text_.substr(start, position_ - start);
    if (!inputs_.count(name)) {
      position_ = start;
      fail(name + " is not an input of the cell");
    }
    return name;
  }
};

// The six transitions of a Verilog path delay, in the order it lists them
enum Slot { t01, t10, t0z, tz1, t1z, tz0 };
constexpr std::array<const char*, 6> slot_names{"t01", "t10", "t0z", "tz1", "t1z", "tz0"};

// Delays of one edge of the output, which Liberty gives as cell_rise
// (t01, tz1, t0z) or cell_fall (t10, tz0, t1z), first choice first
constexpr std::array<Slot, 3> rise_slots{t01, tz1, t0z};
constexpr std::array<Slot, 3> fall_slots{t10, tz0, t1z};

Slot slot_of(ArcType type, bool rise) {
  switch (type) {
    case ArcType::combinational: return rise ? t01 : t10;
    case ArcType::three_state_enable: return rise ? tz1 : tz0;
    case ArcType::three_state_disable: return rise ? t0z : t1z;
  }
  return rise ? t01 : t10;
}

std::string figure(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g", value);
  return text;
}

struct Delay {
  double value = 0;
  std::string table;  // cell_rise or cell_fall
  ArcType type = ArcType::combinational;
  double slew_ns = 0;
  double load_pf = 0;

  std::string entry() const { return "at slew " + figure(slew_ns) + " ns, load " + figure(load_pf * 1000) + " fF"; }
};

// Arcs from one input to one output under one condition
struct Path {
  std::string input;
  std::string output;
  std::string when;       // Liberty
  std::string condition;  // Verilog
  std::array<std::optional<Delay>, 6> delays;
  bool three_state = false;
};

Delay read_delay(const Table& table, const char* table_name, ArcType type, const SpecifyEntry& entry,
                 const std::string& where) {
  const std::string what = where + ": " + table_name;
  table.check(what);
  const std::size_t load = table.index_2.size() == 1 ? 0 : entry.load;
  if (entry.slew >= table.index_1.size() || load >= table.index_2.size()) {
    throw VerilogError(what + " has no entry (" + std::to_string(entry.slew + 1) + ", " + std::to_string(load + 1) +
                       "); it is " + std::to_string(table.index_1.size()) + " x " +
                       std::to_string(table.index_2.size()));
  }
  Delay delay{table.values[entry.slew][load], table_name, type, table.index_1[entry.slew], table.index_2[load]};
  liberty_number(delay.value, what);
  if (delay.value < 0) throw VerilogError(what + " is negative " + delay.entry());
  return delay;
}

// Delays to the picosecond, so a rebuild on another machine writes the same text
std::string picoseconds(double value_ns, const std::string& what) {
  liberty_number(value_ns, what);
  char text[32];
  std::snprintf(text, sizeof text, "%.3f", value_ns);
  return text;
}

std::string path_name(const Path& path) {
  return path.input + " to " + path.output + (path.when.empty() ? "" : " when " + path.when);
}

// A slot that no arc of the condition gives (t01 while asleep, say) takes
// the first given slot of the same output edge, in the order t01, tz1, t0z
// for a rising output and t10, tz0, t1z for a falling one, and the other
// edge's first only when its own edge has none. Every delay we write is then
// a cell_rise or cell_fall entry of this very path, so it lies within the
// path's tables as signoff's liberty check asks, and a simulator that takes
// the least or greatest of several slots for an edge to or from x still gets
// a delay of this path rather than 0.
std::array<Slot, 6> fill_from(const Path& path) {
  std::array<Slot, 6> source{t01, t10, t0z, tz1, t1z, tz0};
  for (int slot = 0; slot < 6; ++slot) {
    if (path.delays[slot]) continue;
    const bool rise = std::find(rise_slots.begin(), rise_slots.end(), slot) != rise_slots.end();
    bool found = false;
    for (const auto* order : rise ? std::array{&rise_slots, &fall_slots} : std::array{&fall_slots, &rise_slots}) {
      for (Slot candidate : *order) {
        if (!found && path.delays[candidate]) {
          source[slot] = candidate;
          found = true;
        }
      }
    }
  }
  return source;
}

std::string specify_lines(const Path& path) {
  const std::array<Slot, 6> source = fill_from(path);
  const std::vector<Slot> slots = path.three_state ? std::vector<Slot>{t01, t10, t0z, tz1, t1z, tz0}
                                                   : std::vector<Slot>{t01, t10};
  auto label = [&](Slot slot) -> std::string {
    if (!path.three_state) return slot == t01 ? "rise" : "fall";
    return slot_names[slot];
  };

  std::string text;
  const std::optional<Delay>& rise = path.delays[t01];
  const std::optional<Delay>& fall = path.delays[t10];
  if (!path.three_state && rise && fall && rise->slew_ns == fall->slew_ns && rise->load_pf == fall->load_pf) {
    text += "    // cell_rise and cell_fall of " + path_name(path) + " " + rise->entry() + "\n";
  } else {
    text += "    // " + path_name(path) + "\n";
    std::vector<std::string> repeats;
    for (Slot slot : slots) {
      if (const auto& delay = path.delays[slot]) {
        text += "    //   " + label(slot) + " is " + delay->table + " of " + to_string(delay->type) + " " +
                delay->entry() + "\n";
      }
    }
    for (Slot from : slots) {
      std::vector<std::string> copies;
      for (Slot slot : slots) {
        if (!path.delays[slot] && source[slot] == from) copies.push_back(label(slot));
      }
      if (copies.empty()) continue;
      std::string names = copies[0];
      for (std::size_t i = 1; i < copies.size(); ++i) names += (i + 1 == copies.size() ? " and " : ", ") + copies[i];
      repeats.push_back(names + (copies.size() == 1 ? " repeats " : " repeat ") + label(from));
    }
    for (const std::string& repeat : repeats) text += "    //   " + repeat + "\n";
  }

  text += "    ";
  if (!path.condition.empty()) text += "if (" + path.condition + ") ";
  text += "(" + path.input + " => " + path.output + ") = (";
  for (std::size_t i = 0; i < slots.size(); ++i) {
    const Delay& delay = *path.delays[source[slots[i]]];
    text += (i ? ", " : "") + picoseconds(delay.value, path_name(path));
  }
  text += ");\n";
  return text;
}

std::vector<Path> collect_paths(const CellModel& cell, const SpecifyEntry& entry) {
  std::set<std::string> inputs;
  for (const PinModel& pin : cell.pins) {
    if (!pin.output) inputs.insert(pin.name);
  }

  std::vector<Path> paths;
  for (const PinModel& pin : cell.pins) {
    if (!pin.output) continue;
    for (const TimingArc& arc : pin.timing) {
      if (!inputs.count(arc.related_pin)) {
        throw VerilogError(cell.name + ": " + pin.name + " has an arc from " + arc.related_pin +
                           ", which is not an input");
      }
      auto found = std::find_if(paths.begin(), paths.end(), [&](const Path& path) {
        return path.input == arc.related_pin && path.output == pin.name && path.when == arc.when;
      });
      if (found == paths.end()) {
        Path path{arc.related_pin, pin.name, arc.when, {}, {}, false};
        if (!arc.when.empty()) path.condition = Condition(arc.when, inputs).verilog();
        paths.push_back(path);
        found = paths.end() - 1;
      }

      Path& path = *found;
      const std::string where = cell.name + ": " + to_string(arc.type) + " of " + path_name(path);
      if (!arc.cell_rise && !arc.cell_fall) throw VerilogError(where + " has no cell_rise or cell_fall");
      if (arc.type != ArcType::combinational) path.three_state = true;
      for (bool rise : {true, false}) {
        const std::optional<Table>& table = rise ? arc.cell_rise : arc.cell_fall;
        if (!table) continue;
        const Slot slot = slot_of(arc.type, rise);
        if (path.delays[slot]) throw VerilogError(where + ": a second arc gives " + slot_names[slot]);
        path.delays[slot] = read_delay(*table, rise ? "cell_rise" : "cell_fall", arc.type, entry, where);
      }
    }
  }
  if (paths.empty()) throw VerilogError(cell.name + ": no timing arc");
  return paths;
}

}  // namespace

std::string timed_verilog(const CellModel& cell, const std::string& verilog_text, const std::string& verilog_path,
                          const std::string& liberty_path, const SpecifyEntry& entry) {
  const std::string where = cell.name + " (" + verilog_path + ")";
  for (const std::string* path : {&verilog_path, &liberty_path}) {
    if (path->empty() || path->find_first_of("\n\r") != std::string::npos) {
      throw VerilogError(where + ": a source path is empty or holds a line break");
    }
  }

  // Module, timescale and place of the specify block
  const std::string code = code_only(verilog_text);
  const std::vector<std::size_t> modules = word_positions(code, "module");
  const std::vector<std::size_t> ends = word_positions(code, "endmodule");
  if (ends.empty()) throw VerilogError(where + ": no endmodule");
  if (modules.size() != 1 || ends.size() != 1) throw VerilogError(where + ": more than one module");
  if (!word_positions(code, "specify").empty()) throw VerilogError(where + ": has a specify block already");

  std::smatch name;
  const std::string after_module = code.substr(modules[0]);
  if (!std::regex_search(after_module, name, std::regex("^module\\s+([A-Za-z_][A-Za-z0-9_$]*)")) ||
      name[1] != cell.name) {
    throw VerilogError(where + ": the module is not " + cell.name);
  }

  const std::regex timescale("`timescale\\s+(\\d+)\\s*([a-z]+)\\s*/");
  const std::string before_module = code.substr(0, modules[0]);
  std::string unit;
  for (auto it = std::sregex_iterator(before_module.begin(), before_module.end(), timescale);
       it != std::sregex_iterator(); ++it) {
    unit = (*it)[1].str() + (*it)[2].str();
  }
  if (unit != "1ns") {
    throw VerilogError(where + ": delays are written in ns, and the module's `timescale is " +
                       (unit.empty() ? std::string("not set") : unit));
  }

  std::vector<Path> paths;
  std::string block = "  specify\n";
  try {
    paths = collect_paths(cell, entry);
    for (std::size_t i = 0; i < paths.size(); ++i) block += (i ? "\n" : "") + specify_lines(paths[i]);
  } catch (const LibertyError& error) {
    throw VerilogError(where + ": " + error.what());
  }
  block += "  endspecify\n\n";

  std::size_t insert_at = code.rfind('\n', ends[0]);
  insert_at = insert_at == std::string::npos ? 0 : insert_at + 1;
  if (code.find_first_not_of(" \t", insert_at) != ends[0]) {
    insert_at = ends[0];
    block = "\n" + block;
  }

  std::string text = "// Generated by rungclamp characterise from " + verilog_path + " and " + liberty_path + "\n";
  text += verilog_text.substr(0, insert_at) + block + verilog_text.substr(insert_at);
  return text;
}

}  // namespace rungclamp
