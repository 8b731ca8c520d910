#pragma once

#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace rungclamp {

class LogicError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Input values by pin name
using State = std::map<std::string, bool>;

// A Liberty function over pin names: ! (also a trailing '), &, | (also +),
// ^, parentheses, 0 and 1. A space between two terms is not an AND here.
class Expression {
 public:
  Expression() = default;
  // Throws LogicError naming the text and the position of a bad token.
  static Expression parse(const std::string& text);

  // Throws LogicError for a name that the state does not hold.
  bool eval(const State& state) const;
  // Names in order of first appearance
  std::vector<std::string> names() const;
  const std::string& text() const { return text_; }
  bool empty() const { return text_.empty(); }

  struct Node;

 private:
  std::string text_;
  std::shared_ptr<const Node> root_;
};

// What an output does in a state: driven low, driven high, or floating
enum class Level { low, high, floating };

struct OutputLogic {
  std::string pin;
  Expression function;
  Expression three_state;  // empty when the output never floats
};

// The logic of one cell, as its Liberty and Verilog views state it
struct CellLogic {
  std::string name;
  std::vector<std::string> inputs;  // in port order
  std::vector<OutputLogic> outputs;
  std::string switch_pin;           // the sleep input of a footed cell, else empty
  std::string virtual_ground;       // its internal ground net, else empty
  Expression legal;                 // states a user may apply; empty allows all

  Level level(const OutputLogic& output, const State& state) const;
  // Every state that `legal` allows, in counting order of `inputs` (first input least significant)
  std::vector<State> states() const;
};

enum class ArcType { combinational, three_state_enable, three_state_disable };

// One input edge and what it does to one output, with the other inputs held
struct Toggle {
  std::string pin;
  std::string output;
  bool pin_rises = true;
  State side;  // every other input
  Level from = Level::low;
  Level to = Level::low;

  ArcType type() const;
};

// Every edge of every input that changes an output, over all legal side states
std::vector<Toggle> find_toggles(const CellLogic& logic);

// A Liberty timing group: one related pin, one type and sense, and the side
// states that its `when` allows. Each allowed side state makes the output
// move the way the type says, and a delay table takes the slowest of them.
struct ArcGroup {
  std::string pin;
  std::string output;
  ArcType type = ArcType::combinational;
  bool positive = true;  // positive_unate
  std::string when;      // Liberty condition over side pins, empty for none
  std::vector<Toggle> toggles;
};

// Groups toggles by pin, output, type and sense. `when` is the conjunction of
// the literals that every side state of the group shares, and a group whose
// conjunction allows a state outside it is split by state. The sleep pin of
// a footed cell always appears in `when`.
std::vector<ArcGroup> group_arcs(const CellLogic& logic, const std::vector<Toggle>& toggles);

std::string to_string(ArcType type);
std::string to_string(Level level);

}  // namespace rungclamp
