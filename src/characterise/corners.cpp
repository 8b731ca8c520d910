#include "characterise/corners.h"

#include <algorithm>

#include <toml++/toml.hpp>

namespace rungclamp {

namespace {

toml::table parse_limits(const std::string& path) {
  try {
    return toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw CornerError(path + ": " + std::string(error.description()));
  }
}

double number(const toml::table& table, const std::string& key, const std::string& where) {
  const auto* node = table.get(key);
  if (!node) throw CornerError(where + ": no " + key);
  if (auto value = node->value<double>()) return *value;
  throw CornerError(where + ": " + key + " is not a number");
}

}  // namespace

std::vector<Corner> read_corners(const std::string& limits_path) {
  const toml::table file = parse_limits(limits_path);

  const toml::array* tables = file["corner"].as_array();
  if (!tables || tables->empty()) throw CornerError(limits_path + ": no [[corner]]");

  std::vector<Corner> corners;
  for (std::size_t i = 0; i < tables->size(); ++i) {
    const toml::table* table = (*tables)[i].as_table();
    const std::string where = limits_path + ": corner " + std::to_string(i + 1);
    if (!table) throw CornerError(where + " is not a table");

    Corner corner;
    auto name = (*table)["name"].value<std::string>();
    auto process = (*table)["process"].value<std::string>();
    if (!name) throw CornerError(where + ": no name");
    if (!process) throw CornerError(where + " (" + *name + "): no process");
    corner.name = *name;
    corner.process = *process;
    corner.vdd = number(*table, "vdd", where + " (" + corner.name + ")");
    corner.temp = number(*table, "temp", where + " (" + corner.name + ")");
    if (const toml::table* params = (*table)["params"].as_table()) {
      for (const auto& [key, value] : *params) {
        auto figure = value.value<double>();
        if (!figure) throw CornerError(where + " (" + corner.name + "): param " + std::string(key.str()) + " is not a number");
        corner.params[std::string(key.str())] = *figure;
      }
    }
    corners.push_back(corner);
  }
  return corners;
}

bool SpecRow::applies_at(const std::string& corner) const {
  return corners.empty() || std::find(corners.begin(), corners.end(), corner) != corners.end();
}

SpecRow read_spec_row(const std::string& limits_path, const std::string& name) {
  const toml::table file = parse_limits(limits_path);
  const toml::array* rows = file["spec"].as_array();
  if (rows) {
    for (const auto& node : *rows) {
      const toml::table* row = node.as_table();
      if (!row || (*row)["name"].value<std::string>() != name) continue;

      SpecRow spec;
      spec.name = name;
      for (const char* bound : {"max", "min"}) {
        const toml::node* value = row->get(bound);
        if (!value) continue;
        auto figure = value->value<double>();
        if (!figure) throw CornerError(limits_path + ": row " + name + ": " + bound + " is not a number");
        (std::string(bound) == "max" ? spec.max : spec.min) = *figure;
      }
      if (const toml::array* corners = (*row)["corners"].as_array()) {
        for (const auto& corner : *corners) {
          auto text = corner.value<std::string>();
          if (!text) throw CornerError(limits_path + ": row " + name + ": a corner is not a name");
          spec.corners.push_back(*text);
        }
      }
      return spec;
    }
  }
  throw CornerError(limits_path + ": no [[spec]] row " + name);
}

const Corner& find_corner(const std::vector<Corner>& corners, const std::string& name) {
  std::string known;
  for (const Corner& corner : corners) {
    if (corner.name == name) return corner;
    known += (known.empty() ? "" : ", ") + corner.name;
  }
  throw CornerError("no corner " + name + " (corners: " + known + ")");
}

}  // namespace rungclamp
