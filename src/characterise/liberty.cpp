#include "characterise/liberty.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <utility>

#include <fcntl.h>
#include <sys/stat.h>
#include <unistd.h>

namespace rungclamp {

namespace {

bool is_identifier(const std::string& name) {
  if (name.empty() || std::isdigit(static_cast<unsigned char>(name[0]))) return false;
  return std::all_of(name.begin(), name.end(),
                     [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

// Text inside a Liberty string may not hold a quote or a line break
void check_string(const std::string& text, const std::string& what) {
  if (text.find_first_of("\"\\\n\r") != std::string::npos) {
    throw LibertyError(what + " holds a quote, backslash or line break: " + text);
  }
}

std::string upper(std::string text) {
  for (char& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return text;
}

std::string index_text(const std::vector<double>& index, const std::string& what) {
  std::string text;
  for (std::size_t i = 0; i < index.size(); ++i) {
    text += (i ? ", " : "") + liberty_number(index[i], what);
  }
  return text;
}

std::string placeholder_index(std::size_t size) {
  std::string text;
  for (std::size_t i = 1; i <= size; ++i) text += (i > 1 ? ", " : "") + std::to_string(i);
  return text;
}

using Shape = std::pair<std::size_t, std::size_t>;

std::string template_name(const std::string& prefix, const Shape& shape) {
  return prefix + "_" + std::to_string(shape.first) + "_" + std::to_string(shape.second);
}

// Every table of a pin, with its Liberty name
template <typename Visit>
void for_each_table(const PinModel& pin, Visit visit) {
  for (const TimingArc& arc : pin.timing) {
    const std::string where = pin.name + " from " + arc.related_pin + (arc.when.empty() ? "" : " when " + arc.when);
    if (arc.cell_rise) visit(*arc.cell_rise, "cell_rise of " + where, false);
    if (arc.cell_fall) visit(*arc.cell_fall, "cell_fall of " + where, false);
    if (arc.rise_transition) visit(*arc.rise_transition, "rise_transition of " + where, false);
    if (arc.fall_transition) visit(*arc.fall_transition, "fall_transition of " + where, false);
  }
  for (const InternalPower& power : pin.power) {
    const std::string where = pin.name + " from " + power.related_pin + (power.when.empty() ? "" : " when " + power.when);
    if (power.rise_power) visit(*power.rise_power, "rise_power of " + where, true);
    if (power.fall_power) visit(*power.fall_power, "fall_power of " + where, true);
  }
}

class Writer {
 public:
  explicit Writer(const LibraryModel& library) : library_(library) {}

  std::string text() {
    check();
    header();
    for (const CellModel& cell : library_.cells) write_cell(cell);
    out_ << "}\n";
    return out_.str();
  }

 private:
  const LibraryModel& library_;
  std::ostringstream out_;
  std::set<Shape> delay_shapes_;
  std::set<Shape> power_shapes_;
  double max_slew_ = 0;

  // Checks

  void check() {
    if (!is_identifier(library_.name)) throw LibertyError("library name is not a plain name: '" + library_.name + "'");
    if (!is_identifier(library_.corner.name)) {
      throw LibertyError(library_.name + ": corner name is not a plain name: '" + library_.corner.name + "'");
    }
    if (library_.cells.empty()) throw LibertyError(library_.name + ": no cells");

    std::set<std::string> cell_names;
    for (const CellModel& cell : library_.cells) {
      if (!is_identifier(cell.name)) throw LibertyError(library_.name + ": cell name is not a plain name: '" + cell.name + "'");
      if (!cell_names.insert(cell.name).second) throw LibertyError(library_.name + ": cell " + cell.name + " twice");
      check_cell(cell);
    }
    if (delay_shapes_.empty()) throw LibertyError(library_.name + ": no timing table, so no default_max_transition");
  }

  void check_cell(const CellModel& cell) {
    const std::string& name = cell.name;
    if (cell.switch_pin.empty() != cell.virtual_ground.empty()) {
      throw LibertyError(name + ": a switch pin needs a virtual ground and the other way round");
    }
    if (cell.header_pin.empty() != cell.virtual_power.empty()) {
      throw LibertyError(name + ": a header pin needs a virtual power and the other way round");
    }
    for (const std::string* rail : {&cell.virtual_ground, &cell.virtual_power}) {
      if (!rail->empty() && !is_identifier(*rail)) {
        throw LibertyError(name + ": virtual " + (rail == &cell.virtual_ground ? "ground" : "power") +
                           " is not a plain name: '" + *rail + "'");
      }
    }
    if (!cell.virtual_ground.empty() && upper(cell.virtual_ground) == upper(cell.virtual_power)) {
      throw LibertyError(name + ": " + cell.virtual_ground + " is both virtual ground and virtual power");
    }
    if (!cell.switch_pin.empty() && cell.switch_pin == cell.header_pin) {
      throw LibertyError(name + ": " + cell.switch_pin + " drives both the footer and the header");
    }
    for (const LeakageState& state : cell.leakage) {
      check_string(state.when, name + ": leakage when");
      liberty_number(state.power_nw, name + ": leakage when " + state.when);
    }

    std::set<std::string> inputs;
    std::set<std::string> names;
    for (const PinModel& pin : cell.pins) {
      if (pin.name.empty()) throw LibertyError(name + ": a pin has no name");
      if (!is_identifier(pin.name)) throw LibertyError(name + ": pin name is not a plain name: '" + pin.name + "'");
      if (!names.insert(pin.name).second) throw LibertyError(name + ": pin " + pin.name + " twice");
      if (!pin.output) inputs.insert(pin.name);
    }
    const std::set<std::string> supplies{"VPWR", "VGND", "VPB", "VNB"};
    for (const std::string* rail : {&cell.virtual_ground, &cell.virtual_power}) {
      if (supplies.count(upper(*rail))) throw LibertyError(name + ": virtual rail " + *rail + " is a supply pin");
    }
    for (const std::string& pin_name : names) {
      if (supplies.count(pin_name) || pin_name == upper(cell.virtual_ground) || pin_name == upper(cell.virtual_power)) {
        throw LibertyError(name + ": pin " + pin_name + " has the name of a supply pin");
      }
    }
    if (!cell.switch_pin.empty() && !inputs.count(cell.switch_pin)) {
      throw LibertyError(name + ": switch pin " + cell.switch_pin + " is not an input");
    }
    if (!cell.header_pin.empty() && !inputs.count(cell.header_pin)) {
      throw LibertyError(name + ": header pin " + cell.header_pin + " is not an input");
    }

    for (const PinModel& pin : cell.pins) check_pin(cell, pin, inputs);
  }

  void check_pin(const CellModel& cell, const PinModel& pin, const std::set<std::string>& inputs) {
    const std::string where = cell.name + "/" + pin.name;
    for (double value : {pin.capacitance, pin.rise_capacitance, pin.fall_capacitance}) {
      liberty_number(value, where + ": capacitance");
      if (value < 0) throw LibertyError(where + ": negative capacitance");
    }
    if (pin.switch_pin != (pin.name == cell.switch_pin || pin.name == cell.header_pin)) {
      throw LibertyError(where + ": switch_pin disagrees with the cell's switch pin '" + cell.switch_pin +
                         "' and header pin '" + cell.header_pin + "'");
    }

    if (!pin.output) {
      if (!pin.function.empty() || !pin.three_state.empty() || !pin.timing.empty() || !pin.power.empty()) {
        throw LibertyError(where + ": an input has no function, three_state, timing or power");
      }
      return;
    }

    if (pin.function.empty()) throw LibertyError(where + ": output has no function");
    check_string(pin.function, where + ": function");
    check_string(pin.three_state, where + ": three_state");

    for (const TimingArc& arc : pin.timing) {
      const std::string arc_where = where + " from " + arc.related_pin + (arc.when.empty() ? "" : " when " + arc.when);
      if (!inputs.count(arc.related_pin)) throw LibertyError(arc_where + ": related pin is not an input of the cell");
      check_string(arc.when, arc_where + ": when");
      if (!arc.cell_rise && !arc.cell_fall && !arc.rise_transition && !arc.fall_transition) {
        throw LibertyError(arc_where + ": timing arc has no table");
      }
      // OpenSTA 3.1 warns (1210, 1211) for a delay table without the
      // transition table of the same edge, or the other way round.
      if (arc.cell_rise.has_value() != arc.rise_transition.has_value()) {
        throw LibertyError(arc_where + ": cell_rise and rise_transition must come together");
      }
      if (arc.cell_fall.has_value() != arc.fall_transition.has_value()) {
        throw LibertyError(arc_where + ": cell_fall and fall_transition must come together");
      }
    }
    for (const InternalPower& power : pin.power) {
      const std::string power_where = where + " power from " + power.related_pin;
      if (!inputs.count(power.related_pin)) throw LibertyError(power_where + ": related pin is not an input of the cell");
      check_string(power.when, power_where + ": when");
      if (!power.rise_power && !power.fall_power) throw LibertyError(power_where + ": internal power has no table");
    }

    for_each_table(pin, [&](const Table& table, const std::string& what, bool power) {
      table.check(cell.name + ": " + what);
      const Shape shape{table.index_1.size(), table.index_2.size()};
      (power ? power_shapes_ : delay_shapes_).insert(shape);
      max_slew_ = std::max(max_slew_, table.index_1.back());
    });
  }

  // Library header

  void header() {
    const Corner& corner = library_.corner;
    const std::string vdd = liberty_number(corner.vdd, "corner " + corner.name + ": vdd");
    const std::string temp = liberty_number(corner.temp, "corner " + corner.name + ": temp");

    out_ << "/* Generated by rungclamp characterise at corner " << corner.name << " */\n";
    out_ << "library (\"" << library_.name << "\") {\n";
    out_ << "    technology (\"cmos\");\n";
    out_ << "    delay_model : \"table_lookup\";\n";
    out_ << "    time_unit : \"1ns\";\n";
    out_ << "    voltage_unit : \"1V\";\n";
    out_ << "    current_unit : \"1mA\";\n";
    out_ << "    leakage_power_unit : \"1nW\";\n";
    out_ << "    pulling_resistance_unit : \"1kohm\";\n";
    out_ << "    capacitive_load_unit (1, \"pf\");\n";
    out_ << "    nom_process : 1;\n";
    out_ << "    nom_voltage : " << vdd << ";\n";
    out_ << "    nom_temperature : " << temp << ";\n";
    out_ << "    operating_conditions (\"" << corner.name << "\") {\n";
    out_ << "        process : 1;\n";
    out_ << "        voltage : " << vdd << ";\n";
    out_ << "        temperature : " << temp << ";\n";
    out_ << "    }\n";
    out_ << "    default_operating_conditions : \"" << corner.name << "\";\n";
    out_ << "    default_max_transition : " << liberty_number(max_slew_, "largest slew") << ";\n";
    for (const char* edge : {"rise", "fall"}) {
      out_ << "    input_threshold_pct_" << edge << " : 50;\n";
      out_ << "    output_threshold_pct_" << edge << " : 50;\n";
      out_ << "    slew_lower_threshold_pct_" << edge << " : 20;\n";
      out_ << "    slew_upper_threshold_pct_" << edge << " : 80;\n";
    }
    out_ << "    slew_derate_from_library : 1;\n";
    out_ << "    voltage_map (\"VPWR\", " << vdd << ");\n";
    out_ << "    voltage_map (\"VGND\", 0);\n";
    out_ << "    voltage_map (\"VPB\", " << vdd << ");\n";
    out_ << "    voltage_map (\"VNB\", 0);\n";

    // A table with one load keeps both variables, with one point in index_2:
    // OpenSTA 3.1 reads such a table without a warning.
    for (const Shape& shape : delay_shapes_) {
      out_ << "    lu_table_template (\"" << template_name("del", shape) << "\") {\n";
      templates_body(shape, "input_net_transition");
      out_ << "    }\n";
    }
    for (const Shape& shape : power_shapes_) {
      out_ << "    power_lut_template (\"" << template_name("power", shape) << "\") {\n";
      templates_body(shape, "input_transition_time");
      out_ << "    }\n";
    }
  }

  void templates_body(const Shape& shape, const char* slew_variable) {
    out_ << "        variable_1 : \"" << slew_variable << "\";\n";
    out_ << "        variable_2 : \"total_output_net_capacitance\";\n";
    out_ << "        index_1 (\"" << placeholder_index(shape.first) << "\");\n";
    out_ << "        index_2 (\"" << placeholder_index(shape.second) << "\");\n";
  }

  // Cells

  void write_cell(const CellModel& cell) {
    const bool footed = !cell.switch_pin.empty();
    const bool headed = !cell.header_pin.empty();
    const std::string virtual_ground = upper(cell.virtual_ground);
    const std::string virtual_power = upper(cell.virtual_power);

    out_ << "\n    cell (\"" << cell.name << "\") {\n";
    out_ << "        area : " << liberty_number(cell.area_um2, cell.name + ": area") << ";\n";
    if (!cell.leakage.empty()) {
      double sum = 0;
      for (const LeakageState& state : cell.leakage) sum += state.power_nw;
      out_ << "        cell_leakage_power : "
           << liberty_number(sum / static_cast<double>(cell.leakage.size()), cell.name + ": cell_leakage_power") << ";\n";
    }
    if (footed || headed) out_ << "        switch_cell_type : fine_grain;\n";

    pg_pin("VPWR", {{"pg_type", "primary_power"}, {"voltage_name", "VPWR"}, {"related_bias_pin", "VPB"}});
    pg_pin("VGND", {{"pg_type", "primary_ground"}, {"voltage_name", "VGND"}, {"related_bias_pin", "VNB"}});
    pg_pin("VPB", {{"pg_type", "nwell"}, {"voltage_name", "VPB"}, {"physical_connection", "device_layer"}});
    pg_pin("VNB", {{"pg_type", "pwell"}, {"voltage_name", "VNB"}, {"physical_connection", "device_layer"}});
    if (footed) {
      pg_pin(virtual_ground, {{"pg_type", "internal_ground"},
                              {"voltage_name", "VGND"},
                              {"direction", "internal"},
                              {"switch_function", "!" + cell.switch_pin},
                              {"pg_function", "VGND"}});
    }
    if (headed) {
      pg_pin(virtual_power, {{"pg_type", "internal_power"},
                             {"voltage_name", "VPWR"},
                             {"direction", "internal"},
                             {"switch_function", cell.header_pin},
                             {"pg_function", "VPWR"}});
    }

    for (const LeakageState& state : cell.leakage) {
      out_ << "        leakage_power () {\n";
      if (!state.when.empty()) out_ << "            when : \"" << state.when << "\";\n";
      out_ << "            value : " << liberty_number(state.power_nw, cell.name + ": leakage") << ";\n";
      out_ << "        }\n";
    }

    for (const PinModel& pin : cell.pins) {
      write_pin(cell, pin, headed ? virtual_power : "VPWR", footed ? virtual_ground : "VGND");
    }
    out_ << "    }\n";
  }

  void pg_pin(const std::string& name, const std::vector<std::pair<std::string, std::string>>& attributes) {
    out_ << "        pg_pin (\"" << name << "\") {\n";
    for (const auto& [key, value] : attributes) out_ << "            " << key << " : \"" << value << "\";\n";
    out_ << "        }\n";
  }

  void write_pin(const CellModel& cell, const PinModel& pin, const std::string& output_power,
                 const std::string& output_ground) {
    const std::string where = cell.name + "/" + pin.name;
    out_ << "        pin (\"" << pin.name << "\") {\n";
    out_ << "            direction : \"" << (pin.output ? "output" : "input") << "\";\n";
    if (!pin.output || !pin.three_state.empty()) {
      out_ << "            capacitance : " << liberty_number(pin.capacitance, where + ": capacitance") << ";\n";
      out_ << "            rise_capacitance : " << liberty_number(pin.rise_capacitance, where + ": rise_capacitance") << ";\n";
      out_ << "            fall_capacitance : " << liberty_number(pin.fall_capacitance, where + ": fall_capacitance") << ";\n";
    }
    out_ << "            related_power_pin : \"" << (pin.output ? output_power : "VPWR") << "\";\n";
    out_ << "            related_ground_pin : \"" << (pin.output ? output_ground : "VGND") << "\";\n";

    if (!pin.output) {
      if (pin.switch_pin) out_ << "            switch_pin : true;\n";
      out_ << "            max_transition : " << liberty_number(max_slew_, "largest slew") << ";\n";
      out_ << "        }\n";
      return;
    }

    out_ << "            function : \"" << pin.function << "\";\n";
    if (!pin.three_state.empty()) out_ << "            three_state : \"" << pin.three_state << "\";\n";
    out_ << "            power_down_function : \"(!VPWR + VGND)\";\n";

    // max_capacitance stops where an output transition leaves the slew index,
    // so a timer never extrapolates a table. A disable arc's transition is the
    // time its held current takes to fall, not an output slew.
    double max_load = std::numeric_limits<double>::infinity();
    for (const TimingArc& arc : pin.timing) {
      if (arc.type == ArcType::three_state_disable) continue;
      for (const auto& transition : {arc.rise_transition, arc.fall_transition}) {
        if (transition) max_load = std::min(max_load, load_within_slew(*transition, max_slew_));
      }
    }
    if (std::isfinite(max_load)) {
      out_ << "            max_capacitance : " << liberty_number(max_load, where + ": load limit") << ";\n";
    }

    for (const TimingArc& arc : pin.timing) {
      out_ << "            timing () {\n";
      out_ << "                related_pin : \"" << arc.related_pin << "\";\n";
      out_ << "                timing_sense : \"" << (arc.positive ? "positive_unate" : "negative_unate") << "\";\n";
      out_ << "                timing_type : \"" << to_string(arc.type) << "\";\n";
      if (!arc.when.empty()) {
        out_ << "                when : \"" << arc.when << "\";\n";
        out_ << "                sdf_cond : \"" << arc.when << "\";\n";
      }
      const std::string what = where + " from " + arc.related_pin;
      if (arc.cell_rise) write_table("cell_rise", "del", *arc.cell_rise, what);
      if (arc.cell_fall) write_table("cell_fall", "del", *arc.cell_fall, what);
      if (arc.rise_transition) write_table("rise_transition", "del", *arc.rise_transition, what);
      if (arc.fall_transition) write_table("fall_transition", "del", *arc.fall_transition, what);
      out_ << "            }\n";
    }
    for (const InternalPower& power : pin.power) {
      out_ << "            internal_power () {\n";
      out_ << "                related_pin : \"" << power.related_pin << "\";\n";
      if (!power.when.empty()) out_ << "                when : \"" << power.when << "\";\n";
      const std::string what = where + " power from " + power.related_pin;
      if (power.rise_power) write_table("rise_power", "power", *power.rise_power, what);
      if (power.fall_power) write_table("fall_power", "power", *power.fall_power, what);
      out_ << "            }\n";
    }
    out_ << "        }\n";
  }

  void write_table(const char* group, const char* prefix, const Table& table, const std::string& where) {
    const std::string what = where + ": " + group;
    const Shape shape{table.index_1.size(), table.index_2.size()};
    const std::string pad = "                    ";
    out_ << "                " << group << " (\"" << template_name(prefix, shape) << "\") {\n";
    out_ << pad << "index_1 (\"" << index_text(table.index_1, what) << "\");\n";
    out_ << pad << "index_2 (\"" << index_text(table.index_2, what) << "\");\n";
    out_ << pad << "values (";
    for (std::size_t i = 0; i < table.values.size(); ++i) {
      if (i) out_ << ", \\\n" << pad << "    ";
      out_ << '"' << index_text(table.values[i], what) << '"';
    }
    out_ << ");\n";
    out_ << "                }\n";
  }
};

}  // namespace

std::string liberty_number(double value, const std::string& what) {
  if (std::isnan(value)) throw LibertyError(what + " is nan");
  if (std::isinf(value)) throw LibertyError(what + " is infinite");
  char text[40];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

void Table::check(const std::string& what) const {
  if (index_1.empty() || index_2.empty()) throw LibertyError(what + ": an index is empty");
  for (const auto* index : {&index_1, &index_2}) {
    const char* name = index == &index_1 ? "index_1" : "index_2";
    for (std::size_t i = 0; i < index->size(); ++i) {
      liberty_number((*index)[i], what + ": " + name);
      if (i && !((*index)[i] > (*index)[i - 1])) throw LibertyError(what + ": " + name + " does not increase");
    }
  }
  if (values.size() != index_1.size()) {
    throw LibertyError(what + ": " + std::to_string(values.size()) + " rows for " + std::to_string(index_1.size()) +
                       " slews");
  }
  for (std::size_t i = 0; i < values.size(); ++i) {
    if (values[i].size() != index_2.size()) {
      throw LibertyError(what + ": row " + std::to_string(i + 1) + " has " + std::to_string(values[i].size()) +
                         " values for " + std::to_string(index_2.size()) + " loads");
    }
    for (double value : values[i]) liberty_number(value, what + ": row " + std::to_string(i + 1));
  }
}

const PinModel& CellModel::pin(const std::string& pin_name) const {
  for (const PinModel& candidate : pins) {
    if (candidate.name == pin_name) return candidate;
  }
  throw LibertyError(name + ": no pin " + pin_name);
}

double load_within_slew(const Table& transition, double max_slew) {
  transition.check("transition table");
  double limit = transition.index_2.back();
  for (const std::vector<double>& row : transition.values) {
    for (std::size_t load = 0; load < row.size(); ++load) {
      if (row[load] <= max_slew) continue;
      double row_limit = transition.index_2.front();
      if (load > 0) {
        const double share = (max_slew - row[load - 1]) / (row[load] - row[load - 1]);
        row_limit = transition.index_2[load - 1] + share * (transition.index_2[load] - transition.index_2[load - 1]);
      }
      limit = std::min(limit, row_limit);
      break;
    }
  }
  return limit;
}

std::string write_liberty(const LibraryModel& library) { return Writer(library).text(); }

void write_file_atomically(const std::string& path, const std::string& text) {
  namespace fs = std::filesystem;
  const fs::path target(path);
  std::string temporary = (target.parent_path() / ("." + target.filename().string() + ".XXXXXX")).string();

  const int descriptor = ::mkstemp(temporary.data());
  if (descriptor < 0) throw LibertyError(path + ": cannot create a temporary file: " + std::strerror(errno));

  auto fail = [&](const std::string& step) {
    const std::string reason = std::strerror(errno);
    ::unlink(temporary.c_str());
    throw LibertyError(path + ": " + step + ": " + reason);
  };

  std::size_t written = 0;
  while (written < text.size()) {
    const ssize_t count = ::write(descriptor, text.data() + written, text.size() - written);
    if (count < 0) {
      if (errno == EINTR) continue;
      ::close(descriptor);
      fail("cannot write");
    }
    written += static_cast<std::size_t>(count);
  }
  // mkstemp makes the file 0600; a library is read by others
  if (::fchmod(descriptor, 0644) != 0 || ::fsync(descriptor) != 0) {
    ::close(descriptor);
    fail("cannot finish");
  }
  if (::close(descriptor) != 0) fail("cannot close");
  if (::rename(temporary.c_str(), path.c_str()) != 0) fail("cannot rename the temporary file");
}

}  // namespace rungclamp
