#include "spice/spice.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <istream>

namespace rungclamp {

std::string lowercase(std::string_view text) {
  std::string result(text);
  for (char& c : result) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return result;
}

bool same_name(std::string_view a, std::string_view b) { return lowercase(a) == lowercase(b); }

bool is_sleep_port(std::string_view node) { return same_name(node, "SLEEP_B") || same_name(node, "SLEEP"); }

bool is_sleep_device(std::string_view model, std::string_view gate) {
  const std::string name = lowercase(model);
  const std::size_t start = name.rfind("__") == std::string::npos ? 0 : name.rfind("__") + 2;
  if (name.compare(start, 4, "nfet") == 0) return same_name(gate, "SLEEP_B");
  if (name.compare(start, 4, "pfet") == 0) return same_name(gate, "SLEEP");
  return false;
}

bool is_nfet(const SpiceDevice& device) {
  return (device.kind == 'X' || device.kind == 'M') && device.nodes.size() == 4 &&
         device.model.find("nfet") != std::string::npos;
}

bool is_pfet(const SpiceDevice& device) {
  return (device.kind == 'X' || device.kind == 'M') && device.nodes.size() == 4 &&
         device.model.find("pfet") != std::string::npos;
}

bool is_mos(const SpiceDevice& device) { return is_nfet(device) || is_pfet(device); }

bool is_sleep_device(const SpiceDevice& device) {
  return is_mos(device) && is_sleep_device(device.model, device.nodes[1]);
}

namespace {

struct Token {
  std::string text;
  int line = 0;
};

struct Card {
  std::vector<Token> tokens;
  int line = 0;
};

std::string trimmed(std::string_view text) {
  const auto first = text.find_first_not_of(" \t");
  if (first == std::string_view::npos) return {};
  const auto last = text.find_last_not_of(" \t");
  return std::string(text.substr(first, last - first + 1));
}

bool is_parameter(const Token& token) { return token.text.find('=') != std::string::npos; }

class Reader {
 public:
  explicit Reader(const std::string& file) { netlist_.file = file; }

  SpiceNetlist read(std::istream& input) {
    std::string text;
    int line = 0;
    Card card;

    while (std::getline(input, text)) {
      ++line;
      if (!text.empty() && text.back() == '\r') text.pop_back();

      const std::string stripped = trimmed(text);
      if (stripped.empty()) continue;
      if (stripped[0] == '*') {
        netlist_.comments.push_back({line, trimmed(std::string_view(stripped).substr(1))});
        continue;
      }

      const std::string body = trimmed(stripped.substr(0, stripped.find_first_of("$;")));
      if (body.empty()) continue;

      // continuation
      if (body[0] == '+') {
        if (card.tokens.empty()) fail(line, "continuation line with no card before it");
        split(std::string_view(body).substr(1), line, card.tokens);
        continue;
      }

      if (!card.tokens.empty()) finish(card);
      card = Card{{}, line};
      split(body, line, card.tokens);
    }

    if (!card.tokens.empty()) finish(card);

    if (line == 0) fail(0, "file is empty");
    if (cards_ == 0) fail(line, "no cards in file");
    if (open_) fail(open_->line, "subcircuit " + open_->name + " has no .ends");
    check_instances();
    return netlist_;
  }

 private:
  [[noreturn]] void fail(int line, const std::string& message) const {
    throw SpiceError(netlist_.file, line, message);
  }

  // Splits on blanks and joins "w = 0.65" into one token.
  static void split(std::string_view text, int line, std::vector<Token>& tokens) {
    std::size_t position = 0;
    bool joining = !tokens.empty() && tokens.back().text.back() == '=';
    while (position < text.size()) {
      const auto start = text.find_first_not_of(" \t", position);
      if (start == std::string_view::npos) break;
      auto end = text.find_first_of(" \t", start);
      if (end == std::string_view::npos) end = text.size();
      const std::string word(text.substr(start, end - start));
      if (joining || (word[0] == '=' && !tokens.empty())) {
        tokens.back().text += word;
      } else {
        tokens.push_back({word, line});
      }
      joining = tokens.back().text.back() == '=';
      position = end;
    }
  }

  void finish(const Card& card) {
    ++cards_;
    if (ended_) fail(card.line, "card after .end");

    const std::string& first = card.tokens.front().text;
    if (first[0] == '.') {
      control(card);
      return;
    }

    SpiceDevice device = element(card);
    if (open_) {
      open_->devices.push_back(std::move(device));
    } else {
      netlist_.devices.push_back(std::move(device));
    }
  }

  void control(const Card& card) {
    const std::string keyword = lowercase(card.tokens.front().text);
    const auto& tokens = card.tokens;

    if (keyword == ".subckt") {
      if (open_) fail(card.line, ".subckt inside subcircuit " + open_->name);
      if (tokens.size() < 2) fail(card.line, ".subckt without a name");
      if (netlist_.find_subckt(tokens[1].text)) fail(card.line, "subcircuit " + tokens[1].text + " defined twice");
      SpiceSubckt subckt;
      subckt.name = tokens[1].text;
      subckt.line = card.line;
      for (std::size_t i = 2; i < tokens.size(); ++i) {
        if (is_parameter(tokens[i])) fail(tokens[i].line, "subcircuit parameters are not supported: " + tokens[i].text);
        subckt.ports.push_back(tokens[i].text);
      }
      open_ = std::move(subckt);
      return;
    }

    if (keyword == ".ends") {
      if (!open_) fail(card.line, ".ends without .subckt");
      if (tokens.size() > 2) fail(card.line, "unexpected text after .ends " + tokens[1].text);
      if (tokens.size() == 2 && !same_name(tokens[1].text, open_->name)) {
        fail(card.line, ".ends " + tokens[1].text + " closes subcircuit " + open_->name);
      }
      netlist_.subckts.push_back(std::move(*open_));
      open_.reset();
      return;
    }

    if (keyword == ".end") {
      if (tokens.size() > 1) fail(card.line, "unexpected text after .end");
      if (open_) fail(card.line, ".end inside subcircuit " + open_->name);
      ended_ = true;
      return;
    }

    // Schematics must stand alone, so that every device a check sees is in the file itself.
    if (keyword == ".include" || keyword == ".inc" || keyword == ".lib") {
      fail(card.line, keyword + " is not allowed in a flat netlist");
    }

    fail(card.line, "unsupported card " + card.tokens.front().text);
  }

  SpiceDevice element(const Card& card) {
    const auto& tokens = card.tokens;
    SpiceDevice device;
    device.name = tokens.front().text;
    device.line = card.line;
    device.kind = static_cast<char>(std::toupper(static_cast<unsigned char>(device.name[0])));
    if (device.kind != 'X' && device.kind != 'M' && device.kind != 'R' && device.kind != 'C') {
      fail(card.line, "cannot parse line starting with " + device.name);
    }

    // positional tokens, then key=value
    std::vector<Token> positional;
    std::size_t index = 1;
    for (; index < tokens.size() && !is_parameter(tokens[index]); ++index) positional.push_back(tokens[index]);
    for (; index < tokens.size(); ++index) {
      if (!is_parameter(tokens[index])) {
        fail(tokens[index].line, "node or model after parameters: " + tokens[index].text);
      }
      parameter(device, tokens[index]);
    }

    switch (device.kind) {
      case 'X':
        if (positional.size() < 2) fail(card.line, device.name + " has too few nodes");
        device.model = lowercase(positional.back().text);
        positional.pop_back();
        break;
      case 'M':
        if (positional.size() < 5) fail(card.line, device.name + " has too few nodes (d g s b model)");
        if (positional.size() > 5) fail(card.line, device.name + " has too many nodes (d g s b model)");
        device.model = lowercase(positional.back().text);
        positional.pop_back();
        break;
      default:
        if (positional.size() < 3) fail(card.line, device.name + " needs two nodes and a value");
        if (positional.size() > 3) fail(card.line, device.name + " has more than two nodes and a value");
        device.value = number(positional.back());
        positional.pop_back();
        break;
    }
    for (const auto& token : positional) device.nodes.push_back(token.text);

    if (device.kind == 'X' || device.kind == 'M') {
      if (auto w = device.params.find("w"); w != device.params.end()) device.width_nm = spice_length_nm(w->second);
      if (auto l = device.params.find("l"); l != device.params.end()) device.length_nm = spice_length_nm(l->second);
    }
    return device;
  }

  void parameter(SpiceDevice& device, const Token& token) {
    const auto equals = token.text.find('=');
    const std::string key = lowercase(token.text.substr(0, equals));
    const std::string value = token.text.substr(equals + 1);
    if (key.empty() || value.empty() || value.find('=') != std::string::npos) {
      fail(token.line, "malformed parameter " + token.text);
    }
    if (device.params.count(key)) fail(token.line, "parameter " + key + " given twice");
    device.params[key] = number({value, token.line});
  }

  double number(const Token& token) const {
    const auto value = parse_spice_number(token.text);
    if (!value) fail(token.line, "bad number " + token.text);
    return *value;
  }

  // Port counts of instances of subcircuits defined in this file
  void check_instances() const {
    auto check = [&](const SpiceDevice& device) {
      if (device.kind != 'X') return;
      const SpiceSubckt* subckt = netlist_.find_subckt(device.model);
      if (subckt && subckt->ports.size() != device.nodes.size()) {
        fail(device.line, "port count mismatch: " + device.name + " connects " + std::to_string(device.nodes.size()) +
                              ", subcircuit " + subckt->name + " has " + std::to_string(subckt->ports.size()));
      }
    };
    for (const auto& device : netlist_.devices) check(device);
    for (const auto& subckt : netlist_.subckts) {
      for (const auto& device : subckt.devices) check(device);
    }
  }

  SpiceNetlist netlist_;
  std::optional<SpiceSubckt> open_;
  bool ended_ = false;
  int cards_ = 0;
};

}  // namespace

SpiceError::SpiceError(const std::string& file, int line, const std::string& message)
    : std::runtime_error(line > 0 ? file + ":" + std::to_string(line) + ": " + message : file + ": " + message),
      file(file),
      line(line) {}

const SpiceSubckt* SpiceNetlist::find_subckt(std::string_view name) const {
  for (const auto& subckt : subckts) {
    if (same_name(subckt.name, name)) return &subckt;
  }
  return nullptr;
}

std::optional<double> parse_spice_number(std::string_view text) {
  auto digit = [&](std::size_t i) { return i < text.size() && std::isdigit(static_cast<unsigned char>(text[i])); };

  // mantissa and exponent
  std::size_t i = 0;
  if (i < text.size() && (text[i] == '+' || text[i] == '-')) ++i;
  const std::size_t start = i;
  while (digit(i)) ++i;
  bool digits = i > start;
  if (i < text.size() && text[i] == '.') ++i;
  const std::size_t fraction = i;
  while (digit(i)) ++i;
  digits = digits || i > fraction;
  if (!digits) return std::nullopt;
  if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
    std::size_t j = i + 1;
    if (j < text.size() && (text[j] == '+' || text[j] == '-')) ++j;
    if (!digit(j)) return std::nullopt;
    while (digit(j)) ++j;
    i = j;
  }
  const std::string numeric(text.substr(0, i));
  double value = std::strtod(numeric.c_str(), nullptr);

  // scale suffix
  const std::string rest = lowercase(text.substr(i));
  std::size_t used = 0;
  if (rest.rfind("meg", 0) == 0) {
    value *= 1e6;
    used = 3;
  } else if (rest.rfind("mil", 0) == 0) {
    value *= 25.4e-6;
    used = 3;
  } else if (!rest.empty()) {
    used = 1;
    switch (rest[0]) {
      case 't': value *= 1e12; break;
      case 'g': value *= 1e9; break;
      case 'k': value *= 1e3; break;
      case 'm': value *= 1e-3; break;
      case 'u': value *= 1e-6; break;
      case 'n': value *= 1e-9; break;
      case 'p': value *= 1e-12; break;
      case 'f': value *= 1e-15; break;
      case 'a': value *= 1e-18; break;
      default: used = 0; break;
    }
  }

  // unit letters
  for (std::size_t k = used; k < rest.size(); ++k) {
    if (!std::isalpha(static_cast<unsigned char>(rest[k]))) return std::nullopt;
  }
  if (!std::isfinite(value)) return std::nullopt;
  return value;
}

double spice_length_nm(double value) { return std::fabs(value) < 1e-3 ? value * 1e9 : value * 1e3; }

SpiceNetlist read_spice(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw SpiceError(path, 0, "cannot open file");
  return parse_spice(input, path);
}

SpiceNetlist parse_spice(std::istream& input, const std::string& file) {
  Reader reader(file);
  return reader.read(input);
}

std::string subckt_text(const std::string& path, const std::string& name) {
  std::ifstream input(path);
  if (!input) throw SpiceError(path, 0, "cannot open file");
  std::string text;
  bool inside = false;
  for (std::string line; std::getline(input, line);) {
    line.erase(line.find_last_not_of(" \t\r") + 1);
    std::istringstream words(line);
    std::string card, subckt;
    words >> card >> subckt;
    const std::string first = lowercase(card);
    if (!inside && first == ".subckt" && same_name(subckt, name)) inside = true;
    if (!inside) continue;
    text += line + "\n";
    if (first == ".ends") return text;
  }
  throw SpiceError(path, 0, inside ? "subcircuit " + name + " has no .ends" : "no subcircuit " + name);
}

std::string rewrite_subckt(const std::string& path, const SpiceSubckt& subckt, const std::string& renamed,
                           const std::map<int, std::string>& replaced, const std::string& added) {
  std::ifstream input(path);
  if (!input) throw SpiceError(path, 0, "cannot read");
  std::ostringstream out;
  bool skipping = false;
  int number = 0;
  for (std::string line; std::getline(input, line);) {
    ++number;
    if (number < subckt.line) continue;
    if (number == subckt.line) {
      std::istringstream words(line);
      std::string card, name, rest;
      words >> card >> name;
      std::getline(words, rest);
      out << card << " " << renamed << rest << "\n" << added;
      continue;
    }

    const bool continuation = !line.empty() && line[0] == '+';
    if (continuation && skipping) continue;
    skipping = false;
    if (auto found = replaced.find(number); found != replaced.end()) {
      out << found->second << "\n";
      skipping = true;
      continue;
    }
    if (lowercase(line).rfind(".ends", 0) == 0) {
      out << ".ends " << renamed << "\n";
      return out.str();
    }
    out << line << "\n";
  }
  throw SpiceError(path, subckt.line, "subcircuit " + subckt.name + " has no .ends");
}

void require_same_subckt(const std::string& path, const std::string& other, const std::string& name) {
  if (subckt_text(path, name) != subckt_text(other, name)) throw SpiceError(path, 0, name + " differs from " + other);
}

}  // namespace rungclamp
