#include "characterise/liberty_read.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "spice/spice.h"

namespace rungclamp {

namespace {

enum class TokenKind { word, string, punct, end };

struct Token {
  TokenKind kind = TokenKind::end;
  std::string text;
  int line = 0;
};

bool word_char(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.' || c == '+' || c == '-';
}

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& file) : text_(text), file_(file) {}

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw LibertyReadError(file_ + ":" + std::to_string(line) + ": " + message);
  }

  Token next() {
    skip_blank();
    Token token;
    token.line = line_;
    if (at_ >= text_.size()) return token;
    const char c = text_[at_];
    if (c == '"') {
      token.kind = TokenKind::string;
      token.text = quoted();
    } else if (std::string("(){}:;,").find(c) != std::string::npos) {
      token.kind = TokenKind::punct;
      token.text = std::string(1, c);
      ++at_;
    } else if (word_char(c)) {
      token.kind = TokenKind::word;
      while (at_ < text_.size() && word_char(text_[at_])) token.text += text_[at_++];
    } else {
      fail(line_, std::string("unknown token '") + c + "'");
    }
    return token;
  }

 private:
  // A backslash and the newline after it, with only blanks between
  bool continuation() {
    std::size_t end = at_ + 1;
    while (end < text_.size() && (text_[end] == ' ' || text_[end] == '\t' || text_[end] == '\r')) ++end;
    if (end >= text_.size() || text_[end] != '\n') return false;
    at_ = end + 1;
    ++line_;
    return true;
  }

  void skip_blank() {
    while (at_ < text_.size()) {
      const char c = text_[at_];
      if (c == '\n') {
        ++line_;
        ++at_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++at_;
      } else if (c == '\\') {
        if (!continuation()) fail(line_, "unknown token '\\'");
      } else if (c == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '*') {
        const int opened = line_;
        const std::size_t close = text_.find("*/", at_ + 2);
        if (close == std::string::npos) fail(opened, "comment never closes");
        line_ += static_cast<int>(std::count(text_.begin() + at_, text_.begin() + close, '\n'));
        at_ = close + 2;
      } else {
        return;
      }
    }
  }

  // A string ends on its own line unless a backslash continues it
  std::string quoted() {
    const int opened = line_;
    std::string value;
    ++at_;
    while (true) {
      if (at_ >= text_.size() || text_[at_] == '\n') fail(opened, "string never closes");
      const char c = text_[at_];
      if (c == '"') {
        ++at_;
        return value;
      }
      if (c == '\\') {
        if (continuation()) continue;
        if (at_ + 1 >= text_.size()) fail(opened, "string never closes");
        value += text_[at_ + 1];
        at_ += 2;
        continue;
      }
      value += c;
      ++at_;
    }
  }

  const std::string& text_;
  const std::string& file_;
  std::size_t at_ = 0;
  int line_ = 1;
};

class Parser {
 public:
  Parser(const std::string& text, const std::string& file) : lexer_(text, file), file_(file) { advance(); }

  LibertyGroup library() {
    LibertyGroup top;
    top.file = file_;
    while (token_.kind != TokenKind::end) {
      if (is_punct("}")) lexer_.fail(token_.line, "'}' closes no group");
      statement(top);
    }
    if (!top.attributes.empty()) lexer_.fail(top.attributes.front().line, "attribute outside the library group");
    if (top.groups.size() != 1 || top.groups.front().name != "library") {
      throw LibertyReadError(file_ + ": not one library group");
    }
    return top.groups.front();
  }

 private:
  void advance() { token_ = lexer_.next(); }

  bool is_punct(const char* text) const { return token_.kind == TokenKind::punct && token_.text == text; }

  // A missing ';' is reported on the line of its statement, not the next one
  void expect(const char* text, const std::string& after, int line) {
    if (!is_punct(text)) lexer_.fail(line, "missing '" + std::string(text) + "' after " + after);
    advance();
  }

  std::string value(const std::string& what) {
    if (token_.kind != TokenKind::word && token_.kind != TokenKind::string) {
      lexer_.fail(token_.line, "missing value of " + what);
    }
    std::string text = token_.text;
    advance();
    return text;
  }

  void statement(LibertyGroup& parent) {
    if (token_.kind != TokenKind::word) {
      lexer_.fail(token_.line, token_.kind == TokenKind::end ? "text ends inside a statement" : "unexpected '" + token_.text + "'");
    }
    const std::string name = token_.text;
    const int line = token_.line;
    advance();

    // simple attribute
    if (is_punct(":")) {
      advance();
      LibertyAttribute attribute{name, {value(name)}, false, line};
      expect(";", name, line);
      parent.attributes.push_back(attribute);
      return;
    }

    if (!is_punct("(")) lexer_.fail(token_.line, "missing ':' or '(' after " + name);
    advance();
    std::vector<std::string> args;
    if (!is_punct(")")) {
      while (true) {
        args.push_back(value(name));
        if (is_punct(")")) break;
        expect(",", "an argument of " + name, token_.line);
      }
    }
    advance();

    // complex attribute
    if (!is_punct("{")) {
      expect(";", name + " (...)", line);
      parent.attributes.push_back({name, args, true, line});
      return;
    }

    // group
    LibertyGroup group;
    group.name = name;
    group.args = args;
    group.file = file_;
    group.line = line;
    advance();
    while (!is_punct("}")) {
      if (token_.kind == TokenKind::end) lexer_.fail(line, "group " + name + " never closes");
      statement(group);
    }
    advance();
    parent.groups.push_back(std::move(group));
  }

  Lexer lexer_;
  std::string file_;
  Token token_;
};

std::string without_blanks(const std::string& text) {
  std::string result;
  for (char c : text) {
    if (!std::isspace(static_cast<unsigned char>(c))) result += c;
  }
  return result;
}

std::vector<double> numbers(const std::string& text, const std::string& where) {
  std::vector<double> values;
  std::size_t from = 0;
  while (true) {
    const std::size_t comma = text.find(',', from);
    const std::string item = text.substr(from, comma == std::string::npos ? std::string::npos : comma - from);
    const std::string trimmed = without_blanks(item);
    char* end = nullptr;
    const double value = std::strtod(trimmed.c_str(), &end);
    if (trimmed.empty() || *end != '\0' || !std::isfinite(value)) {
      throw LibertyReadError(where + "\"" + item + "\" is not a number");
    }
    values.push_back(value);
    if (comma == std::string::npos) return values;
    from = comma + 1;
  }
}

std::string list_text(const std::vector<double>& values) {
  std::ostringstream text;
  for (std::size_t i = 0; i < values.size(); ++i) text << (i ? ", " : "") << values[i];
  return text.str();
}

std::size_t grid_position(const std::vector<double>& index, double value, const std::string& what,
                          const std::string& where) {
  for (std::size_t i = 0; i < index.size(); ++i) {
    if (std::fabs(index[i] - value) <= 1e-6 * std::fabs(value)) return i;
  }
  std::ostringstream message;
  message << where << what << " " << value << " is not on the grid (" << list_text(index) << ")";
  throw LibertyReadError(message.str());
}

std::vector<const LibertyGroup*> named_groups(const LibertyGroup& parent, const std::string& name,
                                              const std::string& arg) {
  std::vector<const LibertyGroup*> found;
  for (const LibertyGroup& group : parent.groups) {
    if (group.name != name) continue;
    if (std::find(group.args.begin(), group.args.end(), arg) != group.args.end()) found.push_back(&group);
  }
  return found;
}

const LibertyGroup& one_group(const LibertyGroup& parent, const std::string& name, const std::string& arg) {
  const auto found = named_groups(parent, name, arg);
  if (found.empty()) throw LibertyReadError(parent.where() + "no " + name + " " + arg);
  if (found.size() > 1) throw LibertyReadError(found[1]->where() + "a second " + name + " " + arg);
  return *found.front();
}

}  // namespace

std::string LibertyGroup::where() const { return file + ":" + std::to_string(line) + ": "; }

bool LibertyGroup::has(const std::string& attribute) const {
  return std::any_of(attributes.begin(), attributes.end(),
                     [&](const LibertyAttribute& a) { return a.name == attribute && !a.complex; });
}

std::string LibertyGroup::simple(const std::string& attribute) const {
  const LibertyAttribute* found = nullptr;
  for (const LibertyAttribute& a : attributes) {
    if (a.name != attribute || a.complex) continue;
    if (found) throw LibertyReadError(file + ":" + std::to_string(a.line) + ": " + attribute + " given twice in " + name);
    found = &a;
  }
  if (!found) throw LibertyReadError(where() + name + " has no " + attribute);
  return found->values.front();
}

const LibertyAttribute& LibertyGroup::complex(const std::string& attribute) const {
  const LibertyAttribute* found = nullptr;
  for (const LibertyAttribute& a : attributes) {
    if (a.name != attribute || !a.complex) continue;
    if (found) throw LibertyReadError(file + ":" + std::to_string(a.line) + ": " + attribute + " given twice in " + name);
    found = &a;
  }
  if (!found) throw LibertyReadError(where() + name + " has no " + attribute);
  return *found;
}

LibertyGroup parse_liberty(const std::string& text, const std::string& file) { return Parser(text, file).library(); }

LibertyGroup read_liberty(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw LibertyReadError(path + ": cannot read the Liberty file");
  std::stringstream text;
  text << input.rdbuf();
  if (input.bad()) throw LibertyReadError(path + ": cannot read the Liberty file");
  return parse_liberty(text.str(), path);
}

void check_liberty_units(const LibertyGroup& library) {
  const std::string time = lowercase(without_blanks(library.simple("time_unit")));
  if (time != "1ns") throw LibertyReadError(library.where() + "time_unit is " + time + ", not 1ns");

  const LibertyAttribute& load = library.complex("capacitive_load_unit");
  const std::string where = library.file + ":" + std::to_string(load.line) + ": ";
  if (load.values.size() != 2) throw LibertyReadError(where + "capacitive_load_unit needs a number and a unit");
  const std::vector<double> scale = numbers(load.values[0], where);
  if (scale.size() != 1 || scale.front() != 1 || lowercase(without_blanks(load.values[1])) != "pf") {
    throw LibertyReadError(where + "capacitive_load_unit is (" + load.values[0] + ", " + load.values[1] +
                           "), not (1, pf)");
  }
}

double liberty_entry(const LibertyGroup& library, const LibertyQuery& query) {
  check_liberty_units(library);
  const LibertyGroup& cell = one_group(library, "cell", query.cell);
  const LibertyGroup& pin = one_group(cell, "pin", query.pin);

  // the timing group of this related pin and condition
  const std::string when = without_blanks(query.when);
  std::vector<const LibertyGroup*> matched;
  for (const LibertyGroup& timing : pin.groups) {
    if (timing.name != "timing" || timing.simple("related_pin") != query.related_pin) continue;
    if (without_blanks(timing.has("when") ? timing.simple("when") : "") == when) matched.push_back(&timing);
  }
  const std::string arc = query.cell + " " + query.pin + " from " + query.related_pin +
                          (when.empty() ? " with no when" : " when " + when);
  if (matched.empty()) throw LibertyReadError(pin.where() + "no timing group of " + arc);
  if (matched.size() > 1) {
    throw LibertyReadError(matched[1]->where() + std::to_string(matched.size()) + " timing groups of " + arc);
  }
  const LibertyGroup& timing = *matched.front();

  std::vector<const LibertyGroup*> tables;
  for (const LibertyGroup& group : timing.groups) {
    if (group.name == query.table) tables.push_back(&group);
  }
  if (tables.empty()) throw LibertyReadError(timing.where() + "no " + query.table + " in the timing group of " + arc);
  if (tables.size() > 1) throw LibertyReadError(tables[1]->where() + "a second " + query.table + " of " + arc);
  const LibertyGroup& table = *tables.front();

  // indices and rows, each a quoted list
  auto list = [&](const std::string& name) {
    const LibertyAttribute& attribute = table.complex(name);
    const std::string where = table.file + ":" + std::to_string(attribute.line) + ": " + query.table + " " + name + ": ";
    if (attribute.values.size() != 1) throw LibertyReadError(where + "one quoted list expected");
    return numbers(attribute.values.front(), where);
  };
  const std::vector<double> index_1 = list("index_1");
  const std::vector<double> index_2 = list("index_2");
  const LibertyAttribute& values = table.complex("values");
  const std::string where = table.file + ":" + std::to_string(values.line) + ": " + query.table + " of " + arc + ": ";
  if (values.values.size() != index_1.size()) {
    throw LibertyReadError(where + std::to_string(values.values.size()) + " rows for " +
                           std::to_string(index_1.size()) + " slews");
  }
  std::vector<std::vector<double>> rows;
  for (const std::string& row : values.values) {
    rows.push_back(numbers(row, where));
    if (rows.back().size() != index_2.size()) {
      throw LibertyReadError(where + "a row of " + std::to_string(rows.back().size()) + " for " +
                             std::to_string(index_2.size()) + " loads");
    }
  }

  const std::size_t i = grid_position(index_1, query.slew_ns, "slew (ns)", where);
  const std::size_t j = grid_position(index_2, query.load_pf, "load (pF)", where);
  return rows[i][j];
}

}  // namespace rungclamp
