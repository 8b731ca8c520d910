#include "characterise/logic.h"

#include <algorithm>
#include <cctype>
#include <set>
#include <tuple>

namespace rungclamp {

struct Expression::Node {
  enum class Kind { constant, name, negation, conjunction, exclusive, disjunction };

  Kind kind = Kind::constant;
  bool value = false;
  std::string name;
  std::shared_ptr<const Node> left;
  std::shared_ptr<const Node> right;
};

namespace {

using Node = Expression::Node;
using NodePointer = std::shared_ptr<const Node>;

// More inputs than this would enumerate too many states to be a cell
constexpr std::size_t max_inputs = 12;

bool name_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

NodePointer make_leaf(Node::Kind kind, bool value, const std::string& name) {
  auto node = std::make_shared<Node>();
  node->kind = kind;
  node->value = value;
  node->name = name;
  return node;
}

NodePointer make_node(Node::Kind kind, NodePointer left, NodePointer right = nullptr) {
  auto node = std::make_shared<Node>();
  node->kind = kind;
  node->left = std::move(left);
  node->right = std::move(right);
  return node;
}

// Recursive descent, lowest precedence first: |, ^, &, then ! and '
class Parser {
 public:
  explicit Parser(const std::string& text) : text_(text) {}

  NodePointer parse() {
    NodePointer root = disjunction();
    skip_space();
    if (at_end()) return root;
    if (text_[position_] == ')') fail("unbalanced ')'");
    if (name_start(text_[position_]) || text_[position_] == '0' || text_[position_] == '1' ||
        text_[position_] == '(' || text_[position_] == '!') {
      fail("two terms without an operator (write & for AND)");
    }
    fail("unexpected " + found());
  }

 private:
  NodePointer disjunction() {
    NodePointer node = exclusive();
    while (take('|') || take('+')) node = make_node(Node::Kind::disjunction, node, exclusive());
    return node;
  }

  NodePointer exclusive() {
    NodePointer node = conjunction();
    while (take('^')) node = make_node(Node::Kind::exclusive, node, conjunction());
    return node;
  }

  NodePointer conjunction() {
    NodePointer node = unary();
    while (take('&') || take('*')) node = make_node(Node::Kind::conjunction, node, unary());
    return node;
  }

  NodePointer unary() {
    if (take('!')) return make_node(Node::Kind::negation, unary());
    NodePointer node = primary();
    while (take('\'')) node = make_node(Node::Kind::negation, node);
    return node;
  }

  NodePointer primary() {
    skip_space();
    if (at_end()) fail("a term is missing at the end");
    const char c = text_[position_];
    if (c == '(') {
      const std::size_t open = position_;
      ++position_;
      NodePointer node = disjunction();
      skip_space();
      if (at_end()) {
        position_ = open;
        fail("'(' is never closed");
      }
      if (text_[position_] != ')') fail("expected ')' but found " + found());
      ++position_;
      return node;
    }
    if (c == '0' || c == '1') {
      ++position_;
      return make_leaf(Node::Kind::constant, c == '1', "");
    }
    if (name_start(c)) {
      const std::size_t start = position_;
      while (!at_end() && name_char(text_[position_])) ++position_;
      return make_leaf(Node::Kind::name, false, text_.substr(start, position_ - start));
    }
    fail("expected a term but found " + found());
  }

  bool take(char c) {
    skip_space();
    if (at_end() || text_[position_] != c) return false;
    ++position_;
    return true;
  }

  void skip_space() {
    while (!at_end() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
  }

  bool at_end() const { return position_ >= text_.size(); }

  std::string found() const { return "'" + std::string(1, text_[position_]) + "'"; }

  [[noreturn]] void fail(const std::string& problem) const {
    throw LogicError("expression \"" + text_ + "\" at position " + std::to_string(position_ + 1) + ": " + problem);
  }

  const std::string& text_;
  std::size_t position_ = 0;
};

bool evaluate(const Node& node, const State& state, const std::string& text) {
  switch (node.kind) {
    case Node::Kind::constant:
      return node.value;
    case Node::Kind::name: {
      auto found = state.find(node.name);
      if (found == state.end()) throw LogicError("expression \"" + text + "\": no value for " + node.name);
      return found->second;
    }
    case Node::Kind::negation:
      return !evaluate(*node.left, state, text);
    default:
      break;
  }

  // Both sides always, so a missing name throws whatever the other side is
  const bool left = evaluate(*node.left, state, text);
  const bool right = evaluate(*node.right, state, text);
  switch (node.kind) {
    case Node::Kind::conjunction:
      return left && right;
    case Node::Kind::exclusive:
      return left != right;
    case Node::Kind::disjunction:
      return left || right;
    default:
      break;
  }
  throw LogicError("expression \"" + text + "\": bad node");
}

void collect_names(const Node& node, std::vector<std::string>& names) {
  if (node.kind == Node::Kind::name) {
    if (std::find(names.begin(), names.end(), node.name) == names.end()) names.push_back(node.name);
    return;
  }
  if (node.left) collect_names(*node.left, names);
  if (node.right) collect_names(*node.right, names);
}

std::size_t index_of(const std::vector<std::string>& names, const std::string& name, const std::string& what) {
  auto found = std::find(names.begin(), names.end(), name);
  if (found == names.end()) throw LogicError(what + " " + name + " is not a pin of the cell");
  return static_cast<std::size_t>(found - names.begin());
}

bool positive(const Toggle& toggle) {
  if (toggle.type() == ArcType::combinational) return toggle.pin_rises == (toggle.to == Level::high);
  return toggle.pin_rises;
}

State without(const State& state, const std::string& pin) {
  State side = state;
  side.erase(pin);
  return side;
}

// The state after an edge of pin, with its partner (if any) moving the other way
State flipped(const State& state, const std::string& pin, const std::string& partner) {
  State after = state;
  after[pin] = !after.at(pin);
  if (!partner.empty()) after[partner] = !after.at(partner);
  return after;
}

// The full state before a toggle: its side, the pin and the partner
State before_toggle(const Toggle& toggle) {
  State state = toggle.side;
  state[toggle.pin] = !toggle.pin_rises;
  if (!toggle.partner.empty()) state[toggle.partner] = toggle.pin_rises;
  return state;
}

// The rail an enable drives the output to, or a disable releases it from
Level driven_rail(const Toggle& toggle) {
  return toggle.type() == ArcType::three_state_disable ? toggle.from : toggle.to;
}

// Literals in input order, "!" for low, joined by "&"
std::string conjunction_text(const std::vector<std::string>& inputs, const State& literals) {
  std::string text;
  for (const auto& input : inputs) {
    auto found = literals.find(input);
    if (found == literals.end()) continue;
    if (!text.empty()) text += "&";
    text += (found->second ? "" : "!") + input;
  }
  return text;
}

bool allows(const State& literals, const State& side) {
  for (const auto& [pin, value] : literals) {
    auto found = side.find(pin);
    if (found != side.end() && found->second != value) return false;
  }
  return true;
}

class Grouper {
 public:
  Grouper(const CellLogic& logic, const std::vector<State>& states) : logic_(logic), states_(states) {}

  // Appends the groups of one (pin, output, type, sense)
  void settle(const ArcGroup& key, const std::vector<Toggle>& toggles, std::vector<ArcGroup>& groups) {
    const std::vector<State> sides = distinct_sides(toggles);
    State common = sides.front();
    for (const auto& side : sides) {
      for (auto literal = common.begin(); literal != common.end();) {
        auto found = side.find(literal->first);
        literal = (found == side.end() || found->second != literal->second) ? common.erase(literal) : std::next(literal);
      }
    }

    // Sleep pin missing: one part per sleep level
    const std::string& sleep = logic_.switch_pin;
    if (!sleep.empty() && sleep != key.pin && sleep != logic_.partner(key.pin) && !common.count(sleep)) {
      std::vector<bool> levels;
      for (const auto& side : sides) {
        const bool level = side.at(sleep);
        if (std::find(levels.begin(), levels.end(), level) == levels.end()) levels.push_back(level);
      }
      for (bool level : levels) {
        std::vector<Toggle> part;
        for (const auto& toggle : toggles) {
          if (toggle.side.at(sleep) == level) part.push_back(toggle);
        }
        settle(key, part, groups);
      }
      return;
    }

    // Conjunction that admits an outside state: one group per side state
    bool outside = false;
    for (const auto& side : legal_sides(key.pin)) {
      if (allows(common, side) && std::find(sides.begin(), sides.end(), side) == sides.end()) outside = true;
    }
    if (!outside) {
      groups.push_back(group(key, conjunction_text(logic_.inputs, common), toggles));
      return;
    }
    for (const auto& side : sides) {
      std::vector<Toggle> part;
      for (const auto& toggle : toggles) {
        if (toggle.side == side) part.push_back(toggle);
      }
      groups.push_back(group(key, conjunction_text(logic_.inputs, side), part));
    }
  }

 private:
  static std::vector<State> distinct_sides(const std::vector<Toggle>& toggles) {
    std::vector<State> sides;
    for (const auto& toggle : toggles) {
      if (std::find(sides.begin(), sides.end(), toggle.side) == sides.end()) sides.push_back(toggle.side);
    }
    return sides;
  }

  static ArcGroup group(const ArcGroup& key, const std::string& when, const std::vector<Toggle>& toggles) {
    ArcGroup group = key;
    group.when = when;
    group.toggles = toggles;
    return group;
  }

  // Side states in which the pin, with its partner, may go both ways
  const std::vector<State>& legal_sides(const std::string& pin) {
    auto found = legal_sides_.find(pin);
    if (found != legal_sides_.end()) return found->second;

    const std::string partner = logic_.partner(pin);
    std::set<State> legal(states_.begin(), states_.end());
    std::vector<State> sides;
    for (const auto& state : states_) {
      if (state.at(pin)) continue;
      if (legal.count(flipped(state, pin, partner))) sides.push_back(without(without(state, pin), partner));
    }
    return legal_sides_[pin] = sides;
  }

  const CellLogic& logic_;
  const std::vector<State>& states_;
  std::map<std::string, std::vector<State>> legal_sides_;
};

}  // namespace

Expression Expression::parse(const std::string& text) {
  Expression expression;
  if (text.empty()) return expression;
  expression.text_ = text;
  expression.root_ = Parser(text).parse();
  return expression;
}

bool Expression::eval(const State& state) const {
  if (!root_) throw LogicError("an empty expression has no value");
  return evaluate(*root_, state, text_);
}

std::vector<std::string> Expression::names() const {
  std::vector<std::string> names;
  if (root_) collect_names(*root_, names);
  return names;
}

Level CellLogic::level(const OutputLogic& output, const State& state) const {
  if (!output.three_state.empty() && output.three_state.eval(state)) return Level::floating;
  if (output.function.empty()) throw LogicError(name + ": output " + output.pin + " has no function");
  return output.function.eval(state) ? Level::high : Level::low;
}

std::vector<State> CellLogic::states() const {
  if (inputs.empty()) throw LogicError(name + ": no inputs");
  if (inputs.size() > max_inputs) {
    throw LogicError(name + ": " + std::to_string(inputs.size()) + " inputs, at most " +
                     std::to_string(max_inputs));
  }
  for (std::size_t i = 0; i < inputs.size(); ++i) {
    if (std::find(inputs.begin() + i + 1, inputs.end(), inputs[i]) != inputs.end()) {
      throw LogicError(name + ": input " + inputs[i] + " is listed twice");
    }
  }

  std::vector<State> result;
  for (unsigned long count = 0; count < (1ul << inputs.size()); ++count) {
    State state;
    for (std::size_t bit = 0; bit < inputs.size(); ++bit) state[inputs[bit]] = (count >> bit) & 1;
    if (legal.empty() || legal.eval(state)) result.push_back(state);
  }
  if (result.empty()) throw LogicError(name + ": legal \"" + legal.text() + "\" allows no state");
  return result;
}

std::string CellLogic::partner(const std::string& pin) const {
  if (legal.empty()) return "";
  index_of(inputs, pin, name + ": input");
  const std::vector<State> all = states();
  std::vector<std::string> tied;
  for (const auto& other : inputs) {
    if (other == pin) continue;
    if (std::all_of(all.begin(), all.end(), [&](const State& state) { return state.at(pin) != state.at(other); })) {
      tied.push_back(other);
    }
  }
  if (tied.size() > 1) {
    throw LogicError(name + ": legal \"" + legal.text() + "\" ties " + pin + " to both " + tied[0] + " and " +
                     tied[1]);
  }
  return tied.empty() ? "" : tied.front();
}

bool CellLogic::leads(const std::string& pin) const {
  const std::string other = partner(pin);
  if (other.empty()) return true;
  if (pin == switch_pin || other == switch_pin) return pin == switch_pin;
  return index_of(inputs, pin, name + ": input") < index_of(inputs, other, name + ": input");
}

void check_sleep_rails(const CellLogic& logic) {
  auto pair = [&](const std::string& pin, const std::string& net, const std::string& device,
                  const std::string& rail) {
    if (pin.empty() != net.empty()) {
      throw LogicError(logic.name + ": a " + device + " needs both its sleep pin and its " + rail + ", and " +
                       (pin.empty() ? "the sleep pin" : rail) + " is missing");
    }
    if (!pin.empty()) index_of(logic.inputs, pin, logic.name + ": " + device + " pin");
  };
  pair(logic.switch_pin, logic.virtual_ground, "footer", "virtual ground");
  pair(logic.header_pin, logic.virtual_power, "header", "virtual power");
  if (!logic.switch_pin.empty() && logic.switch_pin == logic.header_pin) {
    throw LogicError(logic.name + ": " + logic.switch_pin + " cannot drive both the footer and the header");
  }
  if (!logic.virtual_ground.empty() && logic.virtual_ground == logic.virtual_power) {
    throw LogicError(logic.name + ": " + logic.virtual_ground + " cannot be both virtual rails");
  }
}

ArcType Toggle::type() const {
  if (from == Level::floating) return ArcType::three_state_enable;
  if (to == Level::floating) return ArcType::three_state_disable;
  return ArcType::combinational;
}

std::vector<Toggle> find_toggles(const CellLogic& logic) {
  const std::vector<State> states = logic.states();
  const std::set<State> legal(states.begin(), states.end());

  std::vector<Toggle> toggles;
  for (const auto& pin : logic.inputs) {
    if (!logic.leads(pin)) continue;
    const std::string partner = logic.partner(pin);
    for (const auto& low : states) {
      if (low.at(pin)) continue;
      const State high = flipped(low, pin, partner);
      if (!legal.count(high)) continue;

      for (const auto& output : logic.outputs) {
        const Level before = logic.level(output, low);
        const Level after = logic.level(output, high);
        if (before == after) continue;

        Toggle toggle;
        toggle.pin = pin;
        toggle.output = output.pin;
        toggle.side = without(without(low, pin), partner);
        toggle.partner = partner;
        toggle.pin_rises = true;
        toggle.from = before;
        toggle.to = after;
        toggles.push_back(toggle);

        toggle.pin_rises = false;
        toggle.from = after;
        toggle.to = before;
        toggles.push_back(toggle);
      }
    }
  }
  return toggles;
}

std::vector<ArcGroup> group_arcs(const CellLogic& logic, const std::vector<Toggle>& toggles) {
  std::vector<std::string> outputs;
  for (const auto& output : logic.outputs) outputs.push_back(output.pin);
  if (!logic.switch_pin.empty()) index_of(logic.inputs, logic.switch_pin, logic.name + ": switch pin");
  if (!logic.header_pin.empty()) index_of(logic.inputs, logic.header_pin, logic.name + ": header pin");
  const std::vector<State> states = logic.states();
  const std::set<State> legal(states.begin(), states.end());

  // Pin, output, type, positive before negative, then the driven rail
  using Key = std::tuple<std::size_t, std::size_t, ArcType, bool, Level>;
  std::map<Key, std::vector<Toggle>> keyed;
  for (const auto& toggle : toggles) {
    const std::string what = logic.name + ": a toggle of " + toggle.pin;
    const std::size_t pin = index_of(logic.inputs, toggle.pin, logic.name + ": toggle of");
    const std::size_t output = index_of(outputs, toggle.output, logic.name + ": toggle to output");
    if (toggle.from == toggle.to) throw LogicError(what + " leaves " + toggle.output + " as it is");

    const std::string partner = logic.partner(toggle.pin);
    if (toggle.partner != partner) {
      throw LogicError(partner.empty() ? what + " moves " + toggle.partner + ", which legal does not tie to it"
                                       : what + " alone, but legal \"" + logic.legal.text() + "\" ties it to " + partner);
    }
    if (!logic.leads(toggle.pin)) throw LogicError(what + ": the edges of its pair are timed from " + partner);
    for (const auto& input : logic.inputs) {
      if (input != toggle.pin && input != partner && !toggle.side.count(input)) {
        throw LogicError(what + " has no side value for " + input);
      }
    }
    if (toggle.side.size() + (partner.empty() ? 1 : 2) != logic.inputs.size() || toggle.side.count(toggle.pin) ||
        toggle.side.count(partner)) {
      throw LogicError(what + " has side values for pins that are not side inputs");
    }
    const State before = before_toggle(toggle);
    if (!legal.count(before) || !legal.count(flipped(before, toggle.pin, partner))) {
      throw LogicError(what + " with " + conjunction_text(logic.inputs, toggle.side) + " leaves or reaches a state that legal \"" +
                       logic.legal.text() + "\" refuses");
    }

    const Level rail = toggle.type() == ArcType::combinational ? Level::low : driven_rail(toggle);
    keyed[Key(pin, output, toggle.type(), !positive(toggle), rail)].push_back(toggle);
  }

  Grouper grouper(logic, states);
  std::vector<ArcGroup> groups;
  for (const auto& [key, members] : keyed) {
    ArcGroup group;
    group.pin = members.front().pin;
    group.output = members.front().output;
    group.type = std::get<2>(key);
    group.positive = !std::get<3>(key);
    grouper.settle(group, members, groups);
  }
  return groups;
}

std::string to_string(ArcType type) {
  switch (type) {
    case ArcType::combinational:
      return "combinational";
    case ArcType::three_state_enable:
      return "three_state_enable";
    case ArcType::three_state_disable:
      return "three_state_disable";
  }
  throw LogicError("bad arc type");
}

std::string to_string(Level level) {
  switch (level) {
    case Level::low:
      return "low";
    case Level::high:
      return "high";
    case Level::floating:
      return "floating";
  }
  throw LogicError("bad level");
}

}  // namespace rungclamp
