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
  std::string switch_pin;           // the footer's sleep input, else empty
  std::string virtual_ground;       // the footer's internal ground net, else empty
  std::string header_pin;           // the header's sleep input, else empty
  std::string virtual_power;        // the header's internal supply net, else empty
  Expression legal;                 // states a user may apply; empty allows all

  Level level(const OutputLogic& output, const State& state) const;
  // Every state that `legal` allows, in counting order of `inputs` (first input least significant)
  std::vector<State> states() const;

  // The input that `legal` holds at the complement of pin in every state, so
  // that the two switch as one edge (SLEEP and SLEEP_B); empty for a pin that
  // switches alone. Throws LogicError for a pin tied to two such inputs.
  std::string partner(const std::string& pin) const;
  // Whether a pair's edges are named after this pin: the footer's switch pin
  // where it is one of the pair, else the pin first in port order
  bool leads(const std::string& pin) const;
};

// Throws LogicError for a switch pin without a virtual ground, a header pin
// without a virtual power or the other way round, or a sleep pin that is not
// an input.
void check_sleep_rails(const CellLogic& logic);

enum class ArcType { combinational, three_state_enable, three_state_disable };

// One input edge and what it does to one output, with the other inputs held
struct Toggle {
  std::string pin;
  std::string output;
  bool pin_rises = true;
  State side;  // every other input but the partner
  Level from = Level::low;
  Level to = Level::low;
  // the complement of pin under `legal`, which moves the other way in the same edge
  std::string partner;

  ArcType type() const;
};

// Every edge of every input that changes an output, over all legal side
// states. A pair switches as one edge, named after the pin that leads it.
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

// Groups toggles by pin, output, type and sense, and an enable or disable
// group also by the rail the output is driven to. `when` is the conjunction
// of the literals that every side state of the group shares, and a group
// whose conjunction allows a state outside it is split by state. The sleep
// pin of a footed cell always appears in `when`. Throws LogicError for a
// toggle that leaves or reaches a state `legal` refuses, or that moves a pin
// of a pair without the other or from the pin that does not lead it.
std::vector<ArcGroup> group_arcs(const CellLogic& logic, const std::vector<Toggle>& toggles);

std::string to_string(ArcType type);
std::string to_string(Level level);

}  // namespace rungclamp
